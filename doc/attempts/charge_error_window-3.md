# charge_error, path 1 window, attempt 3

The D chain capacitors went from 4.7 µm to 4.35 µm, so the D chain is about
0.2 ns slower than the CLK chain instead of 0.4 ns, and the path 2 clear switches
went back to 6 µm. The aim was to keep path 2 at ss in the fast mode below its
figure from before these changes.

Command: `signoff sim signoff/ctdsm.toml core --corner CORNER --samples 0 --at eld=0.5 --at rate=RATE -j 1 --out build/signoff/NAME`

| Corner, eld, mode | charge1_err_pct | rise single | rise repeat | fall single | fall repeat | charge2_err_pct (before) |
|---|---|---|---|---|---|---|
| tt, 0.5, fast | 1.20 | 98.98 | 98.89 | -99.21 | -99.22 | 2.83 (6.72) |
| ss, 0.5, fast | 1.62 | 99.46 | 98.49 | -99.04 | -98.40 | 3.69 (5.15) |
| ff, 0.5, fast | 2.27 | 98.07 | 97.98 | -97.88 | -97.79 | 4.55 (6.90) |
| ff, 0.5, slow | 0.41 | 99.87 | 99.70 | -100.24 | -100.14 | 4.92 (4.42) |

Path 2 at ss is well inside its old figure now, but path 1 sits about 1 % short at
tt in the fast mode, so the next attempt takes the middle (0.25 ns).

At ff in the slow mode path 2 stays near 4.9 %. Its worst cycles there are the
DAC's own: a cycle without a change reaches -103.9 %, because the path 2 DAC current
drifts by about 1.2 % a cycle during a run of equal decisions.
