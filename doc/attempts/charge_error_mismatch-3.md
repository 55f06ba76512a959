# charge_error_mismatch, attempt 3

Attempt 2 with a late opening of path 2's window. The control generator's window
outlasts the DAC delay by 0.25 to 0.35 ns at tt and by 0.69 to 0.80 ns at ss
(attempt 2). Path 1 needs that surplus for its switching losses, but path 2 hardly
has any, so it read a surplus of about 1.1 % at tt and 5 % at ss in the fast mode,
the same at both delays.

Path 2 now has its own steering and park gates in ccsw. Each steering gate is a
NAND (PMOS switches) or NOR (NMOS switches) of the window line and a copy of it
delayed by one loaded inverter, so the window opens late and closes with path 1.
The park gates are an OAI22 and an AOI22 of the same signals, so the park switches
still move with the steering switches. The delay inverters are 0.84/0.42 um with
a MIM load.

Core at tt, delay 0.5, fast mode, with a 4 um square MIM on each delayed line
(signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1,
delay inverters 0.42/0.42 um in this run): path 2 read 99.06, 99.11, -98.71 and -97.76,
about 2.1 % less than attempt 2 at both delays, so the delay was about 0.33 ns.
A 2.8 um square MIM with 0.84 um PMOS gave about half of that.

With the 2.8 um MIM (signoff sim signoff/ctdsm.toml core --corner tt,ss,ff --samples 0 --at eld=0.1,0.5 --at rate=0,1 -j 3):

| Point | Attempt 2 | Now | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|---|
| tt, 0.1, fast | 1.38 | 1.14 | 100.22 | 100.31 | -99.87 | -98.86 |
| tt, 0.5, fast | 1.23 | 1.19 | 100.11 | 100.13 | -99.75 | -98.81 |
| tt, 0.1, slow | 1.46 | 1.62 | 100.10 | 100.31 | -99.34 | -98.38 |
| tt, 0.5, slow | 1.21 | 1.35 | 100.23 | 100.47 | -99.53 | -98.65 |
| ss, 0.1, fast | 5.06 | 3.23 | 103.07 | 101.89 | -102.86 | -101.27 |
| ss, 0.5, fast | 5.27 | 3.24 | 103.24 | 102.00 | -103.11 | -101.52 |
| ss, 0.1, slow | 2.85 | 3.29 | 97.93 | 97.67 | -97.29 | -96.71 |
| ss, 0.5, slow | 2.64 | 3.18 | 97.73 | 97.79 | -97.20 | -96.82 |
| ff, 0.1, fast | 1.30 | 2.01 | 100.03 | 100.25 | -99.26 | -97.99 |
| ff, 0.5, fast | 1.39 | 2.11 | 99.95 | 100.14 | -99.20 | -97.89 |
| ff, 0.1, slow | 2.72 | 2.55 | 102.20 | 102.55 | -101.07 | -99.74 |
| ff, 0.5, slow | 2.89 | 2.76 | 102.46 | 102.76 | -101.43 | -100.07 |

The delay grows by a factor of about 1.8 at ss, so path 2 keeps a surplus of
about 3 % there in the fast mode. At ss, 0.1, fast the figure of 3.23 is path 1's
(path 2 reads 3.07). Path 1 moved by at most 0.15 % at that point, because its
local drivers and the control generator's outputs now carry different loads.

In the slow mode the same delay costs a quarter as much, and the points at ss
and ff are set by the DAC step of path 2 instead: on ideal virtual grounds
(rdac alone, ports on VCM) the step of path 2 came 2.3 % late at ss and 1.7 %
early at ff in the slow mode, against 0.0 % at tt.
