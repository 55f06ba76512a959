# charge_error, path 1 window, attempt 2

The two delay chains of attempt 1 became four inverters loaded by MIM capacitors
each (about 1.2 ns at tt), and the D chain got larger capacitors (4.7 µm against
4 µm) so that it is about 0.4 ns slower than the CLK chain. That lengthens the
window by the residue now cleared in every cycle plus the charge that the window's
switching costs. The path 2 clear switches were 12 µm wide in this attempt.

Command: `signoff sim signoff/ctdsm.toml core --corner CORNER --samples 0 --at eld=ELD --at rate=RATE -j 2`

| Corner, eld, mode | charge1_err_pct | rise single | rise repeat | fall single | fall repeat | charge2_err_pct (before) |
|---|---|---|---|---|---|---|
| tt, 0.1, fast | 1.24 | 100.64 | 100.58 | -101.12 | -101.15 | 4.62 (4.58) |
| tt, 0.3, fast | 0.84 | 100.46 | 100.33 | -100.72 | -100.77 | 3.41 (6.03) |
| tt, 0.5, fast | 0.71 | 100.32 | 100.18 | -100.55 | -100.68 | 4.11 (6.72) |
| tt, 0.1, slow | 1.34 | 101.17 | 101.12 | -101.27 | -101.21 | 4.23 (4.20) |
| tt, 0.3, slow | 0.51 | 100.27 | 100.17 | -100.38 | -100.36 | 2.55 (3.38) |
| tt, 0.5, slow | 0.26 | 99.95 | 100.02 | -99.95 | -100.00 | 2.52 (4.58) |
| ss, 0.5, fast | 1.59 | 101.54 | 100.75 | -101.20 | -100.45 | 6.13 (5.15) |
| ss, 0.5, slow | 0.80 | 100.72 | 100.66 | -100.64 | -100.60 | 1.46 (4.71) |
| ff, 0.5, fast | 1.31 | 98.96 | 98.88 | -98.80 | -98.71 | 4.56 (6.90) |
| ff, 0.5, slow | 0.46 | 100.07 | 99.96 | -100.43 | -100.38 | 5.04 (4.42) |

Path 1 meets its targets everywhere. The extension is a gate delay, so it grows by
about half at ss, where path 2, whose own DAC current already drifts by a few
percent from cycle to cycle, went over by 1 %.
