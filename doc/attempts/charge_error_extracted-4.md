# charge_error on the extracted core, attempt 4

Term: switching lines kicking the bias of the charge units. After attempt 3 the
slow mode missed at delays 0.3 and 0.5 on path 2, with falling changes 4 to 5 %
further off than rising ones. In the extraction, nbias (the gate line of every
NMOS unit) had 8.4 fF of coupling to CHN and 4.1 fF to CHP, ib3 (the NMOS
cascode gates) 8.0 fF to path 2's NMOS steering gate, and pcas2 6.6 fF to CHPB.
In the slow mode the units run at a quarter of the current, so a kicked bias
line recovers four times slower and the error of every window grows.

Change: the bias lines of the units and the nodes inside their mirrors (ib3,
nbias, pbias, pcasg, nref0, nref1, pref1, ncas1, ncas2, pcas1, pcas2) sit on
tracks of their own, side by side, with an empty track at either end of that
block, each track as long as its net needs.

Core testbench, worse path (%), same points as attempt 3:

| Corner, mode | delay 0.1 | delay 0.3 | delay 0.5 |
|---|---|---|---|
| tt, fast | 2.53 | 1.27 | 1.23 |
| ss, fast | 5.66 | 4.70 | 4.00 |
| ff, fast | 2.34 | 1.43 | 2.49 |
| tt, slow | 2.01 | 3.90 | 5.47 |
| ss, slow | 2.62 | 1.52 | 2.48 |
| ff, slow | 3.61 | 5.92 | 8.03 |

Path 1 now reads at most 2.6 % everywhere but in the fast mode at ss, where it
still puts back about 5 % too much in both directions (delay 0.1: rise 104.6,
fall -105.7). Path 2 puts back too much in the slow mode, more with the delay and
most at ff (delay 0.5: rise 108.0 and 107.4, fall -106.3 and -105.4).

Two trims on top of this change were taken back. Block tracks as long as the
whole block put about 50 fF more on pcas2 and ncas2 and took path 2 in the fast
mode 5 to 6 % low. Path 2's units 3 % narrower took the slow mode at tt within
the limit, but path 2 in the fast mode at tt fell to 6.9 % low at delay 0.5,
far more than the 3 %, so path 2's fast-mode charge also follows something in
the wiring of its mirror that this attempt did not find.

Command: `signoff sim signoff/ctdsm.toml core --samples 0 --at eld=0.1,0.3,0.5 --at rate=1,0 -j 8`
