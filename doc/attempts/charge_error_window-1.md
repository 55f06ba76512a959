# charge_error, path 1 window, attempt 1

The control generator now runs the window, both latches and the no-change clear on
CLK and on the replica output, each delayed by three dlygate4sd3_1 cells (about
1.3 ns at tt). The first 1.3 ns of every cycle clears C_C (CLK high, delayed CLK
still low, T low), which removes the residue that the last dump left on it, so a
change cycle that follows a change starts from zero like any other. The dump still
ends at CLK. In ccsw the path 1 park switches became one PMOS and one NMOS driven by
a NAND and a NOR of the window lines, the PMOS steering switches went from 12 µm to
6 µm, the path 1 and path 2 clear switches were doubled, and the kit inverters of
the local drivers became single hand-drawn devices of the same widths.

Command: `signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=0,1 -j 2`

| Point | charge1_err_pct | rise single | rise repeat | fall single | fall repeat | charge2_err_pct |
|---|---|---|---|---|---|---|
| tt, eld 0.5, fast, before | 4.67 | 97.09 | 95.81 | -96.97 | -95.39 | 6.72 |
| tt, eld 0.5, fast | 3.06 | 97.19 | 97.04 | -97.93 | -97.76 | 4.60 |
| tt, eld 0.5, slow, before | 2.29 | 98.80 | 98.00 | -99.36 | -97.99 | 4.58 |
| tt, eld 0.5, slow | 1.01 | 99.16 | 99.25 | -99.57 | -99.44 | 3.14 |

Single and repeat cycles now agree within 0.2 %. The fast mode is still about 2.5 %
short, which is the residue now lost in every change cycle plus the switching of the
window.
