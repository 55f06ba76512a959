# charge_error_mismatch, attempt 1

Opamp2 was rebuilt for a faster loop and a smaller offset, and path 2's charge
units went back to the size of the reference units.

The VG2 error of the old op-amp had two parts, both set by its loop frequency of
about 45 MHz (stab at tt, fast mode, pair gm 0.56 mS at 30 uA). The per-cycle mean
of VG2 followed the first integrator's output by about 19 mV/V and the decision by
about +-5 mV, because every current into C2 needs an input error of I C_C/(C2 gm1).
At the end of a dump C_C2 sits at that VG2 error, so path 2 loses C_C2 times it
(0.26 % per mV of differential error, against 0.1 % per mV on the DAC). The op-amp's
offset acts the same way: its sigma was 2.03 mV (40 copies of opamp2 in unity gain
at tt, mismatch on), and sample 4 of the core run sat 3.4 mV off.

| Device | Before | After |
|---|---|---|
| input pair XM1, XM2 | 36/1 lvt | 144/1 lvt |
| loads XM3, XM4 | 17.5/0.75 lvt | 8.75/1.5 lvt |
| C_C | 28.13 um square MIM (1.58 pF) | 21.8 um square (0.95 pF) |
| R_Z | res_high_po 5/6.41 (0.5 k) | 5/15 (1.06 k) |
| CMFB tail | 4/0.5 (IB) | 8/0.5 (2 IB) |
| CMFB pair | 4/0.5 lvt | 2/1 lvt |
| CMFB diodes | 5/0.75 lvt | 5.65/1.5 lvt |
| path 2 units | 8.12/2 and 2.03/8 | 8/2 and 2/8 |

The offset sigma fell to 0.91 mV and the loop reaches 95 MHz at tt in the fast
mode (stab). The CMFB diodes carry twice the current at the loads' length, so cmc
keeps a low impedance with the longer loads, and the long CMFB pair holds the CM
loop gain down with the smaller C_C. Without them pm_cmfb fell to 32 degrees at
ff with the new pair and loads, and to 43 degrees with the smaller C_C alone.

Stab (signoff sim signoff/ctdsm.toml stab --corner tt,ss,ff):

| Corner | pm2_min | ugf2, fast open | pmcm2 fast/slow |
|---|---|---|---|
| tt | 63.5 | 95 MHz | 93.1/70.5 |
| ss | 68.6 | 118 MHz | 105.0/73.7 |
| ff | 60.2 | 85 MHz | 84.1/67.9 |

Core at tt (signoff sim signoff/ctdsm.toml core --corner tt --samples 0 --at eld=0.5 --at rate=1 -j 1, and rate=0):

| Point | charge2_err_pct | rise single | rise repeat | fall single | fall repeat |
|---|---|---|---|---|---|
| eld 0.5, fast, before | 1.55 | 101.24 | 101.09 | -100.27 | -98.45 |
| eld 0.5, fast | 1.16 | 100.14 | 100.17 | -99.79 | -98.84 |
| eld 0.5, slow | 2.18 | 99.55 | 99.78 | -98.83 | -97.82 |

With the faster op-amp and the old units 1.5 % wider, path 2 read 101.69, 101.73,
-101.41 and -100.49 at the first point, so the wider units had been making up for
the VG2 loss.

Mismatch (signoff sim signoff/ctdsm.toml core --corner tt --samples 8 --at eld=0.5 --at rate=1 -j 3, and eld=0.1):

| Delay | Before, worst of 8 | After, worst of 8 | After, range |
|---|---|---|---|
| 0.5 | 3.51 (sample 1) | 2.31 (sample 2) | 0.81 to 2.31 |
| 0.1 | 3.75 (sample 4) | 2.15 (sample 1) | 0.87 to 2.15 |

Path 1 reads up to 2.17 % in sample 6 at delay 0.5, so the row cannot fall much
below that. The op-amp's output common mode sat 25 mV above VCM at tt and 31 mV
at ss, because the long CMFB pair left its tail at the edge of saturation
(doc/failures.md), so this version was not kept.
