# charge_error on the extracted core, attempt 2

Term: the gap between path 2's park and steering switches. Node voltages of the
ss run of attempt 1 (delay 0.5, fast mode) showed PARK_N2 falling at 0.224 of a
period into a CHP window and CHP_HIGH2 rising at 0.243, so the sink node had no
path for about 0.6 ns and fell from 0.66 to 0.34 V. The node's charge was then
taken from the plate once the steering switch closed. The source node moved the
same way by 0.19 V at the window's start.

Change: PARK_P2 is the NAND of the two PMOS steering gate outputs of path 2 and
PARK_N2 the NOR of the two NMOS ones (four devices each instead of eight), so a
park switch lets go one gate delay after its steering switch has closed.

| Corner | path 1 before | path 2 before | path 1 after | path 2 after |
|---|---|---|---|---|
| tt | 5.18 | 4.88 | 4.79 | 4.76 |
| ss | 6.07 | 9.90 | 5.18 | 6.82 |
| ff | 4.10 | 3.84 | 4.16 | 4.18 |

Two more changes on top of this one moved nothing that lasted and were taken
back: path 2's steering, late and park gates two to three times wider (path 2 at
ss 11.0 %), and park switches as wide as the steering switches (6.73 %).

A whole signoff run of this state, stopped after 21 of its core points, read
(worse path, %): fast mode tt 3.52, 4.48, 4.79 and ss 7.97, 8.14, 6.82 at delays
0.1, 0.3 and 0.5, ff 2.27, 3.06, 4.18; slow mode tt 6.27 and 9.79 at 0.3 and 0.5,
ss 7.27 and 8.88 at 0.3 and 0.5, ff 3.38 and 7.08 at 0.1 and 0.3; six mismatch samples at tt,
delay 0.1, between 1.90 and 4.60. Two slow-mode runs wrote times that did not
increase, which led to the bench's clock change in doc/failures.md.

Command: as in attempt 1, and `signoff run signoff/ctdsm.toml`.
