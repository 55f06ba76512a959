# Crossed corners

The specification's corners pair slow transistors with low supply, cold and high R
and C, and fast transistors with high supply, hot and low R and C. The runs below
cross those pairings once, outside CI, with the shortest benches of every block:
the core at a delay of half a period in both modes, the stability bench and the
noise estimate (at 85 C, as in its rows). They were run at commit a0c17ed (the design merged into main at 1c7d64e) with the
commands of `make crossings`, one corner a folder, and the configuration is
bench/crossings.toml.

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
| ff_lowv_hot | 0.503 | 1.16 | 1.98 | 0.502 | 0.35 | 2.34 |
| tt_rc_high | 0.504 | 0.44 | 0.66 | 0.503 | 1.55 | 1.51 |
| tt_rc_low | 0.500 | 0.60 | 1.85 | 0.503 | 0.52 | 1.19 |
| ss_rc_low | 0.502 | 2.32 | 1.12 | 0.501 | 0.35 | 1.60 |
| ff_rc_high | 0.501 | 0.85 | 0.73 | 0.501 | 1.88 | 0.84 |

Every point holds with at least 2.6 % of margin. Before opamp2 and path 2 were
reworked, path 2 read 5.08 % at ff_lowv_hot in the slow mode.

## Stability

| Crossing | pm_int1 (deg) | ugf_int1 (MHz) | pm_int1_slow (deg) | pm_int2 (deg) | pm_cmfb (deg) |
|---|---|---|---|---|---|
| ff_lowv_hot | 78.5 | 69.6 | 63.9 | 63.3 | 61.7 |
| tt_rc_high | 84.8 | 74.1 | 66.9 | 66.5 | 65.4 |
| tt_rc_low | 75.5 | 86.7 | 61.9 | 60.6 | 59.6 |
| ss_rc_low | 77.9 | 103.2 | 64.7 | 61.9 | 62.7 |
| ff_rc_high | 82.7 | 64.6 | 65.8 | 65.6 | 64.2 |

Every row holds. The faster opamp2 took pm_int2 from 76 to 78 degrees down to 61 to
67, and the slow mode sets it. The lowest unity-gain frequency of the first
integrator comes with fast transistors and high R and C (64.6 MHz against 60 MHz).

## Noise at 85 C (estimates)

| Crossing | fast filter | fast comp | fast kT/C | vn_fast_uv | slow filter | slow comp | slow kT/C | vn_slow_uv |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 44.6 | 134.6 | 29.1 | 144.8 | 43.7 | 176.7 | 28.9 | 184.3 |
| tt_rc_high | 48.1 | 145.4 | 33.0 | 156.6 | 47.1 | 187.9 | 32.8 | 196.5 |
| tt_rc_low | 40.8 | 119.5 | 24.3 | 128.6 | 39.5 | 159.1 | 24.1 | 165.7 |
| ss_rc_low | 40.1 | 116.8 | 23.9 | 125.7 | 38.7 | 155.0 | 23.6 | 161.5 |
| ff_rc_high | 47.3 | 142.9 | 32.4 | 154.0 | 46.3 | 185.0 | 32.2 | 193.4 |

All figures are in uV rms, input-referred. The noise rows miss at every corner as
they do at the specification's own corners.

## Time step of the core testbench

`make convergence` runs the core at tt, delay 0.5, fast mode, and then the same deck
again with half the time step, reltol 1e-4 throughout and no device bypass, where
the testbench runs reltol 1e-3 until the trims are done, 3e-4 in the measured part,
and bypass throughout.

On commit b405773, with device bypass in the testbench, charge_err_pct read 1.223 %
against 1.200 % (path 1 0.292 against 0.275 %), a move of 0.02 %, and no class
figure moved by more than 0.13 % (path 2's isolated falling change, -99.63 against
-99.76 %). The same comparison at tt, delay 0.5, slow mode, run on the core deck
by hand, read 1.66 against 1.53 %, a move of 0.13 %. The table below and the rest
of this section are from before bypass.

| Run | charge1_err_pct | charge2_err_pct | charge_err_pct |
|---|---|---|---|
| step tper/25, reltol 3e-4 when measuring | 0.256 | 1.547 | 1.547 |
| step tper/50, reltol 1e-4 | 0.305 | 1.566 | 1.566 |

charge_err_pct moved by 0.02 %, within the 0.2 % the testbench must hold, and no
class figure of either path moved by more than 0.07 % (commit 5f783b8). On the
design of a2470b0 the same comparison read 1.201 against 1.198 % (path 1 0.261
against 0.264 %). Before the
tolerance was tightened, the same comparison moved charge_err_pct by 0.29 % and
path 1's falling changes after a change by 0.8 %.
