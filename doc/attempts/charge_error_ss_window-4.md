# charge_error at ss, path 1 window, attempt 4

Term: path 2's window at ss, delay 0.1.

Change: attempt 3 with no MIM on path 2's late-opening inverters. This is the
committed design.

Command: `signoff sim signoff/ctdsm.toml core --corner CORNER --samples 0 --at eld=ELD --at rate=RATE -j 1`

Worse path, charge_error (%), with the figure before the change where it was
measured or listed:

| Corner, mode | delay 0.1 | delay 0.3 | delay 0.5 |
|---|---|---|---|
| tt, fast | 2.76 (2.14) | 1.73 | 1.37 (0.18) |
| ss, fast | 4.54 (6.33) | 2.57 (5.67) | 3.90 (2.71) |
| ff, fast | 2.95 (2.10) | 1.80 | 1.94 (2.29) |
| tt, slow | 1.79 | 2.80 | 4.41 (5.42) |
| ss, slow | 2.38 | 1.33 | 2.03 |
| ff, slow | 2.56 | 4.85 (5.87) | 6.93 (7.98) |

Window over the DAC delay in the fast mode at delay 0.1 (ns, rising / falling),
from the core testbench's window figures, with the single change cycles of the
committed design before it in parentheses:

| Corner | DAC delay | path 1 | path 2 |
|---|---|---|---|
| tt | 3.12 | 0.44 / 0.57 (0.64 / 0.80) | 0.23 / 0.35 (0.37 / 0.57) |
| ss | 3.10 | 0.77 / 0.84 (1.11 / 1.34) | 0.78 / 0.85 (0.98 / 1.34) |
| ff | 3.12 | 0.30 / 0.39 (0.43 / 0.56) | 0.09 / 0.19 (0.20 / 0.36) |

The excess no longer depends on the delay (within 0.03 ns from 0.1 to 0.5 at
every corner). Path 1's spread at ss is now set by the fall of its charge with
the delay, from about 103 % at 0.1 to 96 % at 0.5 in a change after a change,
so delay 0.5 at ss reads more than before. Only ff, slow, delay 0.5 still
misses, on path 2.

charge_error_mismatch (tt, fast, 8 fixed-seed samples at delays 0.1 and 0.5)
reads 3.75 % at worst (delay 0.1, sample 4, path 2), against 3.58 % before.
