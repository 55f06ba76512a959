# charge_error on the extracted core, attempt 3

Terms: the delay chains of the control generator and the excess of path 1.
Node voltages of the ss run of attempt 2 (delay 0.5, fast mode) showed CLKD
4.7 ns after CLK and DLD 4.5 ns after D, about twice what the chains were sized
for. The taps ck_b and ck_c, and dl_b and dl_c, carried about 25 fF of wiring
each beside their MIM. The window and the dump came late, the dump had about
three time constants (3.3 ns) before the next clock edge, and C_C1 still held
22 mV at that edge, so changes after changes put back 93.6 to 94.8 % on path 1.
At delays 0.1 and 0.3 path 1 put back 2 to 8 % too much in both directions,
most at ss.

Changes:
- each chain MIM less its stage's wiring (ck_a and ck_d 3.55 um, ck_b and ck_c
  2 um, dl_a and dl_d 4.05 um, dl_b and dl_c 2.75 um, the replica's load 5.65 um);
- TB and T on the next cell size (xnor2_2, inv_2), since they carry 14 fF each to
  the window gates;
- path 1's units 2 % narrower than the reference units (7.84/2 and 1.96/8);
- in the benches, the core deck's clock starting after the supply ramp and the
  core deck without KLU, because slow-mode runs stalled (doc/failures.md).

Core testbench, whole signoff run, worse path (%), after the change:

| Corner, mode | delay 0.1 | delay 0.3 | delay 0.5 |
|---|---|---|---|
| tt, fast | 2.20 | 2.16 | 3.40 |
| ss, fast | 6.35 | 6.03 | 5.72 |
| ff, fast | 1.78 | 1.04 | 2.93 |
| tt, slow | 3.04 | 5.67 | 8.83 |
| ss, slow | 4.11 | 5.75 | 8.55 |
| ff, slow | 2.62 | 6.34 | 9.86 |

Before, in the same order: fast tt 3.52, 4.48, 4.79; ss 7.97, 8.14, 6.82; ff 2.27,
3.06, 4.18; slow tt -, 6.27, 9.79; ss -, 7.27, 8.88; ff 3.38, 7.08, - (attempt 2,
a dash where that run had no figure).

Nine of the eighteen points still miss. In the fast mode at ss, path 1 puts
back about 6 % too much in both directions at every delay. In the slow mode at
delays 0.3 and 0.5 path 2 misses, with falling changes 4 to 5 % further off than
rising ones (tt, delay 0.5: rise 104.1 and 102.4, fall -107.3 and -108.8).

Command: `signoff run signoff/ctdsm.toml`
