# Model sweeps

These sweeps run the real-number model (model/*.sv in Icarus) with the block parameters of the tt corner, over ranges that are too long for CI. Apart from the swept quantity, every run is the one that the model testbench (bench/model_bench.py) makes: 32 time steps a period, 256 settling cycles, 2^14 decisions with the tone in FFT bin 37, OSR 32, and the input noise from seed 1. All figures below come from one run.

| Item | Value |
|---|---|
| Corner | tt |
| Block parameters | build/signoff/ctdsm/spec/model/tt/params_fast.json and params_slow.json, written by the model testbench |
| Command | `python3 tools/sweep.py --run build/signoff/ctdsm/spec/model/tt --jobs 2` |
| Commit | bdff12c |
| Simulator runs | 94, 2 at a time, 7.3 min |

## SNDR against input level

The fast mode peaks at 57.95 dB at -2 dBFS and overloads from -0.5 dBFS (marked in the notes), where the SNDR has fallen 6 dB or more under the peak.
The slow mode peaks at 59.96 dB at -1.5 dBFS and overloads from -0.5 dBFS (marked in the notes), where the SNDR has fallen 6 dB or more under the peak.
No integrator reached its clip (VMAX, 1.3 V at this corner) at any level.
The notes also mark integrator peaks above the 0.6 V of the int1_swing and int2_swing rows, which hold the transistor-level loop at a DC input.
Below overload, levels 0.5 dB apart differ by up to 3.1 dB (fast) and 3.6 dB (slow). That is the scatter of a single record with one noise seed, and the trends of both sweeps should be read against it.
At the 12 levels that the testbench also ran, the SNDR matches its sndr.csv to within 0.01 dB.

| Level (dBFS) | Fast SNDR (dB) | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow x1, x2 peak (V) | Note |
|---|---|---|---|---|---|
| -20 | 44.01 | 0.239, 0.116 | 44.69 | 0.234, 0.112 |  |
| -19.5 | 44.06 | 0.246, 0.116 | 46.27 | 0.230, 0.112 |  |
| -19 | 47.13 | 0.247, 0.118 | 45.67 | 0.233, 0.111 |  |
| -18.5 | 45.62 | 0.245, 0.115 | 46.76 | 0.236, 0.114 |  |
| -18 | 45.43 | 0.244, 0.115 | 47.15 | 0.235, 0.113 |  |
| -17.5 | 46.72 | 0.237, 0.112 | 47.09 | 0.237, 0.114 |  |
| -17 | 46.50 | 0.240, 0.115 | 47.96 | 0.242, 0.114 |  |
| -16.5 | 49.28 | 0.246, 0.116 | 48.60 | 0.242, 0.114 |  |
| -16 | 49.26 | 0.249, 0.116 | 48.64 | 0.248, 0.116 |  |
| -15.5 | 49.10 | 0.254, 0.118 | 48.57 | 0.248, 0.114 |  |
| -15 | 49.16 | 0.253, 0.116 | 49.93 | 0.252, 0.117 |  |
| -14.5 | 49.24 | 0.255, 0.117 | 49.76 | 0.258, 0.116 |  |
| -14 | 50.17 | 0.259, 0.119 | 50.46 | 0.265, 0.119 |  |
| -13.5 | 49.63 | 0.271, 0.120 | 51.00 | 0.276, 0.120 |  |
| -13 | 52.57 | 0.276, 0.121 | 52.44 | 0.277, 0.121 |  |
| -12.5 | 50.49 | 0.278, 0.122 | 50.97 | 0.282, 0.124 |  |
| -12 | 51.49 | 0.285, 0.123 | 51.82 | 0.283, 0.123 |  |
| -11.5 | 52.68 | 0.286, 0.124 | 52.99 | 0.288, 0.125 |  |
| -11 | 52.94 | 0.297, 0.124 | 52.34 | 0.297, 0.123 |  |
| -10.5 | 53.92 | 0.300, 0.127 | 53.52 | 0.297, 0.127 |  |
| -10 | 53.47 | 0.308, 0.129 | 53.51 | 0.302, 0.128 |  |
| -9.5 | 53.20 | 0.313, 0.131 | 52.46 | 0.305, 0.128 |  |
| -9 | 54.14 | 0.316, 0.131 | 54.42 | 0.313, 0.131 |  |
| -8.5 | 54.59 | 0.323, 0.133 | 54.21 | 0.318, 0.129 |  |
| -8 | 51.79 | 0.331, 0.135 | 53.88 | 0.323, 0.133 |  |
| -7.5 | 54.28 | 0.333, 0.135 | 54.81 | 0.328, 0.132 |  |
| -7 | 52.86 | 0.341, 0.133 | 55.08 | 0.335, 0.134 |  |
| -6.5 | 55.83 | 0.346, 0.137 | 56.48 | 0.340, 0.136 |  |
| -6 | 55.20 | 0.351, 0.135 | 56.24 | 0.351, 0.139 |  |
| -5.5 | 55.58 | 0.364, 0.137 | 56.15 | 0.342, 0.131 |  |
| -5 | 55.54 | 0.352, 0.136 | 58.67 | 0.345, 0.133 |  |
| -4.5 | 56.43 | 0.350, 0.138 | 57.02 | 0.348, 0.132 |  |
| -4 | 57.01 | 0.350, 0.135 | 57.24 | 0.352, 0.137 |  |
| -3.5 | 57.18 | 0.363, 0.139 | 58.34 | 0.366, 0.134 |  |
| -3 | 57.13 | 0.371, 0.139 | 58.38 | 0.372, 0.136 |  |
| -2.5 | 57.57 | 0.377, 0.138 | 58.60 | 0.379, 0.133 |  |
| -2 | 57.95 | 0.387, 0.138 | 58.77 | 0.394, 0.134 |  |
| -1.5 | 57.13 | 0.392, 0.136 | 59.96 | 0.392, 0.137 |  |
| -1 | 55.46 | 0.403, 0.173 | 56.37 | 0.406, 0.163 |  |
| -0.5 | 48.10 | 0.418, 0.245 | 48.60 | 0.423, 0.274 | fast: overload; slow: overload |
| 0 | 33.92 | 0.479, 0.691 | 34.89 | 0.482, 0.684 | fast: overload, x2 above 0.6 V; slow: overload, x2 above 0.6 V |

## SNDR against loop delay

The fast mode runs at -2 dBFS, the level at which the testbench's sndr.csv peaks, with 40 time steps a period, so that every delay from 0.1 to 0.6 is a whole number of steps. CLK is high for the first 26 steps (0.65 of a period), so the DAC edge at 0.6 still comes 2 steps before the falling edge.

The compensation parameters (GAIN and LATE of each path and direction) stay those derived from the core testbench at a delay of 0.5. Both scale the window's charge 2 I_DAC t_d, so the charge errors they stand for grow in proportion to the delay (a fifth of the measured ones at 0.1, 1.2 times at 0.6). The core's own charge errors at other delays are not put into the model.

| Delay (period) | Steps of 40 | SNDR (dB) | x1, x2 peak (V) | Note |
|---|---|---|---|---|
| 0.1 | 4 | 58.38 | 0.314, 0.119 |  |
| 0.15 | 6 | 58.04 | 0.318, 0.113 |  |
| 0.2 | 8 | 57.36 | 0.332, 0.109 |  |
| 0.25 | 10 | 58.72 | 0.342, 0.126 |  |
| 0.3 | 12 | 58.62 | 0.350, 0.112 |  |
| 0.35 | 14 | 58.99 | 0.352, 0.117 |  |
| 0.4 | 16 | 57.89 | 0.366, 0.127 |  |
| 0.45 | 18 | 57.23 | 0.382, 0.129 |  |
| 0.5 | 20 | 57.25 | 0.385, 0.138 |  |
| 0.55 | 22 | 57.58 | 0.400, 0.142 |  |
| 0.6 | 24 | 57.36 | 0.406, 0.151 |  |

At 0.5 the 40-step model reads 57.25 dB, against 57.95 dB with 32 steps at the same level. Only the time step differs between the two, and with it the discretisation and the noise sequence.

## Long spectrum

One record of 2^16 decisions in the fast mode at -2 dBFS, with the tone in bin 149 (72.8 kHz, close to bin 37 of the 2^14 records), reads an SNDR of 57.47 dB over the 500 kHz band.

![Long spectrum](sweep_spectrum.png)

![SNDR against level and delay](sweeps.png)
