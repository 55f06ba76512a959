# charge_error_mismatch, attempt 2

Attempt 1 with the CMFB pair at 4/1 instead of 2/1, and path 2's units 1 % wider
than the reference units (8.08/2 and 2.02/8).

The shorter CMFB pair needs less gate drive, so the CMFB tail keeps 75 mV above
its saturation voltage at tt and 56 mV at ss (operating point of the stab deck,
fast mode). The output common mode of opamp2 is now within 6 mV of VCM at tt, ss
and ff, against 25 to 31 mV in attempt 1. The offset sigma stays at 0.92 mV.

| Corner | pm2_min | ugf2, fast open | pmcm2 fast/slow |
|---|---|---|---|
| tt | 63.5 | 95 MHz | 68.0/63.6 |
| ss | 68.6 | 118 MHz | 74.1/67.5 |
| ff | 60.2 | 85 MHz | 63.0/60.9 |

With equal units path 2 read about 1.2 % short at a delay of 0.5 and about 1 %
long at 0.1 in the fast mode at tt, so the shortfall grows with the delay while a
surplus of about 1.1 % does not. Units 1 % wider split the two. The core points at
tt, ss and ff, both delays and both modes, read as follows
(signoff sim signoff/ctdsm.toml core --corner tt,ss,ff --samples 0 --at eld=0.1,0.5 --at rate=0,1 -j 3).
The first figure is charge_err_pct, then path 2's classes.

| Point | Before | After | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|---|
| tt, 0.1, fast | 1.72 | 1.38 | 101.29 | 101.39 | -100.96 | -99.94 |
| tt, 0.5, fast | 1.55 | 1.23 | 101.18 | 101.23 | -100.86 | -99.92 |
| tt, 0.1, slow | 2.57 | 1.46 | 100.38 | 100.58 | -99.63 | -98.67 |
| tt, 0.5, slow | 1.88 | 1.21 | 100.50 | 100.73 | -99.77 | -98.79 |
| ss, 0.1, fast | 4.64 | 5.06 | 105.06 | 103.79 | -104.73 | -103.16 |
| ss, 0.5, fast | 4.71 | 5.27 | 105.27 | 103.96 | -105.04 | -103.48 |
| ss, 0.1, slow | 3.84 | 2.85 | 98.38 | 98.13 | -97.73 | -97.15 |
| ss, 0.5, slow | 3.13 | 2.64 | 98.20 | 98.28 | -97.68 | -97.36 |
| ff, 0.1, fast | 3.23 | 1.30 | 100.75 | 100.97 | -100.00 | -98.70 |
| ff, 0.5, fast | 2.95 | 1.39 | 100.65 | 100.83 | -99.90 | -98.61 |
| ff, 0.1, slow | 3.12 | 2.72 | 102.37 | 102.72 | -101.26 | -99.94 |
| ff, 0.5, slow | 3.66 | 2.89 | 102.58 | 102.89 | -101.56 | -100.18 |

The "before" column is the same command on the base commit. Every point improved
except ss in the fast mode, which was already short of the 1 % margin and now
misses 5 %. Path 2 carries a surplus there that does not depend on the delay.
The window of the control generator closes 0.69 ns (rising) and 0.80 ns
(falling) after dac_gate_p crosses mid-supply at ss, against 0.25 and 0.35 ns at
tt and 0.13 and 0.20 ns at ff (core deck by hand, delay 0.5, fast mode). At ss
that is 0.44 ns more than at tt, or 2.8 % of the NRZ charge in the fast mode. The
faster op-amp removed a VG2 loss that had been hiding part of it.
