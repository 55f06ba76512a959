# Model sweeps

These sweeps run the real-number model (model/*.sv in Icarus) with the block parameters of the tt corner, over ranges that are too long for CI. Apart from the swept quantity, every run is the one that the model testbench (bench/model_bench.py) makes: 32 time steps a period, 256 settling cycles, 2^14 decisions with the tone in FFT bin 37, OSR 32, and the input noise from seed 1. All figures below come from one run.

| Item | Value |
|---|---|
| Corner | tt |
| Block parameters | build/signoff/ctdsm/spec/model/tt/params_fast.json and params_slow.json, written by the model testbench |
| Command | `python3 tools/sweep.py --run build/signoff/ctdsm/spec/model/tt --jobs 2` |
| Commit | 37f2866 |
| Simulator runs | 94, 2 at a time, 7.9 min |

## SNDR against input level

The fast mode peaks at 58.35 dB at -2 dBFS and overloads from -0.5 dBFS (marked in the notes), where the SNDR has fallen 6 dB or more under the peak.
The slow mode peaks at 59.52 dB at -4.5 dBFS and overloads from -0.5 dBFS (marked in the notes), where the SNDR has fallen 6 dB or more under the peak.
No integrator reached its clip (VMAX, 1.3 V at this corner) at any level.
The notes also mark integrator peaks above the 0.6 V of the int1_swing and int2_swing rows, which hold the transistor-level loop at a DC input.
Below overload, levels 0.5 dB apart differ by up to 2.3 dB (fast) and 4.0 dB (slow). That is the scatter of a single record with one noise seed, and the trends of both sweeps should be read against it.
At the 12 levels that the testbench also ran, the SNDR matches its sndr.csv to within 0.01 dB.

| Level (dBFS) | Fast SNDR (dB) | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow x1, x2 peak (V) | Note |
|---|---|---|---|---|---|
| -20 | 44.47 | 0.242, 0.116 | 45.07 | 0.237, 0.114 |  |
| -19.5 | 44.60 | 0.243, 0.117 | 44.32 | 0.238, 0.116 |  |
| -19 | 45.41 | 0.244, 0.116 | 43.76 | 0.233, 0.113 |  |
| -18.5 | 47.64 | 0.246, 0.116 | 46.03 | 0.236, 0.112 |  |
| -18 | 46.84 | 0.237, 0.115 | 46.89 | 0.236, 0.113 |  |
| -17.5 | 47.58 | 0.246, 0.113 | 46.59 | 0.237, 0.113 |  |
| -17 | 47.55 | 0.242, 0.115 | 46.77 | 0.241, 0.115 |  |
| -16.5 | 48.16 | 0.246, 0.116 | 47.53 | 0.244, 0.116 |  |
| -16 | 47.78 | 0.248, 0.116 | 48.35 | 0.251, 0.114 |  |
| -15.5 | 48.56 | 0.255, 0.115 | 48.01 | 0.248, 0.115 |  |
| -15 | 50.00 | 0.251, 0.116 | 49.63 | 0.250, 0.117 |  |
| -14.5 | 49.24 | 0.254, 0.117 | 50.15 | 0.259, 0.118 |  |
| -14 | 50.57 | 0.262, 0.119 | 49.54 | 0.263, 0.118 |  |
| -13.5 | 50.88 | 0.273, 0.123 | 53.55 | 0.271, 0.121 |  |
| -13 | 51.85 | 0.271, 0.121 | 50.90 | 0.278, 0.121 |  |
| -12.5 | 50.27 | 0.278, 0.121 | 51.95 | 0.277, 0.122 |  |
| -12 | 50.31 | 0.281, 0.121 | 52.21 | 0.284, 0.124 |  |
| -11.5 | 52.21 | 0.290, 0.126 | 51.74 | 0.285, 0.125 |  |
| -11 | 53.17 | 0.293, 0.126 | 52.74 | 0.291, 0.126 |  |
| -10.5 | 54.38 | 0.303, 0.130 | 51.17 | 0.297, 0.126 |  |
| -10 | 53.94 | 0.305, 0.128 | 53.66 | 0.300, 0.128 |  |
| -9.5 | 53.02 | 0.311, 0.130 | 52.68 | 0.304, 0.128 |  |
| -9 | 53.17 | 0.317, 0.131 | 53.53 | 0.311, 0.130 |  |
| -8.5 | 54.37 | 0.322, 0.132 | 56.04 | 0.315, 0.132 |  |
| -8 | 53.13 | 0.330, 0.134 | 53.50 | 0.321, 0.133 |  |
| -7.5 | 54.65 | 0.337, 0.134 | 54.74 | 0.332, 0.134 |  |
| -7 | 55.61 | 0.341, 0.136 | 56.77 | 0.332, 0.134 |  |
| -6.5 | 54.55 | 0.349, 0.135 | 56.18 | 0.335, 0.136 |  |
| -6 | 56.53 | 0.355, 0.137 | 54.92 | 0.352, 0.135 |  |
| -5.5 | 57.52 | 0.366, 0.141 | 57.79 | 0.344, 0.135 |  |
| -5 | 57.76 | 0.369, 0.140 | 56.63 | 0.336, 0.135 |  |
| -4.5 | 56.46 | 0.358, 0.139 | 59.52 | 0.353, 0.127 |  |
| -4 | 57.05 | 0.352, 0.136 | 58.33 | 0.357, 0.133 |  |
| -3.5 | 58.05 | 0.374, 0.137 | 58.00 | 0.370, 0.133 |  |
| -3 | 57.01 | 0.372, 0.143 | 58.28 | 0.370, 0.134 |  |
| -2.5 | 58.12 | 0.377, 0.136 | 58.25 | 0.380, 0.134 |  |
| -2 | 58.35 | 0.390, 0.142 | 58.50 | 0.392, 0.136 |  |
| -1.5 | 57.40 | 0.397, 0.143 | 57.30 | 0.397, 0.135 |  |
| -1 | 55.08 | 0.405, 0.171 | 55.67 | 0.406, 0.161 |  |
| -0.5 | 47.67 | 0.420, 0.265 | 48.76 | 0.427, 0.279 | fast: overload; slow: overload |
| 0 | 34.10 | 0.483, 0.695 | 35.26 | 0.482, 0.656 | fast: overload, x2 above 0.6 V; slow: overload, x2 above 0.6 V |

## SNDR against loop delay

The fast mode runs at -2 dBFS, the level at which the testbench's sndr.csv peaks, with 40 time steps a period, so that every delay from 0.1 to 0.6 is a whole number of steps. CLK is high for the first 26 steps (0.65 of a period), so the DAC edge at 0.6 still comes 2 steps before the falling edge.

The compensation parameters (GAIN and LATE of each path and direction) stay those derived from the core testbench at a delay of 0.5. Both scale the window's charge 2 I_DAC t_d, so the charge errors they stand for grow in proportion to the delay (a fifth of the measured ones at 0.1, 1.2 times at 0.6). The core's own charge errors at other delays are not put into the model.

| Delay (period) | Steps of 40 | SNDR (dB) | x1, x2 peak (V) | Note |
|---|---|---|---|---|
| 0.1 | 4 | 58.24 | 0.315, 0.124 |  |
| 0.15 | 6 | 58.88 | 0.317, 0.119 |  |
| 0.2 | 8 | 58.21 | 0.326, 0.115 |  |
| 0.25 | 10 | 57.14 | 0.336, 0.120 |  |
| 0.3 | 12 | 57.15 | 0.345, 0.119 |  |
| 0.35 | 14 | 58.46 | 0.355, 0.116 |  |
| 0.4 | 16 | 57.65 | 0.369, 0.126 |  |
| 0.45 | 18 | 57.63 | 0.381, 0.128 |  |
| 0.5 | 20 | 58.30 | 0.385, 0.136 |  |
| 0.55 | 22 | 56.99 | 0.396, 0.151 |  |
| 0.6 | 24 | 56.78 | 0.425, 0.154 |  |

At 0.5 the 40-step model reads 58.30 dB, against 58.35 dB with 32 steps at the same level. Only the time step differs between the two, and with it the discretisation and the noise sequence.

## Long spectrum

One record of 2^16 decisions in the fast mode at -2 dBFS, with the tone in bin 149 (72.8 kHz, close to bin 37 of the 2^14 records), reads an SNDR of 57.90 dB over the 500 kHz band.

![Long spectrum](sweep_spectrum.png)

![SNDR against level and delay](sweeps.png)
