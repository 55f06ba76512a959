* Rate switch, placed at the virtual-ground end of every resistor bank
.subckt ratesw a b rate rateb vdd vss
* An NMOS near VCM is nearly off at ss, 1.62 V, -40 C, so the LVT PMOS carries the
* current there with its well tied to the virtual-ground side (no body effect).
* About 250 ohm at ss and 60 ohm at tt, under 1.2 % of the smallest bank.
XMN a rate b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMP a rateb b b sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 as=17.4 ad=17.4 ps=120.58 pd=120.58
.ends ratesw
