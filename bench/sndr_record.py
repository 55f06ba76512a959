"""Transistor SNDR record of the whole modulator beside the model's on the same record."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.signal.windows import blackmanharris

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "python"))

import runner  # noqa: E402
import simulate  # noqa: E402
from ctdsm_meas.charge import MeasurementError  # noqa: E402
from ctdsm_meas.sndr import LOBE, harmonics_dbfs, pooled_sndr_db, sndr_parts  # noqa: E402
from model_bench import mode_parameters  # noqa: E402

SETTLE = 64
MODEL_SEEDS = range(1, 9)


def read_record(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as exc:
        raise runner.RunError(f"cannot read {path}: {exc}") from exc
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise runner.RunError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["time"] = data[:, 0]
    return columns


def crossings(time, wave, level, rising):
    """Interpolated times where wave crosses level in one direction."""
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def per_cycle(time, wave, edges):
    """Change of a charge meter over each cycle between rising edges, and the
    mean of a voltage over each cycle."""
    return np.diff(np.interp(edges, time, wave))


def cycle_mean(time, wave, edges):
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


def in_band_dbfs(sequence, tone, band):
    """In-band power of a per-cycle sequence in bits (full scale 1), outside
    the tone's lobe, in dBFS, and its level at the tone's third harmonic."""
    count = len(sequence)
    window = blackmanharris(count)
    power = np.abs(np.fft.rfft((sequence - sequence.mean()) * window)) ** 2 / (count * np.sum(window**2) / 4)
    lobe = np.zeros(len(power), dtype=bool)
    lobe[tone - LOBE:tone + LOBE + 1] = True
    rest = power[LOBE:band + 1][~lobe[LOBE:band + 1]].sum()
    third = power[3 * tone - LOBE:min(3 * tone + LOBE, band) + 1].sum() if 3 * tone <= band else np.nan
    return 10 * np.log10(max(rest, 1e-30)), 10 * np.log10(max(third, 1e-30))


def charge_terms(record, edges, bits, tone, period):
    """Split the first integrator's in-band input into terms, in the output's
    units. Over each cycle the input, path 1's DAC and compensation and the
    resonator charge C1, whose own charge stays bounded, so in band the
    bitstream times path 1's charge a bit cancels the sum of the other charges.
    A term's in-band power outside the tone, divided by that charge, is what it
    adds to the output. Path 1's charge is fitted on the decision and on the
    change of each direction, so that what is left of it is the error that
    neither a gain nor a direction's charge explains."""
    time = record["time"]
    band = len(bits) // (2 * simulate.OSR)
    charge_in = per_cycle(time, record["v(qin)"], edges)
    dac = per_cycle(time, record["v(q1d)"], edges)
    comp = per_cycle(time, record["v(q1c)"], edges)
    path1 = dac + comp
    change = np.diff(np.concatenate(([bits[0]], bits))) / 2
    rise, fall = np.maximum(change, 0), np.maximum(-change, 0)
    basis = np.column_stack((bits, rise, fall, np.ones_like(bits)))
    fit, *_ = np.linalg.lstsq(basis, path1, rcond=None)
    unit = -fit[0]
    residue = path1 - basis @ fit
    # Rise and fall charges are fit[1] and fit[2]. Their half-difference goes
    # with the change itself, which is shaped; their mean goes with whether the
    # decision changed, whose density follows the input.
    direction = (fit[1] + fit[2]) / 2 * (rise + fall)
    terms = {"path1_gain_pc": unit, "path1_rise_pc": fit[1], "path1_fall_pc": fit[2]}
    for name, sequence in (("input", charge_in), ("path1_residue", residue), ("path1_direction", direction)):
        floor, third = in_band_dbfs(sequence / unit, tone, band)
        terms[f"{name}_dbfs"] = floor
        terms[f"{name}_h3_dbfs"] = third
    floor, third = in_band_dbfs(bits, tone, band)
    terms["output_dbfs"] = floor
    terms["output_h3_dbfs"] = third
    vg1 = cycle_mean(time, record["vg1d"], edges)
    floor, third = in_band_dbfs(vg1, tone, band)
    terms["vg1_mv_dbfs"] = floor + 60
    terms["vg1_h3_mv_dbfs"] = third + 60
    return terms


def transistor_figures(folder, period, points, tone, vdd):
    record = read_record(os.path.join(folder, "record.dat"))
    time = record["time"]
    clock = record["v(clk)"]
    start = SETTLE * period
    if time[-1] < (SETTLE + points) * period:
        raise runner.RunError(f"{folder}: the record ends at {time[-1]:.4g} s, before its last decision")

    # Q read late in each cycle, after the latch has settled
    sample = start + (np.arange(points) + 0.9) * period
    bits = np.where(np.interp(sample, time, record["v(q)"]) > vdd / 2, 1.0, -1.0)

    # loop delay of each DAC edge, from the rising clock edge before it
    edges = crossings(time, clock, vdd / 2, True)
    delays = {}
    for name, rising in (("rise", True), ("fall", False)):
        gate = crossings(time, record["v(xdac.dac_gate_p)"], vdd / 2, rising)
        gate = gate[(gate > start) & (gate < start + points * period)]
        before = edges[np.searchsorted(edges, gate) - 1]
        delays[name] = (gate - before) / period

    window = (time >= start) & (time <= start + points * period)
    tone_power, rest = sndr_parts(bits, tone, simulate.OSR)
    figures = {
        "tone_power": tone_power,
        "rest_power": rest,
        "sndr_db": 10 * np.log10(tone_power / rest),
        "harmonics_dbfs": {str(order): level for order, level in harmonics_dbfs(bits, tone, simulate.OSR).items()},
        "change_share": float(np.mean(bits[1:] != bits[:-1])),
        "bit_mean": float(bits.mean()),
        "int1_peak_v": float(np.abs(record["v1d"][window]).max()),
        "int2_peak_v": float(np.abs(record["v2d"][window]).max()),
        "vg1_peak_mv": float(np.abs(record["vg1d"][window]).max() * 1e3),
        "vg2_peak_mv": float(np.abs(record["vg2d"][window]).max() * 1e3),
    }
    for name, values in delays.items():
        if len(values) < 4:
            raise runner.RunError(f"{folder}: fewer than four {name} DAC edges in the record")
        figures[f"delay_{name}_mean"] = float(values.mean())
        figures[f"delay_{name}_min"] = float(values.min())
        figures[f"delay_{name}_max"] = float(values.max())
    cycle_edges = edges[np.searchsorted(edges, start - 0.2 * period):][:points + 1]
    if len(cycle_edges) < points + 1 or np.any(np.abs(np.diff(cycle_edges) / period - 1) > 0.01):
        raise runner.RunError(f"{folder}: the clock edges of the record are not one period apart")
    figures["terms"] = charge_terms(record, cycle_edges, bits, tone, period)
    np.savetxt(os.path.join(folder, "bits.txt"), (bits > 0).astype(int), fmt="%d")
    return figures


def model_figures(mode, folder, params, points, tones, level):
    """The model on the same records, once a noise seed."""
    amplitude = 10 ** (level / 20)
    table = {}
    for seed in MODEL_SEEDS:
        model = simulate.compile_model(os.path.join(folder, f"model_seed{seed}"), dict(params, NOISE_SEED=seed))
        for tone in tones:
            bits, _ = simulate.run(model, os.path.join(folder, f"model_seed{seed}"), f"bin{tone}",
                                   amplitude=amplitude, cycles=points, settle=SETTLE, tone=tone)
            table[(seed, tone)] = sndr_parts(bits, tone, simulate.OSR)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(simulate.MODES), required=True)
    parser.add_argument("--tones", type=int, nargs="+", required=True, help="tone bins of the records")
    parser.add_argument("--points", type=int, default=2048, help="decisions a record")
    parser.add_argument("--level", type=float, default=-3.0, help="input level, dBFS")
    args = parser.parse_args()
    try:
        env = runner.environment()
        folder = env["dir"]
        setting = simulate.MODES[args.mode]
        period = 1 / setting["clock"]
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

        # the records run side by side, one thread each
        def record(tone):
            params = {"rate": setting["rate"], "tone": tone, "points": args.points, "level": args.level}
            return runner.run_deck(os.path.join(HERE, "sndr.sp"), os.path.join(folder, f"bin{tone}"), params,
                                   may_fail=("et", "ct"))
        with ThreadPoolExecutor(len(args.tones)) as pool:
            logs = list(pool.map(record, args.tones))

        results = {"mode": args.mode, "points": args.points, "level_dbfs": args.level, "settle": SETTLE,
                   "corner": os.environ.get("SIGNOFF_CORNER", ""), "records": {}}
        for tone, log in zip(args.tones, logs):
            if "eld_frac" not in log:
                raise runner.RunError(f"the record at bin {tone} printed no eld_frac")
            figures = transistor_figures(os.path.join(folder, f"bin{tone}"), period, args.points, tone, vdd)
            figures["eld_frac"] = log["eld_frac"]
            results["records"][str(tone)] = figures

        params, _ = mode_parameters(args.mode, folder)
        model = model_figures(args.mode, folder, params, args.points, args.tones, args.level)
        results["model"] = {f"{seed}_{tone}": 10 * np.log10(parts[0] / parts[1]) for (seed, tone), parts in model.items()}
        pooled_model = [pooled_sndr_db([model[(seed, tone)] for tone in args.tones]) for seed in MODEL_SEEDS]
        results["model_pooled_db"] = pooled_model
        results["transistor_pooled_db"] = pooled_sndr_db(
            [(item["tone_power"], item["rest_power"]) for item in results["records"].values()])
        with open(os.path.join(folder, "results.json"), "w") as handle:
            json.dump(results, handle, indent=1)

        for tone, figures in results["records"].items():
            print(f"sndr_bin{tone}_db = {figures['sndr_db']:.3f}")
            print(f"eld_frac_bin{tone} = {figures['eld_frac']:.4f}")
        print(f"sndr_pooled_db = {results['transistor_pooled_db']:.3f}")
        print(f"model_pooled_mean_db = {np.mean(pooled_model):.3f}")
        print(f"model_pooled_sd_db = {np.std(pooled_model, ddof=1):.3f}")
        print(f"model_pooled_min_db = {np.min(pooled_model):.3f}")
    except (runner.RunError, simulate.ModelError, MeasurementError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
