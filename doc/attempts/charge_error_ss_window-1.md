# charge_error at ss, path 1 window, attempt 1

Term: the window's length over the DAC delay on path 1. On the committed design
at ss, delay 0.1, fast mode, path 1's window outlasts the DAC delay by 1.11 ns on
rising changes and 1.34 ns on falling ones, against 0.64 and 0.80 ns at tt and
0.43 and 0.56 ns at ff (single change cycles). At ss the D chain runs 0.58 ns
behind the CLK chain (0.30 ns at tt), the xnor adds 0.17 ns, the steering lines'
slower closing edge 0.31 ns, and the falling direction a further 0.24 ns from
the D chain's own rise and fall skew and the xnor's second arc. Each 0.1 ns of
window is about 0.64 % of the NRZ charge in the fast mode.

Change: the D chain takes the CLK chain's MIMs (3.55, 2, 2, 3.55 um), and its
tap stand-ins become the clock taps' own loads, an o41ai_1 on A1 and a nand3_1
on B, each tied so that it switches as the real gate does.

Command: `signoff sim signoff/ctdsm.toml core --corner CORNER --samples 0 --at eld=ELD --at rate=1 -j 1`

| Corner, delay (fast) | path 1 (%) | path 2 (%) |
|---|---|---|
| ss, 0.1 | 2.22 (6.33) | 11.02 (4.34) |
| ss, 0.5 | 4.47 (2.71) | 5.39 (2.43) |
| tt, 0.1 | 0.22 (2.14) | 4.29 (2.40) |

Figures before the change are in parentheses. Path 1's window at ss fell to
0.59 ns (rising) and 0.69 ns (falling) over the DAC delay, and the two directions
now agree within 0.1 ns. It now runs short at delay 0.5, where a change after a
change reads 95.5 % at ss. Path 2 takes its window from path 1's lines and
needs more of it at ss, so it misses by far.
