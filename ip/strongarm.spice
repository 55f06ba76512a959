* StrongARM comparator
.subckt strongarm clk inp inn outp outn vdd vss

* tail, sized with the pair for 1 mV in 1.2 ns at ss
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair
* LVT keeps the pair well on at 0.9 V common mode at ss. The 8/0.3 size halves the
* offset of a minimum-length pair (about 3.5 mV sigma) at twice the kickback.
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58

* cross-coupled pairs
* Both pairs are LVT because the outputs only dip to about half the supply before
* regeneration, and regular devices there give a 220 ps time constant at ss (50 ps with LVT).
XM3 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM4 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset, small for clock load
XM7 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM8 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM9 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends strongarm
