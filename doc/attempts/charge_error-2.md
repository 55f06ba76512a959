# charge_error, attempt 2

R_D2 is a plain bank as in attempt 1, but each 125 k is drawn and modelled as
five 25 k units (w = 1), so the poly capacitance sits along the string as it will
after extraction. Two MIM capacitors per side feed the charge that this
capacitance holds back straight to the virtual ground: 1.7 um square from the
switch node and 1.65 um square from the rate-switch node. The gate driver became
fourteen hand-drawn transistors, with a first stage of L = 0.45 um and
W = 0.42/1.1 um.

On ideal virtual grounds, the charge of a path 2 step is now within 0.2 % of the
NRZ charge at tt in both modes (it was -0.66 % fast and +2.44 % slow with the T).

| Point (tt, delay 0.5) | charge1_err_pct | charge2_err_pct | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|---|
| fast | 4.46 | 7.56 | 95.83 | 92.89 | -95.26 | -92.61 |
| slow | 3.82 | 9.81 | 94.73 | 92.83 | -95.40 | -90.96 |

The driver was 20 ps slower than the kit cells on falling edges and 11 ps faster on
rising ones, against the kit-cell copy in the control generator. That alone moved
the compensation charge of both paths by up to 2 % in slow mode.

Command: `signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1` (and rate=0).
