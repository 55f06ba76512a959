# charge_error at ss, path 1 window, attempt 3

Term: the same two as attempt 2.

Change: 2.55 um MIMs on the D chain's middle taps, 1 um late-opening MIMs on
path 2.

| Corner, delay, mode | path 1 (%) | path 2 (%) |
|---|---|---|
| ss, 0.1, fast | 3.33 | 5.89 |
| ss, 0.5, fast | 3.86 | 2.70 |
| ff, 0.5, slow | 0.79 | 7.63 (7.98) |

Path 1 now sits near the middle of its spread at ss. Path 2 still misses at
delay 0.1, by about 0.1 ns of window.
