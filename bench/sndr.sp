Whole modulator with a sine input, for the transistor SNDR record
.param rate=1 eld=0.5 tone=10 points=2048 level=-3
.param fclk={8e6+24e6*rate} ib={5u+15u*rate} rbl={306.7-230.9*rate}
.param nmeas=64 ncyc={nmeas+points+1} nramp=6 nreset=8.8 steps=25 nstart=0
.param ftone={tone*fclk/points} amp={0.5*10**(level/20)}
.include ../ip/ctdsm.spice
.include common.inc

* sine on VCM through 100 ohm a side, running from the start
Vip ip0 0 pwl(0 0 {tramp} 0.9)
Vsp ip1 ip0 sin(0 {amp} {ftone})
Rip ip1 ipm 100
Vipm ipm inp 0
Vin in0 0 pwl(0 0 {tramp} 0.9)
Vsn in1 in0 sin(0 {-amp} {ftone})
Rin in1 inm 100
Vinm inm inn 0

* The modulator as ctdsm joins it, with each port current into the virtual
* grounds brought out.
.option klu
XF inp inn vcm ib1 ib2 rate vg1p vg1n vg2p vg2n outp1 outn1 outp2 outn2 vdda 0 lfilter
XDAC d rate vrefp vrefn dac1p dac1n dac2p dac2n vddd 0 rdac
XQ clk outp2 outn2 d rst_n ib3 vcm q ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdda 0 vddd 0 qcore
XCC ca1 cb1 da1 db1 ca2 cb2 da2 db2 cmp1p cmp1n cmp2p cmp2n 0 ccnet
Vad1p dac1p vg1p 0
Vad1n dac1n vg1n 0
Vad2p dac2p vg2p 0
Vad2n dac2n vg2n 0
Vac1p cmp1p vg1p 0
Vac1n cmp1n vg1n 0
Vac2p cmp2p vg2p 0
Vac2n cmp2n vg2n 0

* Differential charge meters, one volt a picocoulomb: the input, and each
* path's DAC and compensation apart.
.subckt qmeter q
Cq q 0 1p
.ends qmeter
Fqinp 0 qin Vipm 1
Fqinn qin 0 Vinm 1
XMIN qin qmeter
Fq1dp 0 q1d Vad1p 1
Fq1dn q1d 0 Vad1n 1
XM1D q1d qmeter
Fq1cp 0 q1c Vac1p 1
Fq1cn q1c 0 Vac1n 1
XM1C q1c qmeter
Fq2dp 0 q2d Vad2p 1
Fq2dn q2d 0 Vad2n 1
XM2D q2d qmeter
Fq2cp 0 q2c Vac2p 1
Fq2cn q2c 0 Vac2n 1
XM2C q2c qmeter
.ic v(qin)=0 v(q1d)=0 v(q1c)=0 v(q2d)=0 v(q2c)=0

* Breakpoints every 250th of a period from 0.465 to 0.573 of a period after
* each rising edge, where the DAC edge falls. Without them the solver stepped
* over the edge with up to 0.39 ns and jittered the loop delay by about 1 %.
.param tbk={tper/250} tbk0={(nstart+1)*tper+0.465*tper}
.subckt brk n td=0 tstep=125p tper=31.25n
Vb n 0 pulse(0 1 {td} {tstep} {tstep} {tstep} {tper})
Rb n 0 1k
.ends brk
XBK1 bk1 brk td={tbk0} tstep={tbk} tper={tper}
XBK2 bk2 brk td={tbk0+4*tbk} tstep={tbk} tper={tper}
XBK3 bk3 brk td={tbk0+8*tbk} tstep={tbk} tper={tper}
XBK4 bk4 brk td={tbk0+12*tbk} tstep={tbk} tper={tper}
XBK5 bk5 brk td={tbk0+16*tbk} tstep={tbk} tper={tper}
XBK6 bk6 brk td={tbk0+20*tbk} tstep={tbk} tper={tper}
XBK7 bk7 brk td={tbk0+24*tbk} tstep={tbk} tper={tper}

.save v(clk) v(q) v(xdac.dac_gate_p) v(l8) v(m8) v(outp1) v(outn1) v(outp2) v(outn2)
.save v(vg1p) v(vg1n) v(vg2p) v(vg2n) v(qin) v(q1d) v(q1c) v(q2d) v(q2c)
.control
set dacedge = xdac.dac_gate_p
set trim_trtol = 20
set measure_trtol = 10
set trimfrom1 = 11
set trimstop1 = 16
set trimfrom2 = 17
set trimstop2 = 23
set trimfrom3 = 24
set trimstop3 = 30
.endc
.include trim.inc
.control
let v1d = v(outp1) - v(outn1)
let v2d = v(outp2) - v(outn2)
let vg1d = v(vg1p) - v(vg1n)
let vg2d = v(vg2p) - v(vg2n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.dat v(clk) v(q) v(xdac.dac_gate_p) v1d v2d vg1d vg2d v(qin) v(q1d) v(q1c) v(q2d) v(q2c)
echo "record_done = 1"
.endc
.end
