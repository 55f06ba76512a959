# charge_error, attempt 3

Attempt 2 with the first driver stage widened to W = 0.42/1.4 um (L = 0.45 um), so
the delay from d to dac_gate_p matches the kit cells at tt within 5 ps on both
edges (0.471 ns rising and 0.439 ns falling, against 0.476 ns and 0.441 ns).

On ideal virtual grounds the charge of a path 2 step against the NRZ charge is:

| Corner | fast, T | fast, now | slow, T | slow, now |
|---|---|---|---|---|
| tt | -0.66 % | -0.15 % | +2.44 % | +0.05 % |
| ss | -1.07 % | -0.33 % | +2.52 % | -2.05 % |
| ff | -0.44 % | -0.07 % | +2.21 % | +1.70 % |

Core testbench, delay 0.5:

| Point | charge1_err_pct | charge2_err_pct | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|---|
| tt fast, before | 4.67 | 6.72 | 98.51 | 94.56 | -97.80 | -93.77 |
| tt fast | 4.65 | 7.53 | 95.82 | 92.79 | -95.16 | -92.58 |
| tt slow, before | 2.29 | 4.58 | 99.37 | 96.65 | -99.79 | -95.94 |
| tt slow | 2.32 | 8.26 | 94.73 | 92.76 | -95.52 | -92.62 |
| ss fast | 4.50 | 5.61 | 98.11 | 95.35 | -97.28 | -94.39 |
| ff fast | 5.26 | 8.29 | 96.02 | 92.46 | -95.19 | -91.92 |

The DAC part of path 2 now behaves like path 1, but the row got worse. With the
T, the steady current of path 2 was 3 % low because of VG2, and the figures are
normalized to it, so the compensation charge looked 3 % larger than it is. The
compensation of path 2 delivers 93 to 99 % of the NRZ charge in change cycles at
tt, and it now sets charge2_err_pct.

Command: `signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1` (rate 0 and corners ss, ff likewise).
