# noise_fast, attempt 2: PMOS reference leg at ratio one

The held compensation core is the largest part of the estimate. Its noise
current comes mostly from the gain-of-two reference chain: IB3 from R_B, the
five-unit input leg, which reaches both the sinks and (through the PMOS
reference) the sources, then the PMOS reference leg itself. We widened the PMOS
reference leg from 5 to 10 units each way (XN10 to XN19, XP10 to XP19), with
its cascodes doubled (XNC1 w=20, XPC1 w=40) and XRP halved to 6.1 k, so every
unit keeps its current and drain voltage. The sources now mirror that leg at
ratio one, so its noise reaches them once rather than twice. The cost is 20 uA
more at IB3 = 20 uA (36 uW in the fast mode, 9 uW in the slow one).
The op-amps are as in attempt 1.

| Corner (85 C) | fast filter | fast comp | fast kT/C | vn_fast_uv | slow filter | slow comp | slow kT/C | vn_slow_uv |
|---|---|---|---|---|---|---|---|---|
| tt | 46.8 | 133.8 | 28.8 | 144.7 | 45.1 | 174.1 | 28.4 | 182.1 |
| ss | 51.4 | 144.4 | 32.8 | 156.7 | 49.5 | 184.3 | 32.3 | 193.5 |
| ff | 39.9 | 114.0 | 22.8 | 122.9 | 38.8 | 153.7 | 22.8 | 160.2 |

All figures are in uV rms, input-referred, and are estimates. Both rows still
miss. The core testbench at tt and delay 0.5 moved by no more than its run-to-run
spread of the trimmed delay:

| Figure | fast before | fast after | slow before | slow after |
|---|---|---|---|---|
| eld_frac | 0.489 | 0.503 | 0.506 | 0.495 |
| charge1_err_pct | 5.25 | 5.26 | 1.39 | 1.26 |
| charge1_rise_pct | 96.84 | 96.41 | 99.39 | 99.69 |
| charge1_fall_pct | -95.76 | -95.74 | -99.21 | -99.30 |
| charge2_err_pct | 6.26 | 6.07 | 4.39 | 4.48 |
| charge2_rise_pct | 98.28 | 97.90 | 101.62 | 101.72 |
| charge2_fall_pct | -96.20 | -96.11 | -100.06 | -100.47 |

The first change cycle after reset delivers the full charge in both modes
(1225 fC fast, 1209 fC slow, on path 1).

Commands: `signoff sim signoff/ctdsm.toml noise --corner tt` (and ss, ff);
`signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1` (and rate=0).
