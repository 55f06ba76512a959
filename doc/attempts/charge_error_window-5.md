# charge_error, path 1 window, attempt 5

This is attempt 4 with the D chain capacitors at 4.45 µm, so the D chain is about
0.25 ns slower than the CLK chain at tt. It is the committed design.

Command: `signoff sim signoff/ctdsm.toml core --corner CORNER --samples 0 --at eld=ELD --at rate=RATE -j 1 --out build/signoff/NAME`

| Corner, eld, mode | charge1_err_pct (before) | rise single | rise repeat | fall single | fall repeat | charge2_err_pct (before) |
|---|---|---|---|---|---|---|
| tt, 0.1, fast | 0.52 (3.38) | 99.64 | 99.51 | -99.84 | -99.84 | 3.66 (4.58) |
| tt, 0.3, fast | 0.85 (4.29) | 99.33 | 99.18 | -99.30 | -99.25 | 2.79 (6.03) |
| tt, 0.5, fast | 0.98 (4.67) | 99.18 | 99.04 | -99.41 | -99.32 | 2.83 (6.72) |
| tt, 0.1, slow | 1.00 (0.82) | 100.89 | 100.83 | -100.99 | -100.91 | 4.05 (4.20) |
| tt, 0.3, slow | 0.21 (2.20) | 99.96 | 99.95 | -100.03 | -100.13 | 2.34 (3.38) |
| tt, 0.5, slow | 0.49 (2.29) | 99.61 | 99.75 | -99.72 | -99.71 | 2.88 (4.58) |
| ss, 0.5, fast | 2.19 (5.06) | 99.19 | 98.47 | -99.13 | -98.00 | 5.03 (5.15) |
| ss, 0.5, slow | 0.35 (2.27) | 100.15 | 99.91 | -99.89 | -99.76 | 2.50 (4.71) |
| ff, 0.5, fast | 1.86 (5.23) | 98.25 | 98.17 | -98.17 | -98.14 | 4.55 (6.90) |
| ff, 0.5, slow | 0.35 (3.82) | 99.95 | 99.77 | -100.29 | -100.15 | 4.91 (4.42) |

Path 1 meets its targets at every point. Path 2 improves everywhere except at ff in
the slow mode, where its worst cycles are ones without a change, set by the drift of
its own DAC current.
