"""Ideal behavioural loop with the circuit's integrator gains, for choosing coefficients.

No circuit effect is modelled but the loop delay, the tracking compensation and
an exponential dump. The states are the differential integrator outputs in volts:

    dx1/dt = (u - v - c) / (R_IN C1) - x2 / (R_G C1)
    dx2/dt = x1 / (R_12 C2) - (v + (1 + eps) c) / (R_D2 C2)

v is the DAC (old decision for t_d after each edge, then the new one), and c the
compensation, which returns the lost area (v_new - v_old) t_d as a pulse of time
constant tau starting at t_d. Every RC product is scaled by rho for the corners.

The dump empties its charge by exp(-step / tau) each step, and the loop starts
from a decision of -1 with the compensation empty, as the real-number model
does after reset, so that the model with every circuit effect off gives the
same bitstream.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ctdsm_meas.sndr import sndr_db  # noqa: E402

PERIOD = 1 / 32e6
DESIGN = {"r_in": 25e3, "c1": 12e-12, "r_12": 26.04e3, "c2": 6e-12, "r_d2": 125e3, "r_g": 289.5e3}


def simulate(drive, rho, eps=0.0, delay=0.5, tau=0.08, steps=32, values=DESIGN, compensate=True):
    gain_in = PERIOD / (values["r_in"] * values["c1"] * rho)
    gain_res = PERIOD / (values["r_g"] * values["c1"] * rho)
    gain_12 = PERIOD / (values["r_12"] * values["c2"] * rho)
    gain_d2 = PERIOD / (values["r_d2"] * values["c2"] * rho)
    step = 1.0 / steps
    phases = (np.arange(steps) + 0.5) * step
    keep = np.exp(-step / tau)
    since = np.arange(steps) - np.count_nonzero(phases < delay)
    dump = np.where(since >= 0, delay * (1 - keep) * keep ** np.maximum(since, 0) / step, 0.0)
    if not compensate:
        dump[:] = 0.0
    x1 = x2 = 0.0
    old = -1.0
    bits = np.empty(len(drive))
    peak1 = peak2 = 0.0
    for k, u in enumerate(drive):
        new = 1.0 if x2 > 0 else -1.0
        bits[k] = new
        for phase, pulse in zip(phases, dump):
            dac = old if phase < delay else new
            comp = (new - old) * pulse
            x1, x2 = (x1 + step * (gain_in * (u - dac - comp) - gain_res * x2),
                      x2 + step * (gain_12 * x1 - gain_d2 * (dac + (1 + eps) * comp)))
            peak1, peak2 = max(peak1, abs(x1)), max(peak2, abs(x2))
        old = new
    return bits, peak1, peak2


def peak_sndr(rho, eps, count, tone_bin=37, levels=(-6, -4, -3, -2, -1.5, -1)):
    ramp = 2 * np.pi * tone_bin * (np.arange(count) + 0.5) / count
    results = [sndr_db(simulate(10 ** (db / 20) * np.sin(ramp), rho, eps)[0], tone_bin, 32) for db in levels]
    return max(results)


def change_statistics(rho, count=8192, tone_bin=37):
    """Highest share of change cycles, and of cycles whose change flag differs
    from the next one's, over DC levels and sine amplitudes."""
    ramp = 2 * np.pi * tone_bin * (np.arange(count) + 0.5) / count
    drives = [np.full(count, level) for level in np.concatenate([np.linspace(0, 0.05, 26), np.linspace(0.06, 0.9, 15)])]
    drives += [10 ** (db / 20) * np.sin(ramp) for db in (-40, -20, -10, -6, -3)]
    density = boundary = 0.0
    for drive in drives:
        bits = simulate(drive, rho)[0][64:]
        changes = (bits[1:] != bits[:-1]).astype(int)
        density = max(density, changes.mean())
        boundary = max(boundary, np.mean(changes[1:] != changes[:-1]))
    return density, boundary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rho", default="0.765,1.0,1.265", help="RC products against nominal")
    parser.add_argument("--eps", type=float, default=0.0, help="extra compensation on path 2")
    parser.add_argument("--points", type=int, default=1 << 14)
    parser.add_argument("--changes", action="store_true", help="print change statistics for the noise testbench")
    args = parser.parse_args()
    if args.changes:
        print("rho  change_density  change_boundary")
        for rho in (float(text) for text in args.rho.split(",")):
            density, boundary = change_statistics(rho)
            print(f"{rho:.3f} {density:15.3f} {boundary:16.3f}", flush=True)
        return
    print("rho  eps  bit_mean  x1_peak_v  x2_peak_v  peak_sndr_db")
    for rho in (float(text) for text in args.rho.split(",")):
        bits, peak1, peak2 = simulate(np.full(2048, 0.25), rho, args.eps)
        sndr = peak_sndr(rho, args.eps, args.points)
        print(f"{rho:.3f} {args.eps:.2f} {bits[64:].mean():8.3f} {peak1:10.3f} {peak2:10.3f} {sndr:12.1f}", flush=True)


if __name__ == "__main__":
    main()
