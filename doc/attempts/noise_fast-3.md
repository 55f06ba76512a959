# noise_fast, attempt 3: larger NMOS mirror units (not kept)

On top of attempt 2 we drew every NMOS mirror unit at twice the area with the
same W/L (w=2.83 l=11.3 instead of w=2 l=8), to halve their flicker noise.
The input leg's units count twice in the compensation noise, and about a third
of their noise at tt was flicker.

| Corner (85 C) | fast filter | fast comp | fast kT/C | vn_fast_uv | slow filter | slow comp | slow kT/C | vn_slow_uv |
|---|---|---|---|---|---|---|---|---|
| tt | 46.8 | 124.0 | 28.8 | 135.7 | 45.1 | 166.9 | 28.4 | 175.2 |
| ss | 51.4 | 134.1 | 32.8 | 147.3 | 49.5 | 176.7 | 32.3 | 186.3 |
| ff | 39.9 | 104.8 | 22.8 | 114.4 | 38.8 | 147.0 | 22.8 | 153.7 |

All figures are in uV rms, input-referred, and are estimates. Both rows still
miss. The change was taken back because the doubled gate capacitance on nbias
slows the start-up of the charge currents. On the core testbench at tt and delay
0.5, the first change cycle after reset delivered 90 % of the settled path 1
charge in the fast mode (100 % with attempt 2), and the slow mode overshot by
2.6 %. charge2_skew_pct rose from 0.89 to 1.63 % in the fast mode, and
charge1_err_pct and charge2_err_pct read 5.29 and 6.49 % (fast), 1.47 and
4.07 % (slow).

Commands: `signoff sim signoff/ctdsm.toml noise --corner tt` (and ss, ff);
`signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1` (and rate=0).
