* NRZ resistor DAC for both feedback paths
.include ratesw.spice

* 125 k string of 25 k units
.subckt rstring a b vss
XU1 a n1 vss sky130_fd_pr__res_high_po w=1 l=75.68
XU2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=75.68
XU3 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=75.68
XU4 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=75.68
XU5 n4 b vss sky130_fd_pr__res_high_po w=1 l=75.68
.ends rstring

* Rate switch of R_D2, a third the size of ratesw
* In the slow mode the off switch's well junction bridges the 375 k part of the
* bank, and that junction does not follow the poly and MIM corners. At a third
* of the size it adds 0.3 % to R_D2 in the fast mode at ss, and XCX2 takes over
* most of its feed-forward charge.
.subckt ratesw_d2 a b rate rateb vdd vss
XMN a rate b vss sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.15 as=0.9657 ad=0.9657 ps=7.24 pd=7.24
XMP a rateb b b sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
.ends ratesw_d2

.subckt rdac d rate vrefp vrefn dac1p dac1n dac2p dac2n vdd vss

* gate drive, the DAC edge is dac_gate_p (follows d) and dac_gate_n
* The control generator holds a kit-cell copy of this driver, so the delay from d
* must stay near 0.47 ns rising and 0.44 ns falling at tt. The long first stage
* sets it, because slowing a later stage skews one edge against the other.
* The weak cross-coupled pair (XNKP to XPKN) makes both gates cross together,
* which keeps rising and falling decisions within about 25 ps of each other.
XND1 d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPD1 d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.45 as=0.406 ad=0.406 ps=3.38 pd=3.38
XND2 early_p d_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XPD2 early_p d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XND3 early_n early_p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XPD3 early_n early_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNGP dac_gate_p early_n vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 as=3.016 ad=3.016 ps=21.38 pd=21.38
XPGP dac_gate_p early_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XNGN dac_gate_n early_p vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 as=3.016 ad=3.016 ps=21.38 pd=21.38
XPGN dac_gate_n early_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XNKP dac_gate_n dac_gate_p vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XPKP dac_gate_n dac_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNKN dac_gate_p dac_gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XPKN dac_gate_p dac_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw1 early_n vss 2f
Cw2 early_p vss 2f
Cw3 dac_gate_p vss 8f
Cw4 dac_gate_n vss 8f

* mode select
XNR rateb rate vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XPR rateb rate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Reference switches. The PMOS well sits on vrefp, so both devices keep their
* overdrive over the supply range and stay near 66 ohm at typical.
XN1P sw1p dac_gate_p vrefn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP1P sw1p dac_gate_p vrefp vrefp sky130_fd_pr__pfet_01v8 w=72 l=0.15 as=20.88 ad=20.88 ps=144.58 pd=144.58
XN1N sw1n dac_gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP1N sw1n dac_gate_n vrefp vrefp sky130_fd_pr__pfet_01v8 w=72 l=0.15 as=20.88 ad=20.88 ps=144.58 pd=144.58
XN2P sw2p dac_gate_p vrefn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP2P sw2p dac_gate_p vrefp vrefp sky130_fd_pr__pfet_01v8 w=72 l=0.15 as=20.88 ad=20.88 ps=144.58 pd=144.58
XN2N sw2n dac_gate_n vrefn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP2N sw2n dac_gate_n vrefp vrefp sky130_fd_pr__pfet_01v8 w=72 l=0.15 as=20.88 ad=20.88 ps=144.58 pd=144.58
Cw5 sw1p vss 5f
Cw6 sw1n vss 5f
Cw7 sw2p vss 5f
Cw8 sw2n vss 5f

* R_D1 bank, 25 k fast and 100 k slow
XR1P sw1p mid1p vss sky130_fd_pr__res_high_po w=1 l=75.80
XR1PS mid1p dac1p vss sky130_fd_pr__res_high_po w=1 l=229.7
XS1P mid1p dac1p rate rateb vdd vss ratesw
XR1N sw1n mid1n vss sky130_fd_pr__res_high_po w=1 l=75.80
XR1NS mid1n dac1n vss sky130_fd_pr__res_high_po w=1 l=229.7
XS1N mid1n dac1n rate rateb vdd vss ratesw

* R_D2 bank, 125 k fast and 500 k slow, from the full reference like R_D1
* A T from the same swing has a Thevenin voltage of a fraction of it, so its current
* follows the virtual ground of opamp2 several times harder. Here 1 % of the
* current takes 5 mV on VG2. The strings are modelled as 25 k units, as drawn,
* so their poly capacitance is spread along them.
XR2PF sw2p mid2p vss rstring
XR2PR1 mid2p r2p1 vss rstring
XR2PR2 r2p1 r2p2 vss rstring
XR2PR3 r2p2 dac2p vss rstring
XS2P mid2p dac2p rate rateb vdd vss ratesw_d2
XR2NF sw2n mid2n vss rstring
XR2NR1 mid2n r2n1 vss rstring
XR2NR2 r2n1 r2n2 vss rstring
XR2NR3 r2n2 dac2n vss rstring
XS2N mid2n dac2n rate rateb vdd vss ratesw_d2

* poly delay of R_D2
* The strings hold back about 5.5 % of the charge of each step in fast mode and
* 18 % in slow mode. XCB2 feeds that charge from the switch node straight to the
* virtual ground, and XCX2 adds what the slow string needs beyond it (the rate
* switch shorts it in fast mode). MIM and poly capacitance go high and low
* together at the corners, so the step holds within 1.2 % at ss and ff in the
* slow mode, against 2.3 % with the full-size rate switch.
XCB2P sw2p dac2p sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
XCX2P mid2p dac2p sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.53
XCB2N sw2n dac2n sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
XCX2N mid2n dac2n sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.53

Cw9 mid1p vss 3f
Cw10 mid1n vss 3f
Cw11 mid2p vss 3f
Cw12 mid2n vss 3f
.ends rdac
