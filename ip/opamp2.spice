* Second-integrator op-amp, two-stage Miller with resistive CMFB

.subckt opamp2_amp inp inn outp outn cmc ib vdd vss

* bias (tail 3 x IB)
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* Input pair. Its offset sits on VG2 and moves path 2's dump charge by about
* 0.25 % per mV, so pair and loads are sized for an offset sigma near 0.9 mV.
* The width also keeps the pair near weak inversion for the gm that sets the
* VG2 error.
XM1 o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=1 as=41.76 ad=41.76 ps=288.58 pd=288.58
XM2 o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=1 as=41.76 ad=41.76 ps=288.58 pd=288.58

* Loads, set by the CMFB. A low W/L keeps their gm, and with it their share of
* the offset, near a fifth of the pair's in the fast mode. Their gate area stays
* small because it loads cmc, the second pole of the CM loop.
XM3 o1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.75 l=1.5 as=2.5375 ad=2.5375 ps=18.08 pd=18.08
XM4 o1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.75 l=1.5 as=2.5375 ad=2.5375 ps=18.08 pd=18.08

* A small fixed pull-down keeps the first stage from locking with its outputs low
* when the inputs follow the outputs at DC (unity-gain or inductor-held benches).
* About 0.6 uA is enough here, and the long device keeps its noise current small.
XM9 o1p ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM10 o1n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output stage, 10 x IB a side for the dump current of path 2
XM5 outp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 as=29 ad=29 ps=200.58 pd=200.58
XM6 outn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 as=29 ad=29 ps=200.58 pd=200.58
XM7 outp ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM8 outn ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Miller compensation
* C_C is about 0.95 pF, which puts the loop near 95 MHz in the fast mode. The
* VG2 error that follows every current into C2 falls with that frequency.
* R_Z is 1.06 k, close to 1/gm of the output stage in the slow mode (1.15 k),
* which keeps the slow loop's zero far out. A larger R_Z flattens the fast loop
* at ss until it crosses far too high.
XRZ1 o1p zp vss sky130_fd_pr__res_high_po w=5 l=15
XRZ2 o1n zn vss sky130_fd_pr__res_high_po w=5 l=15
XCC1 zp outp sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
XCC2 zn outn sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

* wire load estimate
Cw1 outp vss 5f
Cw2 outn vss 5f
Cw3 o1p vss 2f
Cw4 o1n vss 2f
Cw5 tail vss 2f
.ends opamp2_amp

.subckt opamp2_cmfb outp outn vcm cmc ib vdd vss

* output CM sense
XRS1 outp cms vss sky130_fd_pr__res_high_po w=1 l=306.68
XRS2 outn cms vss sky130_fd_pr__res_high_po w=1 l=306.68
XCS1 outp cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCS2 outn cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Error amplifier, tail 2 x IB. Each diode carries 20 uA at the loads' L, so
* the loads mirror 31 uA from it and cmc keeps a low impedance. The pair is
* long to hold the CM loop gain down, because C_C compensates that loop too.
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM1 cmc cms tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2 ref vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM3 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.65 l=1.5 as=1.6385 ad=1.6385 ps=11.88 pd=11.88
XM4 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.65 l=1.5 as=1.6385 ad=1.6385 ps=11.88 pd=11.88

* wire load estimate
Cw1 cmc vss 5f
Cw2 cms vss 2f
.ends opamp2_cmfb

.subckt opamp2 inp inn outp outn vcm ib vdd vss
Xamp inp inn outp outn cmc ib vdd vss opamp2_amp
Xcmfb outp outn vcm cmc ib vdd vss opamp2_cmfb
.ends opamp2
