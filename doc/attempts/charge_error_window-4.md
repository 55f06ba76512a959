# charge_error, path 1 window, attempt 4

A transient check of the control generator alone showed CLR still high for up to
0.13 ns after the window had opened, so part of the first steering current went to
VCM. Every clear now ends when CK_C falls, a loaded stage and four gates ahead of
the delayed CLK (two inverters were added at the end of each chain for this), and
the clear gate became an o41ai whose CK_B and CLKD inputs start the clear of a cycle
without a change only after the delayed CLK falls. At a delay near 0.6 of a period
T can rise after CLK falls, and the clear must not start before it. CLR now ends
about 0.35 ns before the window opens in both kinds of cycle. The D chain stayed
0.2 ns slower (4.35 µm).

Command: `signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.1,0.3 --at rate=1 -j 1 --out build/signoff/NAME`

| Corner, eld, mode | charge1_err_pct | rise single | rise repeat | fall single | fall repeat | charge2_err_pct |
|---|---|---|---|---|---|---|
| tt, 0.1, fast | 1.00 | 99.26 | 99.04 | -99.64 | -99.27 | 3.33 |
| tt, 0.3, fast | 1.26 | 98.86 | 98.77 | -98.91 | -98.97 | 3.20 |

Path 1 stays about 1 % short in the fast mode, so the run was stopped here and the
next attempt takes the D chain to 0.25 ns.
