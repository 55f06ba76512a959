# charge_error at ss, path 1 window, attempt 2

Term: path 1 short at ss, delay 0.5, and path 2 short at ss after attempt 1.

Change: the D chain's middle taps get 2.4 um MIMs (2 um on the CLK chain), and
path 2's late-opening MIMs go from 2.8 to 2 um.

| Corner, delay, mode | path 1 (%) | path 2 (%) |
|---|---|---|
| ss, 0.1, fast | 2.96 | 7.55 |
| ss, 0.5, fast | 4.03 | 3.91 |
| ff, 0.5, slow | 0.73 | 7.41 (7.98) |

Path 1's window at ss is 0.72 ns (rising) and 0.83 ns (falling) over the DAC
delay. Path 2 still reads 92.5 % in a change after a change at ss, delay 0.1.
