# Second-order CT delta-sigma modulator, sky130A

This IP is a second-order, 1-bit continuous-time delta-sigma modulator for the
baseband of a low-IF receiver, on the sky130A kit with 1.8 V devices. It runs at
32 MHz for a 500 kHz channel or at 8 MHz with a quarter of the bias for a
125 kHz channel, both at an oversampling ratio of 32, with a full scale of
+-1 V differential. The loop is a CIFB active-RC filter with an NRZ resistor
DAC. Its quantizer-to-DAC delay may be half a clock period, because ELD tracking
compensation puts back the feedback charge that the late DAC edge loses: in a
cycle whose decision changes, a floating capacitor C_C on each DAC path is
charged at twice the DAC current while the delay lasts and dumped into the
virtual grounds once the new decision arrives.

Every figure in this datasheet comes from one run of the project's CI
(`.ci/run`, which runs `signoff run signoff/qcore.toml` and
`signoff run signoff/ctdsm.toml`) on commit 65a33d0, in a clean clone, unless its
line names another run. That run's verdicts were SIGNOFF PASS for the core
(qcore) and SIGNOFF OPEN for the modulator: three rows are not met
(charge_error, noise_fast and noise_slow), and they are listed under
Known limitations. Only SIGNOFF PASS is signed off.

## Block diagram

```
          R_IN           C1                R_12          C2
 INP/INN --/\/\--+---||---+        +--------/\/\--+---||---+
                 |        |        |              |        |
                 +-[opamp1]--------+              +-[opamp2]-----+---> StrongARM --> SR latch --> Q
                 |   ^                            |   ^          |        ^
    R_G (T) <----|---|----------------------------|---|----------+       CLK
                 |   |                            |   |
  rdac: R_D1 ----+   |                 R_D2 ------+   |         Q --> delay line (yours) --> D
  ccnet: C_C1, R_C1 -+                 C_C2, R_C2 ----+         D --> rdac, control generator (clg)
                                                                clg --> ccsw: charge, dump, clear
```

The quantizer and compensation core (qcore: comparator, latch, control
generator and charge switches) is drawn. The op-amps, the DAC, C_C with its dump
resistors and the loop filter are schematics.

![qcore layout](qcore_layout.png)

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| INP, INN | input | VCM +- 0.5 V at full scale | analog input, 25 k per side in the fast mode, 100 k in the slow mode |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references, which set full scale |
| VCM | input | 0.9 V | common-mode reference |
| IB1, IB2 | input | 20 uA fast, 5 uA slow, into the pin | op-amp bias |
| IB3 | input | (VREFP - VCM)/R_B into the pin, R_B = 25 k fast, 100 k slow | compensation current reference. R_B is a res_high_po of w = 1 um on the same die, like the DAC's units, so that IB3 follows the DAC current. A fixed current fails the charge rows at the resistor corners. |
| CLK | input | 32 or 8 MHz, 65 % high | sampling clock. Run CLK while the supplies come up. With CLK stopped both integrators rail, and the loop then needs more than 32 cycles to recover. |
| RATE | input | 1 fast, 0 slow | selects the resistor banks |
| RST_N | input | low active | clears the control generator |
| Q | output | logic | decision, to the loop delay |
| D | input | logic | delayed decision, to the DAC and the control generator |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V | analog and digital supplies |

Q leaves the IP and D comes back. Whatever sits between them (a register, a
retimer, a delay line) sets the loop delay, which may be anything from 0.1 to 0.5
of a period. The benches use a chain of kit inverters loaded by capacitors.

## Operating conditions

| Quantity | Fast mode | Slow mode |
|---|---|---|
| Clock | 32 MHz, 65 % high | 8 MHz, 65 % high |
| Channel | 1 kHz to 500 kHz | 1 kHz to 125 kHz |
| Oversampling ratio | 32 | 32 |
| IB1, IB2 | 20 uA | 5 uA |
| IB3 | 20 uA (0.5 V over R_B = 25 k, see IB3 under Pins) | 5 uA (0.5 V over R_B = 100 k) |
| Loop delay, CLK rise to DAC edge | 0.1 to 0.5 of a period | 0.1 to 0.5 of a period |
| Supply | 1.62 to 1.98 V | 1.62 to 1.98 V |
| Temperature | -40 to 85 C | -40 to 85 C |

The corners behind every figure below are tt (1.8 V, 27 C), ss (1.62 V, -40 C,
high R and C) and ff (1.98 V, 85 C, low R and C). Noise is taken at 85 C at each
process corner.

## Performance

| Row | Limit | Worst figure | At | Source | Met |
|---|---|---|---|---|---|
| bit_mean, fast mode, 0.25 FS DC | 0.22 to 0.28 FS | 0.2422 | tt | transistors | yes |
| int1_swing, first integrator peak | at most 0.6 V | 0.412 V | ff | transistors | yes |
| int2_swing, second integrator peak | at most 0.6 V | 0.213 V | ff | transistors | yes |
| slow_mean, slow mode, 0.25 FS DC | 0.22 to 0.28 FS | 0.2422 | tt only | transistors | yes |
| power_fast | at most 6 mW | 4.72 mW | tt only | transistors | yes |
| power_slow | at most 1.6 mW | 1.20 mW | tt only | transistors | yes |
| charge_error, delays 0.1, 0.3, 0.5, both modes | at most 5 % | 6.95 % | ff, delay 0.5, slow | extracted core | **no**, 1 of 18 points |
| charge_error_mismatch, fast mode, 8 samples, delays 0.1 and 0.5 | at most 5 % | 4.51 % | tt, delay 0.1 | extracted core | yes |
| charge_error_eld60, delay 0.6 (stretch) | at most 5 % | 87.2 % | ss | extracted core | no (stretch) |
| charge1_error, path 1 alone | -1.5 to 6.5 % | 0.02 % | ss | extracted core | yes |
| sndr_fast, peak over level | at least 56 dB | 56.71 dB | ss | model | yes |
| sndr_slow, peak over level | at least 56 dB | 57.44 dB | ss | model | yes |
| sndr_fast_stretch | at least 59 dB | 56.71 dB | ss | model | no (stretch; 57.95 at tt) |
| sndr_slow_stretch | at least 59 dB | 57.44 dB | ss | model | no (stretch; 58.77 at tt) |
| model_gap, bitstream means of model and transistors | at most 0.02 FS | 0.0093 FS | tt | model and transistors | yes |
| noise_fast, input-referred, 1 kHz to 500 kHz | at most 50 uV | 87.8 uV | ss, 85 C | schematic (estimate) | **no** |
| noise_slow, input-referred, 1 kHz to 125 kHz | at most 50 uV | 109.6 uV | ss, 85 C | schematic (estimate) | **no** |
| pm_int1, fast mode | at least 55 deg | 63.8 deg | ff | schematic | yes |
| ugf_int1, fast mode | at least 60 MHz | 145.8 MHz | ff | schematic | yes |
| pm_int1_slow | at least 55 deg | 57.7 deg | ff | schematic | yes |
| pm_int2, worse mode | at least 55 deg | 60.4 deg | ff | schematic | yes |
| pm_cmfb, worst loop, break at cmc | at least 45 deg | 57.3 deg | ff | schematic | yes |
| logic_bench, failed checks | 0 | 0 | no corner | Icarus | yes |
| logic_reset, unknown outputs | 0 | 0 | no corner | Icarus | yes |

Figures at each corner:

| Row | tt | ss | ff |
|---|---|---|---|
| bit_mean (FS) | 0.2422 | 0.2500 | 0.2423 |
| int1_swing, int2_swing (V) | 0.319, 0.147 | 0.249, 0.105 | 0.412, 0.213 |
| charge_error, worst point (%) | 4.42 (slow, 0.5) | 4.53 (fast, 0.1) | 6.95 (slow, 0.5) |
| charge_error_eld60 (%) | 2.98 | 87.2 | 2.48 |
| charge1_error (%) | 1.11 | 0.02 | 0.80 |
| sndr_fast, sndr_slow (dB) | 57.95, 58.77 | 56.71, 57.44 | 57.51, 58.33 |
| model_gap (FS) | 0.0093 | 0.0020 | 0.0082 |
| noise_fast, noise_slow at 85 C (uV) | 78.8, 101.0 | 87.8, 109.6 | 70.0, 92.0 |
| pm_int1, ugf_int1 | 69.5 deg, 159.0 MHz | 76.2 deg, 184.7 MHz | 63.8 deg, 145.8 MHz |
| pm_int1_slow, pm_int2, pm_cmfb (deg) | 60.5, 63.7, 64.3 | 65.2, 68.9, 69.0 | 57.7, 60.4, 57.3 |

Both SNDR rows peak at -2 dBFS input at tt, at -3 dBFS at ss, and at -1 dBFS
(fast mode) and -2 dBFS (slow mode) at ff. The model runs six levels from -6 to
-1 dBFS, 1 dB apart, each one record of 2^14 decisions with a fixed noise seed.
Beside the transistor loop at 0.25 FS the model changes its decision in 0.596,
0.678 and 0.534 of its cycles (tt, ss, ff) where the transistor loop changes in
0.549, 0.635 and 0.522.

Planted faults, each a patch applied to a copy by signoff, all caught in the same
run: path 1's charge current at IB3 instead of 2 IB3 (charge1_error -49.2 to
-50.2 %), one path 1 charge unit's via left out of the layout (-3.8 to -5.2 %),
path 2's charge source at one unit (sndr_slow 51.6 to 53.3 dB) and the control
generator's TR latch open in the wrong clock phase (logic_bench 3374 failed
checks).

Sources: "transistors" is the whole modulator in ngspice with the drawn core
extracted; "extracted core" is the core bench on the extracted qcore with the
schematic loop filter; "schematic" is a schematic simulation; "model" is the
real-number model with the block parameters simulated at that corner; "Icarus"
is the control generator's gate netlist against its equations.

## Curves

Made by `make plots` (doc/plots.py) from the run folders of the whole run named
above, with no other simulation.

SNDR against input level in each mode at each corner (model bench, six
levels 1 dB apart, one record of 2^14 cycles each):

![SNDR against input level](model_sndr.png)

Output spectrum at the peak level, tt, fast mode (model bench, the same record):

![Output spectrum](model_spectrum.png)

Charge error against loop delay in both modes (core bench on the extracted core,
worst path of each point):

![Charge error against delay](charge_error.png)

Input-referred noise, each part, at 85 C (noise bench on the schematic loop
filter):

![Noise parts](noise_parts.png)

doc/sweeps.md holds the model's longer sweeps at tt, outside CI: SNDR against
level in steps of 0.5 dB from -20 to 0 dBFS, and SNDR against loop delay from 0.1
to 0.6 of a period.

## Known limitations

- **Noise.** noise_fast and noise_slow miss 50 uV at every corner: 70.0 to
  87.8 uV in the fast mode and 92.0 to 109.6 uV in the slow mode (estimates at
  85 C).
  The terms are the loop filter's impedance (about 42 uV fast at tt with
  noiseless charge sources), the white noise of the compensation's charge sources,
  folded by the spectrum of the change sequence, and kT/C_C of each change cycle.
  A rescale of the loop filter to a third of its impedance with degenerated
  charge sources is the next piece of work. The SNDR rows are set by the
  quantization noise of a second-order 1-bit loop at OSR 32, not by this noise
  (a -3 dBFS tone is 75 dB above 87.8 uV rms); the model includes the estimate as
  seeded input-referred samples.
- **Charge error.** The compensation's charge error misses 5 % at one of
  eighteen points: ff, slow mode, delay 0.5 (6.95 %), where path 2 puts back
  too much, more with the delay (4.85 % at delay 0.3). The fast mode at ss reads
  4.53, 2.33 and 3.72 % at delays 0.1, 0.3 and 0.5. With mismatch, the slow mode
  also fails at tt, delay 0.5, in 2 of 8 fixed-seed samples (worst 5.90 %,
  `signoff sim signoff/ctdsm.toml core --corner tt --samples 8 --at eld=0.5
  --at rate=0` on bdff12c, outside CI).
- **Loop delay above half a period.** At 0.6 of a period (a stretch row) the
  compensation holds at tt and ff but breaks down at ss, where the delay chains
  push the window past the falling clock edge. Keep the delay at 0.5 of a period
  or less.
- **Late charge at ss.** At ss the dump of a change cycle is still on after the
  next rising edge, and a few percent of its charge arrives in the next cycle
  (1.5 to 2.3 % on path 1 and 3.2 to 3.9 % on path 2 in the fast mode). The charge is delivered, not lost; the model carries it as a
  late part of each change.
- **Model estimates.** Two model parameters are estimates, not simulations: the
  dump's time constant (2.9 ns) and the comparator's offset (10 mV, a bound on its
  mismatch). The integrators' clip is taken as VDD - 0.5 V.
- **SNDR on transistors.** With a -3 dBFS sine at tt (doc/sndr_record.md, runs of
  commit 9008141, before the twin window chains and C_D, and not run since) the
  whole modulator reads
  56.57 dB in the fast mode and 53.21 dB in the slow mode, pooled over its tones,
  so the slow mode fails 56 dB at that level. One record of 2048 decisions
  scatters by about 1 to 2 dB. The model on the same records reads
  55.97 +- 0.99 dB and 55.18 +- 1.53 dB over noise seeds 1 to 8.
- **SNDR margin.** Each SNDR figure is the peak over six levels of one record of
  2^14 decisions with noise seed 1. With seeds 1 to 8 on the same block
  parameters (doc/seeds.md, `make seeds` on the model folders of the CI run of
  bdff12c, whose figures are those above) one seed of the fast mode at ff falls under 56 dB (55.55 dB, seed 7).
  Everywhere else the peak stays above 56 dB, and its lowest readings are
  56.35 dB (ss, slow mode, seed 6) and 56.71 dB (ss, fast mode, seed 1), so the
  56 dB rows hold at ss and ff with under 1 dB to spare. The stretch rows
  (59 dB) are met by 1 of 8 seeds at tt in the fast mode, 4 of 8 at tt and 3 of
  8 at ff in the slow mode, and by none at ss or at ff in the fast mode. A single
  level of one record can differ by up to 3.6 dB from its neighbour 0.5 dB away
  (doc/sweeps.md, tt).
- **Slow-mode DAC edge.** In the slow mode the DAC current edge comes about 1.3 ns
  before its gate driver crosses mid-supply, through the drain junction of the
  bank's rate switch. The slow-mode core figures include it.
- **What is drawn.** Only the quantizer and compensation core is drawn and
  extracted. The op-amps, the DAC, C_C with its dump resistors and the loop filter
  are schematics with estimated wire loads, and the loop delay element is the
  user's.
