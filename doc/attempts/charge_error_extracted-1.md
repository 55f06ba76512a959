# charge_error on the extracted core, attempt 1

Term: the dump line's coupling into path 2's plates. In the drawing before this
attempt, ca2 had 10.6 fF of coupling to dmp_low and cb2 2.1 fF (extraction of
signoff's C-only netlist, summed per net pair). The 1.8 V dump edge then put a
differential charge on the floating plates that does not depend on the
direction of the change.

Change: both plates of each capacitor and both dump ends on neighbouring tracks
of equal length, with an empty track on either side of the pair, and the pins of
every device in one fixed order, so the A and B devices of a pair get the same
stubs. After the change ca2 and cb2 had 1.54 and 1.62 fF to dmp_low.

Core testbench, delay 0.5, fast mode (charge_err_pct and its parts, % of the NRZ
charge):

| Corner | path 1 before | path 2 before | path 1 after | path 2 after |
|---|---|---|---|---|
| tt | 4.95 | 7.76 | 5.18 | 4.88 |
| ss | 5.57 | 15.06 | 6.07 | 9.90 |
| ff | 3.96 | 6.14 | 4.10 | 3.84 |

After the change path 2 at ss still put back about 9 % too much in single
changes of either direction (rise 109.9, fall -108.5).

Command: `signoff sim signoff/ctdsm.toml core --samples 0 --at eld=0.5 --at rate=1 -j 3`
