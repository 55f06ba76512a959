# charge_error_mismatch, attempt 4

Attempt 3 with a rate switch of its own for R_D2, a third the size of ratesw
(20/0.35 LVT PMOS, 3.33/0.15 LVT NMOS), XCX2 grown from 1.65 to 3.53 um square,
and path 2's units 0.75 % wider than the reference units instead of 1 %.

In the slow mode the off rate switch's well junction bridges the 375 k part of
R_D2. On ideal virtual grounds (rdac alone with its ports on VCM, D stepping
every four cycles, charge of the cycle around the step against the NRZ charge
from the dac_gate_p crossing) the slow-mode step of path 2 split as follows.

| Part | tt | ss | ff |
|---|---|---|---|
| poly held back (no MIM, no junction) | -17.8 % | -23.7 % | -12.3 % |
| XCB2 and XCX2 | +8.3 % | +11.0 % | +5.9 % |
| rate switch junction | +9.5 % | +10.4 % | +8.1 % |
| step, full-size switch | 0.0 % | -2.3 % | +1.7 % |
| step, third-size switch, XCX2 3.53 um | 0.0 % | -1.2 % | +0.8 % |

The MIM follows the poly over the corners, the junction does not. The smaller
switch has three times the resistance, which is in series with R_D2 in the fast
mode, so the DAC current of path 2 fell by 0.15 % at tt and 0.29 % at ss. The
units went back by 0.25 % for the part that is the same at every corner.

Core points (signoff sim signoff/ctdsm.toml core --corner tt,ss,ff --samples 0 --at eld=0.1,0.5 --at rate=0,1 -j 3):

| Point | Base | Attempt 3 | Now | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|---|---|
| tt, 0.1, fast | 1.72 | 1.14 | 1.13 | 100.23 | 100.31 | -99.87 | -98.87 |
| tt, 0.5, fast | 1.55 | 1.19 | 1.20 | 100.09 | 100.12 | -99.73 | -98.80 |
| tt, 0.1, slow | 2.57 | 1.62 | 1.60 | 100.14 | 100.35 | -99.39 | -98.40 |
| tt, 0.5, slow | 1.88 | 1.35 | 1.56 | 100.07 | 100.30 | -99.40 | -98.44 |
| ss, 0.1, fast | 4.64 | 3.23 | 3.23 | 102.88 | 101.65 | -102.69 | -101.01 |
| ss, 0.5, fast | 4.71 | 3.24 | 3.10 | 103.09 | 101.92 | -102.99 | -101.31 |
| ss, 0.1, slow | 3.84 | 3.29 | 2.23 | 99.30 | 99.04 | -98.71 | -98.06 |
| ss, 0.5, slow | 3.13 | 3.18 | 2.06 | 98.89 | 98.90 | -98.40 | -97.94 |
| ff, 0.1, fast | 3.23 | 2.01 | 1.97 | 100.12 | 100.37 | -99.35 | -98.03 |
| ff, 0.5, fast | 2.95 | 2.11 | 2.11 | 99.98 | 100.19 | -99.20 | -97.89 |
| ff, 0.1, slow | 3.12 | 2.55 | 1.92 | 101.57 | 101.92 | -100.47 | -99.11 |
| ff, 0.5, slow | 3.66 | 2.76 | 2.36 | 102.04 | 102.36 | -101.05 | -99.66 |

The class figures are path 2's. The worst point is now ss, 0.1, fast at 3.23 %,
which is path 1 (path 2 reads 2.88 there). Path 2's worst is 3.10 % at ss, 0.5,
fast.

## Mismatch

Fixed seeds 1 to 8 at tt, fast mode
(signoff sim signoff/ctdsm.toml core --corner tt --samples 8 --at eld=0.5 --at rate=1 -j 3, and eld=0.1).
Note that the draws of a sample are not the same devices' draws as before once
device sizes change, so samples compare only as a set.

| Delay | Base, worst | Now, worst | Now, range |
|---|---|---|---|
| 0.5 | 3.51 (sample 1) | 2.41 (sample 2, path 2) | 0.86 to 2.41 |
| 0.1 | 3.75 (sample 4) | 2.58 (sample 4, path 2) | 0.90 to 2.58 |

Path 1 reads up to 2.13 % (sample 6, delay 0.5), so path 2 now sits close to it.

## Stability and noise

signoff sim signoff/ctdsm.toml stab --corner tt,ss,ff:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| pm_int2 (worse mode) | 63.6 | 68.8 | 60.4 | 55 |
| pm_cmfb (worst loop, opamp1's) | 62.9 | 67.6 | 57.8 | 45 |
| opamp2's CM loop, worst mode | 63.9 | 67.7 | 61.1 | 45 |
| ugf2, fast mode, dump open | 97.8 MHz | 121.2 MHz | 86.7 MHz | |

The int1 rows did not move. pm_int2 was 76.7, 79.7 and 75.2 before, so it has
less margin now, and the slow mode sets it.

signoff sim signoff/ctdsm.toml noise --corner tt,ss,ff (85 C), in uV:

| Figure | tt, base | tt, now | ss, base | ss, now | ff, base | ff, now |
|---|---|---|---|---|---|---|
| vn_fast_uv | 142.52 | 142.49 | 154.78 | 154.73 | 123.07 | 123.61 |
| vn_slow_uv | 180.75 | 180.72 | 192.51 | 192.59 | 159.85 | 160.38 |
| vn_fast_filter_uv | 44.33 | 44.07 | 48.10 | 47.68 | 38.91 | 38.95 |

## Loop benches and power

signoff sim signoff/ctdsm.toml loop_fast loop_slow --corner tt -j 2:

| Figure | Base | Now |
|---|---|---|
| bit_mean, fast | 0.258 | 0.2578 |
| int1_peak, fast | 0.348 | 0.338 |
| int2_peak, fast | 0.164 | 0.165 |
| power_fast | 3.16 mW | 3.21 mW |
| bit_mean, slow (slow_mean) | 0.2343 | 0.2109 |
| power_slow | 0.806 mW | 0.819 mW |

The power follows the estimate. The CMFB tail of opamp2 went from IB to 2 IB, which
is 20 uA (36 uW) in the fast mode and 5 uA (9 uW) in the slow mode, and path 2's
new gates switch about 0.1 pF at the clock rate.

slow_mean now reads 0.211 against a lower limit of 0.22. Each change alone leaves
it within the limit (loop_slow at tt, one change on the base commit at a time):
0.2343 with the new opamp2, 0.2422 with the new ccsw and 0.2343 with the new rdac.
The first integrator's differential output moved by only 0.08 V between the start
and the end of the measured window (0.06 V on the base), which accounts for less
than 0.003 FS of the mean, so the shift is not the end state of the integrator.

The loop decks run the trapezoidal rule. The same loop_slow deck by hand with
method=gear added to its options reads 0.2500 with this design and 0.2422 on the
base commit, so the 0.211 comes from the integration method, which the core
testbench already showed to misplace 1 to 2 % of a change cycle's charge. The
bench is left as it is here, and slow_mean stands missed on the schematic with
the trapezoidal rule.
