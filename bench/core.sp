Compensation core: DAC, quantizer core and network on both real integrators
.param rate=1 eld=0.5
.param fclk={8e6+24e6*rate} ib={5u+15u*rate} rbl={306.7-230.9*rate} ncyc=16.1 nmeas=8 nramp=3 nreset=3.8 steps=25 nstart=3
.include ../ip/ctdsm.spice
.include common.inc

* The second integrator's comparator load is a schematic copy of the StrongARM,
* since the drawn core comes extracted in one flat piece.
.include ../ip/strongarm.spice
.param tedge={0.05*tper}

* Comparator input pattern, 50 mV differential through 1 k, repeating every
* 8 cycles with as many ones as zeros: 1 1 0 0 0 1 0 1. It holds each kind of
* change once (rising or falling, after a change or not), two cycles of steady
* current, and the changes in cycles 5, 6 and 7 that the trims use. The input
* moves while the comparator is in reset, with edges slow enough to cost few
* timepoints.
Vcp cp0 vcm pwl(
+ 0 0.025
+ {1.7*tper} 0.025 {1.7*tper+tedge} -0.025
+ {4.7*tper} -0.025 {4.7*tper+tedge} 0.025
+ {5.7*tper} 0.025 {5.7*tper+tedge} -0.025
+ {6.7*tper} -0.025 {6.7*tper+tedge} 0.025
+ {8*tper} 0.025) r=0
Rcp cp0 cinp 1k
Vcn cn0 vcm pwl(
+ 0 -0.025
+ {1.7*tper} -0.025 {1.7*tper+tedge} 0.025
+ {4.7*tper} 0.025 {4.7*tper+tedge} -0.025
+ {5.7*tper} -0.025 {5.7*tper+tedge} 0.025
+ {6.7*tper} 0.025 {6.7*tper+tedge} -0.025
+ {8*tper} -0.025) r=0
Rcn cn0 cinn 1k

* modulator input at rest
Rip vcm inp 100
Rin vcm inn 100

XF inp inn vcm ib1 ib2 rate vg1p vg1n vg2p vg2n outp1 outn1 outp2 outn2 vdda 0 lfilter
XLD clk outp2 outn2 ldp ldn vdda 0 strongarm
XDAC d rate vrefp vrefn dac1p dac1n dac2p dac2n vddd 0 rdac
XQ clk cinp cinn d rst_n ib3 vcm q ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdda 0 vddd 0 qcore
XCC ca1 cb1 da1 db1 ca2 cb2 da2 db2 cmp1p cmp1n cmp2p cmp2n 0 ccnet

* port currents into each virtual ground
Vad1p dac1p vg1p 0
Vad1n dac1n vg1n 0
Vad2p dac2p vg2p 0
Vad2n dac2n vg2n 0
Vac1p cmp1p vg1p 0
Vac1n cmp1n vg1n 0
Vac2p cmp2p vg2p 0
Vac2n cmp2n vg2n 0

* Charge meters, one volt a picocoulomb. Each integrates the DAC and
* compensation currents of one side with the simulator's own method.
Fq1pd 0 q1p Vad1p 1
Fq1pc 0 q1p Vac1p 1
Cq1p q1p 0 1p
Fq1nd 0 q1n Vad1n 1
Fq1nc 0 q1n Vac1n 1
Cq1n q1n 0 1p
Fq2pd 0 q2p Vad2p 1
Fq2pc 0 q2p Vac2p 1
Cq2p q2p 0 1p
Fq2nd 0 q2n Vad2n 1
Fq2nc 0 q2n Vac2n 1
Cq2n q2n 0 1p
.ic v(q1p)=0 v(q1n)=0 v(q2p)=0 v(q2n)=0

.save v(clk) v(d) v(xdac.dac_gate_p) v(l8) v(m8) v(q1p) v(q1n) v(q2p) v(q2n)

* PMOS steering gate lines of both paths, for the window figures
.save v(xq.xsw.chp_low) v(xq.xsw.chn_low) v(xq.xsw.chp_low2) v(xq.xsw.chn_low2)
.control
set dacedge = xdac.dac_gate_p
set trimfrom1 = 5
set trimstop1 = 5.9
set trimfrom2 = 6
set trimstop2 = 6.9
set trimfrom3 = 7
set trimstop3 = 7.9
set measure_reltol = 3e-4
.endc
.include trim.inc
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* window figures, path 1 and path 2 lines by the direction they serve
let dac_edge = v(xdac.dac_gate_p)
let chp1 = v(xq.xsw.chp_low)
let chn1 = v(xq.xsw.chn_low)
let chp2 = v(xq.xsw.chp_low2)
let chn2 = v(xq.xsw.chn_low2)
wrdata core.dat v(clk) v(d) v(q1p) v(q1n) v(q2p) v(q2n) dac_edge chp1 chn1 chp2 chn2
.endc
.end
