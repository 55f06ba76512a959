* Whole modulator with its input, for loop_fast and loop_slow
* 0.25 FS DC input through 100 ohm per side
Vip ip0 0 pwl(0 0 {tramp} {0.9+vin/2})
Rip ip0 inp 100
Vin in0 0 pwl(0 0 {tramp} {0.9-vin/2})
Rin in0 inn 100

* The loop decks solve with KLU, which took 17 % off the core deck on the
* schematic. The core deck goes without it, because in the slow mode at ss KLU
* stalled on the extracted core for over 15 minutes.
.option klu

XDUT inp inn vrefp vrefn vcm ib1 ib2 ib3 clk rate rst_n q d vdda 0 vddd 0 ctdsm

.save v(clk) v(q) v(xdut.xdac.dac_gate_p) v(l8) v(m8)
.save v(xdut.outp1) v(xdut.outn1) v(xdut.outp2) v(xdut.outn2) i(vdda) i(vddd)
