* First-integrator op-amp, two-stage Miller with resistive CMFB

.subckt opamp1_amp inp inn outp outn cmc ib vdd vss

* bias, NMOS mirrors at L = 1 for output resistance (tail 8 x IB)
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58

* input pair, wide and long against flicker noise
XM1 o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XM2 o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58

* loads, set by the CMFB, long for gain
XM3 o1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XM4 o1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58

* A small fixed pull-down keeps the first stage from locking with its outputs low
* when the inputs follow the outputs at DC (unity-gain or inductor-held benches).
XM9 o1p ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM10 o1n ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Output stage, 38 x IB a side, above the dump current peak and with the
* second pole above the doubled crossing. Regular-Vt PMOS at L = 0.25 gives
* more gain per area than LVT and leaves the loads headroom at ff.
XM5 outp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 as=174 ad=174 ps=1200.58 pd=1200.58
XM6 outn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.25 as=174 ad=174 ps=1200.58 pd=1200.58
XM7 outp ib vss vss sky130_fd_pr__nfet_01v8 w=304 l=1 as=88.16 ad=88.16 ps=608.58 pd=608.58
XM8 outn ib vss vss sky130_fd_pr__nfet_01v8 w=304 l=1 as=88.16 ad=88.16 ps=608.58 pd=608.58

* Miller compensation, zero in the left half plane in the fast mode. Half the
* capacitance of a plain design puts the loop's crossing near 200 MHz, so the
* virtual ground carries half the voltage for the signal current, and C_C
* keeps half as much of its charge at the end of a dump.
XRZ1 o1p zp vss sky130_fd_pr__res_high_po w=5 l=4.26
XRZ2 o1n zn vss sky130_fd_pr__res_high_po w=5 l=4.26
XCC1 zp outp sky130_fd_pr__cap_mim_m3_1 w=21.11 l=21.11
XCC2 zn outn sky130_fd_pr__cap_mim_m3_1 w=21.11 l=21.11

* wire load estimate, with the output devices twice as wide
Cw1 outp vss 10f
Cw2 outn vss 10f
Cw3 o1p vss 2f
Cw4 o1n vss 2f
Cw5 tail vss 2f
.ends opamp1_amp

.subckt opamp1_cmfb outp outn vcm cmc ib vdd vss

* output CM sense, high value to keep the differential load light
XRS1 outp cms vss sky130_fd_pr__res_high_po w=1 l=768.46
XRS2 outn cms vss sky130_fd_pr__res_high_po w=1 l=768.46
XCS1 outp cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCS2 outn cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Error amplifier, degenerated to keep the CM loop well below the pole at cmc,
* which carries the gates of both wide loads, and R_D is long because the output
* stage has twice the gain in the CM loop. Split tails leave the headroom alone.
* C_D bypasses R_D above a few MHz, a lead that gives back the phase of the
* output pole and the cmc pole at the CM crossing without lowering the CM gain
* at DC. A longer R_D instead cost path 1 charge at ss.
XMTA taila ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMTB tailb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRD taila tailb vss sky130_fd_pr__res_high_po w=1 l=367.08
XCD taila tailb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XM1 cmc cms taila vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2 ref vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM3 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.3 l=1 as=5.307 ad=5.307 ps=37.18 pd=37.18
XM4 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.3 l=1 as=5.307 ad=5.307 ps=37.18 pd=37.18

* wire load estimate
Cw1 cmc vss 5f
Cw2 cms vss 2f
.ends opamp1_cmfb

.subckt opamp1 inp inn outp outn vcm ib vdd vss
Xamp inp inn outp outn cmc ib vdd vss opamp1_amp
Xcmfb outp outn vcm cmc ib vdd vss opamp1_cmfb
.ends opamp1
