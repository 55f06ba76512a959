# Model sweeps

These sweeps run the real-number model (model/*.sv in Icarus) with the block parameters of the tt corner, over ranges that are too long for CI. Apart from the swept quantity, every run is the one that the model testbench (bench/model_bench.py) makes: 32 time steps a period, 256 settling cycles, 2^14 decisions with the tone in FFT bin 37, OSR 32, and the input noise from seed 1. All figures below come from one run.

| Item | Value |
|---|---|
| Corner | tt |
| Block parameters | build/signoff/ctdsm.sim.model/spec/model/tt/params_fast.json and params_slow.json, written by the model testbench |
| Command | `make sweep`, which ran `python3 tools/sweep.py --run build/signoff/ctdsm.sim.model/spec/model/tt` |
| Commit | 8544022 |
| Simulator runs | 94, 2 at a time, 6.0 min |

## SNDR against input level

The fast mode peaks at 59.14 dB at -3 dBFS and overloads from -0.5 dBFS (marked in the notes), where the SNDR has fallen 6 dB or more under the peak.
The slow mode peaks at 59.86 dB at -2.5 dBFS and overloads from -0.5 dBFS (marked in the notes), where the SNDR has fallen 6 dB or more under the peak.
No integrator reached its clip (VMAX, 1.3 V at this corner) at any level.
The notes also mark integrator peaks above the 0.6 V of the int1_swing and int2_swing rows, which hold the transistor-level loop at a DC input.
Below overload, levels 0.5 dB apart differ by up to 3.8 dB (fast) and 2.6 dB (slow). That is the scatter of a single record with one noise seed, and the trends of both sweeps should be read against it.
At the 12 levels that the testbench also ran, the SNDR matches its sndr.csv to within 0.01 dB.

| Level (dBFS) | Fast SNDR (dB) | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow x1, x2 peak (V) | Note |
|---|---|---|---|---|---|
| -20 | 44.01 | 0.238, 0.115 | 43.98 | 0.230, 0.114 |  |
| -19.5 | 44.67 | 0.235, 0.114 | 45.54 | 0.228, 0.110 |  |
| -19 | 45.63 | 0.238, 0.114 | 45.58 | 0.234, 0.115 |  |
| -18.5 | 45.44 | 0.233, 0.113 | 46.31 | 0.235, 0.113 |  |
| -18 | 45.93 | 0.240, 0.114 | 46.56 | 0.234, 0.113 |  |
| -17.5 | 47.99 | 0.238, 0.115 | 48.14 | 0.237, 0.113 |  |
| -17 | 47.34 | 0.237, 0.113 | 46.87 | 0.239, 0.113 |  |
| -16.5 | 47.95 | 0.243, 0.115 | 48.44 | 0.241, 0.113 |  |
| -16 | 49.85 | 0.245, 0.114 | 47.54 | 0.247, 0.115 |  |
| -15.5 | 49.29 | 0.247, 0.115 | 47.74 | 0.245, 0.115 |  |
| -15 | 49.19 | 0.243, 0.115 | 49.48 | 0.248, 0.115 |  |
| -14.5 | 50.25 | 0.250, 0.116 | 49.99 | 0.253, 0.117 |  |
| -14 | 52.78 | 0.258, 0.117 | 50.68 | 0.262, 0.118 |  |
| -13.5 | 50.59 | 0.271, 0.121 | 50.16 | 0.268, 0.121 |  |
| -13 | 51.33 | 0.272, 0.122 | 51.30 | 0.271, 0.119 |  |
| -12.5 | 51.61 | 0.276, 0.121 | 51.26 | 0.279, 0.122 |  |
| -12 | 52.13 | 0.278, 0.123 | 52.24 | 0.281, 0.124 |  |
| -11.5 | 53.87 | 0.285, 0.124 | 51.17 | 0.283, 0.124 |  |
| -11 | 53.54 | 0.292, 0.126 | 53.58 | 0.290, 0.124 |  |
| -10.5 | 52.28 | 0.297, 0.128 | 52.32 | 0.294, 0.126 |  |
| -10 | 54.17 | 0.302, 0.127 | 52.58 | 0.300, 0.128 |  |
| -9.5 | 53.51 | 0.309, 0.129 | 53.43 | 0.303, 0.127 |  |
| -9 | 53.23 | 0.311, 0.131 | 55.05 | 0.309, 0.128 |  |
| -8.5 | 54.48 | 0.319, 0.130 | 55.14 | 0.313, 0.131 |  |
| -8 | 53.79 | 0.321, 0.132 | 54.89 | 0.317, 0.131 |  |
| -7.5 | 55.18 | 0.329, 0.134 | 55.43 | 0.323, 0.133 |  |
| -7 | 56.40 | 0.336, 0.135 | 56.65 | 0.329, 0.134 |  |
| -6.5 | 56.37 | 0.342, 0.137 | 57.56 | 0.340, 0.134 |  |
| -6 | 55.25 | 0.345, 0.136 | 55.57 | 0.341, 0.136 |  |
| -5.5 | 55.81 | 0.348, 0.134 | 58.20 | 0.337, 0.134 |  |
| -5 | 56.10 | 0.337, 0.134 | 57.13 | 0.336, 0.132 |  |
| -4.5 | 57.59 | 0.351, 0.135 | 58.19 | 0.337, 0.131 |  |
| -4 | 57.40 | 0.350, 0.130 | 56.71 | 0.353, 0.132 |  |
| -3.5 | 57.85 | 0.351, 0.133 | 58.05 | 0.360, 0.137 |  |
| -3 | 59.14 | 0.363, 0.134 | 58.37 | 0.365, 0.133 |  |
| -2.5 | 57.09 | 0.374, 0.134 | 59.86 | 0.372, 0.133 |  |
| -2 | 58.42 | 0.380, 0.134 | 58.34 | 0.391, 0.134 |  |
| -1.5 | 58.78 | 0.396, 0.137 | 58.05 | 0.391, 0.136 |  |
| -1 | 54.95 | 0.405, 0.181 | 56.48 | 0.400, 0.156 |  |
| -0.5 | 47.05 | 0.424, 0.284 | 47.67 | 0.421, 0.277 | fast: overload; slow: overload |
| 0 | 33.67 | 0.476, 0.734 | 34.36 | 0.479, 0.687 | fast: overload, x2 above 0.6 V; slow: overload, x2 above 0.6 V |

## SNDR against loop delay

The fast mode runs at -3 dBFS, the level at which the testbench's sndr.csv peaks, with 40 time steps a period, so that every delay from 0.1 to 0.6 is a whole number of steps. CLK is high for the first 26 steps (0.65 of a period), so the DAC edge at 0.6 still comes 2 steps before the falling edge.

The compensation parameters (GAIN and LATE of each path and direction) stay those derived from the core testbench at a delay of 0.5. Both scale the window's charge 2 I_DAC t_d, so the charge errors they stand for grow in proportion to the delay (a fifth of the measured ones at 0.1, 1.2 times at 0.6). The core's own charge errors at other delays are not put into the model.

| Delay (period) | Steps of 40 | SNDR (dB) | x1, x2 peak (V) | Note |
|---|---|---|---|---|
| 0.1 | 4 | 58.73 | 0.296, 0.105 |  |
| 0.15 | 6 | 59.43 | 0.303, 0.104 |  |
| 0.2 | 8 | 59.81 | 0.320, 0.104 |  |
| 0.25 | 10 | 59.39 | 0.320, 0.109 |  |
| 0.3 | 12 | 59.13 | 0.329, 0.112 |  |
| 0.35 | 14 | 59.16 | 0.339, 0.116 |  |
| 0.4 | 16 | 58.93 | 0.347, 0.126 |  |
| 0.45 | 18 | 58.64 | 0.354, 0.126 |  |
| 0.5 | 20 | 59.32 | 0.363, 0.134 |  |
| 0.55 | 22 | 58.37 | 0.372, 0.140 |  |
| 0.6 | 24 | 58.53 | 0.381, 0.148 |  |

At 0.5 the 40-step model reads 59.32 dB, against 59.14 dB with 32 steps at the same level. Only the time step differs between the two, and with it the discretisation and the noise sequence.

## Long spectrum

One record of 2^16 decisions in the fast mode at -3 dBFS, with the tone in bin 149 (72.8 kHz, close to bin 37 of the 2^14 records), reads an SNDR of 58.65 dB over the 500 kHz band.

![Long spectrum](sweep_spectrum.png)

![SNDR against level and delay](sweeps.png)
