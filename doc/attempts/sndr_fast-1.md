# sndr_fast, attempt 1: op-amp 1 at twice its gain-bandwidth

Term: the charge that C_C keeps at the end of each dump, which equals C_C times
the first virtual ground's differential voltage and follows the input current
(doc/failures.md, "Charge left on C_C at the first virtual ground"). On the
transistor record at tt, fast mode, what is left of path 1's charge after a
gain and a charge per change direction read -63.1, -63.7 and -74.9 dBFS in band
at tones 7, 10 and 14, nearly all of it at the third harmonic. The share is
C_C / (C1 2 pi GBW t_d), so it falls with the op-amp's crossing.

Change: op-amp 1's output stage at 38 x IB a side (twice as wide), half the
Miller capacitance (21.11 um square), the CMFB degeneration twice as long so
that its loop keeps its crossing, wire loads of the output nodes doubled. The
open-loop crossing went from 112 to 207 MHz and the slew rate from 84 to
160 V/us at tt (model bench's block run). The stability rows read, at tt, ss
and ff: pm_int1 69.5, 76.2, 63.8 deg; ugf_int1 159, 185, 146 MHz; pm_int1_slow
60.5, 65.2, 57.7 deg; pm_int2 63.7, 68.9, 60.4 deg; pm_cmfb 63.5, 67.7, 56.7 deg.

Transistor record at tt, fast mode, -3 dBFS, 2048 decisions (`make sndr`'s
fast bench on commit 9008141):

| Tone bin | Before | After | Path 1 term after, dBFS | Model after, seeds 1 to 8 |
|---|---|---|---|---|
| 7 | 54.78 dB | 56.72 dB | -68.8 | 57.06 +- 1.54 dB |
| 10 | 55.13 dB | 54.41 dB | -66.6 | 53.90 +- 1.05 dB |
| 14 | 56.33 dB | 60.68 dB | -76.9 | 58.70 +- 2.35 dB |
| pooled | 55.37 dB | 56.57 dB | | 55.97 +- 0.99 dB |

The pooled record now meets 56 dB and the model, which carries the term, agrees
with it within its seed spread. At tone 10 the third harmonic stands at
-58.2 dBFS, where the ideal one-bit loop has it at -58.7 dBFS.

The model bench (six levels, tone 37 of 2^14, noise seed 1) reads sndr_fast
58.35, 55.92 and 58.32 dB at tt, ss and ff. At ss it misses by 0.08 dB. There
path 1's gains read 0.5 and 2 % high, its late parts are near 3 %, and
with the shortfall at rest gone, charge_error at ss in the fast mode reads 6.33 %
at delay 0.1 and 5.67 % at delay 0.3 (the window term of path 1 at ss).

Commands: `signoff sim signoff/ctdsm.toml stab --corner tt` (and ss, ff);
`signoff sim signoff/ctdsm.toml model --corner tt` (and ss, ff);
`signoff sim signoff/ctdsm.toml core --corner ss --samples 0 -j 1` (and ff, tt);
`make sndr`.
