* NRZ resistor DAC for both feedback paths
.include ratesw.spice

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

* R_D2 = 125 k fast and 500 k slow, built as a T of 25 k legs with 16.67 k
* from tap to tap (8.33 k to the virtual midpoint). A plain 125 k bank at w=1
* carries enough poly capacitance to delay the path 2 current by 0.9 ns fast and
* 14 ns slow, and narrower poly stops tracking R_B over corners. Only the
* virtual-ground leg switches, so it uses the same rate switch as a 25 k bank.
XR2P sw2p tap2p vss sky130_fd_pr__res_high_po w=1 l=75.80
XR2N sw2n tap2n vss sky130_fd_pr__res_high_po w=1 l=75.80
XR2T tap2p tap2n vss sky130_fd_pr__res_high_po w=1 l=50.14
XR2PB tap2p mid2p vss sky130_fd_pr__res_high_po w=1 l=75.80
XR2PS mid2p dac2p vss sky130_fd_pr__res_high_po w=1 l=287.45
XS2P mid2p dac2p rate rateb vdd vss ratesw
XR2NB tap2n mid2n vss sky130_fd_pr__res_high_po w=1 l=75.80
XR2NS mid2n dac2n vss sky130_fd_pr__res_high_po w=1 l=287.45
XS2N mid2n dac2n rate rateb vdd vss ratesw
Cw9 mid1p vss 3f
Cw10 mid1n vss 3f
Cw11 mid2p vss 3f
Cw12 mid2n vss 3f
Cw13 tap2p vss 3f
Cw14 tap2n vss 3f
.ends rdac
