# charge_error, attempt 1

R_D2 was changed from the T (25 k legs, 16.67 k from tap to tap) to a plain bank
like R_D1: one 125 k res_high_po (w = 1) from the switch node and one 375 k behind
it, shorted by the rate switch in fast mode. The gate driver was left as kit cells.

The kit model puts half of a resistor's poly capacitance at each end, so a single
125 k device shows no delay at all. This run therefore only shows what the lower
sensitivity to VG2 does, not a design that could be drawn.

| Point (tt, delay 0.5) | charge1_err_pct | charge2_err_pct | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|---|
| fast, before | 4.67 | 6.72 | 98.51 | 94.56 | -97.80 | -93.77 |
| fast, after | 4.38 | 7.56 | 95.75 | 92.76 | -95.26 | -92.56 |
| slow, before | 2.29 | 4.58 | 99.37 | 96.65 | -99.79 | -95.94 |
| slow, after | 3.08 | 7.00 | 96.09 | 94.10 | -93.84 | -94.10 |

The class figures are those of path 2. The drift of the path 2 DAC charge over a run
of equal decisions fell from about 3.6 % to 1.3 %, and the DAC's share of a change
cycle came close to that of path 1. The steady current of path 2, which the figures
are normalized to, rose from 3.855 uA to 3.957 uA. On ideal virtual grounds the
same banks give 3.975 uA and 3.999 uA, so the T lost 3.0 % of its current to VG2
in the loop, and that loss made the compensation charge look 2.6 % larger than it
is. The compensation of
path 2 delivers 93 to 99 % of the NRZ charge in change cycles, which now decides
the row.

Command: `signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1` (and rate=0).
