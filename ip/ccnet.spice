* ELD compensation capacitors and dump resistors
.subckt ccnet ca1 cb1 da1 db1 ca2 cb2 da2 db2 cmp1p cmp1n cmp2p cmp2n vss

* A plate charged low by the sink draws charge out of the virtual ground it is
* dumped into, so ca must reach the p side and cb the n side.

* Each C_C is split into antiparallel halves so that both plates carry the same
* bottom-plate parasitic.

* path 1, C_C1 = 1.6 pF and R_C1 = 500 ohm
XC1A ca1 cb1 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC1B cb1 ca1 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XR1P da1 cmp1p vss sky130_fd_pr__res_high_po w=2.85 l=3.1
XR1N db1 cmp1n vss sky130_fd_pr__res_high_po w=2.85 l=3.1

* path 2, C_C2 = 0.32 pF and R_C2 = 1 k
XC2A ca2 cb2 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
XC2B cb2 ca2 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
XR2P da2 cmp2p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2N db2 cmp2n vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* wire load estimate
Cw1 ca1 vss 5f
Cw2 cb1 vss 5f
Cw3 ca2 vss 3f
Cw4 cb2 vss 3f
Cw5 da1 vss 3f
Cw6 db1 vss 3f
Cw7 da2 vss 3f
Cw8 db2 vss 3f
.ends ccnet
