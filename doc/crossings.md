# Crossed corners

The specification's corners pair slow transistors with low supply, cold and high R
and C, and fast transistors with high supply, hot and low R and C. The runs below
cross those pairings once, outside CI, with the shortest benches of every block:
the core at a delay of half a period in both modes, the stability bench and the
noise estimate (at 85 C, as in its rows). They come from `make crossings` on the
design of the commit that added this page, one corner a folder, and the
configuration is bench/crossings.toml.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 85 C | typical |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

## Core, delay 0.5

The worst cycle of each path against its own NRZ charge, in percent (limit 5).

| Crossing | eld_frac fast | path 1 fast | path 2 fast | eld_frac slow | path 1 slow | path 2 slow |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 0.500 | 2.13 | 3.59 | 0.499 | 0.60 | 5.08 |
| tt_rc_high | 0.500 | 1.34 | 1.74 | 0.499 | 1.86 | 3.83 |
| tt_rc_low | 0.500 | 1.30 | 2.86 | 0.502 | 0.82 | 3.50 |
| ss_rc_low | 0.501 | 2.28 | 3.11 | 0.495 | 1.10 | 2.82 |
| ff_rc_high | 0.500 | 2.24 | 2.50 | 0.501 | 2.06 | 4.62 |

Path 2 misses the row at fast transistors with low supply in the slow mode
(5.08 %). That case stands in signoff/pending as crossing_ff_lowv_hot.

## Stability

| Crossing | pm_int1 (deg) | ugf_int1 (MHz) | pm_int1_slow (deg) | pm_int2 (deg) | pm_cmfb (deg) |
|---|---|---|---|---|---|
| ff_lowv_hot | 78.5 | 69.6 | 63.9 | 76.2 | 61.0 |
| tt_rc_high | 84.8 | 74.1 | 66.9 | 77.6 | 65.4 |
| tt_rc_low | 75.5 | 86.6 | 61.9 | 75.8 | 59.5 |
| ss_rc_low | 77.9 | 103.2 | 64.7 | 77.5 | 62.8 |
| ff_rc_high | 82.7 | 64.6 | 65.8 | 76.7 | 63.5 |

Every row holds. The lowest unity-gain frequency of the first integrator comes with
fast transistors and high R and C (64.6 MHz against 60 MHz).

## Noise at 85 C (estimates)

| Crossing | fast filter | fast comp | fast kT/C | vn_fast_uv | slow filter | slow comp | slow kT/C | vn_slow_uv |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 46.6 | 139.6 | 30.3 | 150.2 | 45.1 | 181.0 | 29.7 | 188.8 |
| tt_rc_high | 49.1 | 147.3 | 33.4 | 158.9 | 48.2 | 190.4 | 33.3 | 199.2 |
| tt_rc_low | 39.3 | 114.2 | 23.0 | 123.0 | 41.0 | 164.1 | 25.0 | 171.0 |
| ss_rc_low | 40.6 | 117.4 | 24.0 | 126.5 | 38.8 | 154.9 | 23.5 | 161.4 |
| ff_rc_high | 47.6 | 142.6 | 32.3 | 153.7 | 46.7 | 184.7 | 32.1 | 193.2 |

All figures are in uV rms, input-referred. The noise rows miss at every corner as
they do at the specification's own corners.

## Time step of the core testbench

`make convergence` runs the core at tt, delay 0.5, fast mode, and then the same deck
again with half the time step and reltol 1e-4 throughout, where the testbench runs
reltol 1e-3 until the trims are done and 3e-4 in the measured part.

| Run | charge1_err_pct | charge2_err_pct | charge_err_pct |
|---|---|---|---|
| step tper/25, reltol 3e-4 when measuring | 0.256 | 1.547 | 1.547 |
| step tper/50, reltol 1e-4 | 0.305 | 1.566 | 1.566 |

charge_err_pct moved by 0.02 %, within the 0.2 % the testbench must hold, and no
class figure of either path moved by more than 0.07 % (commit 5f783b8). Before the
tolerance was tightened, the same comparison moved charge_err_pct by 0.29 % and
path 1's falling changes after a change by 0.8 %.
