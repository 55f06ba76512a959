# noise_fast, attempt 1: quieter second op-amp

The noise testbench now counts the ELD compensation. The core is held in its
CHP window, its plate noise current is brought into the virtual grounds with a
gain of sqrt(0.76 x 0.5), and the kT/C of both C_C is added. Against that
testbench we changed the second op-amp only:

- The anti-lock pull-downs XM9/XM10 went from w=1 l=0.5 (about 5 uA) to
  w=0.5 l=4 (about 0.6 uA).
- The input pair went from w=12 l=0.5 to w=36 l=1 against flicker noise.

The same change in the first op-amp was tried and dropped. Its pull-downs carry
about 10 uA, and at ff that current is part of the first stage's common-mode
balance. With 0.3 uA the output common mode fell from 0.89 V to 0.76 V, and the
slow-mode operating point no longer converged.

| Corner (85 C) | fast filter | fast comp | fast kT/C | vn_fast_uv | slow filter | slow comp | slow kT/C | vn_slow_uv |
|---|---|---|---|---|---|---|---|---|
| tt | 46.8 | 142.4 | 28.8 | 152.6 | 45.1 | 184.9 | 28.4 | 192.4 |
| ss | 51.4 | 153.6 | 32.8 | 165.3 | 49.5 | 195.4 | 32.3 | 204.2 |
| ff | 39.9 | 121.2 | 22.8 | 129.6 | 38.8 | 163.2 | 22.8 | 169.3 |

All figures are in uV rms, input-referred, and are estimates. Before the change
the filter part read 49.6 (fast) and 47.3 uV (slow) at tt, and the totals with
the compensation counted read 154.5 and 193.2 uV. Both rows still miss.

Command: `signoff sim signoff/ctdsm.toml noise --corner tt` (and ss, ff).
