"""Figures for the documentation from a signoff run of signoff/ctdsm.toml."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from ctdsm_meas.charge import MeasurementError  # noqa: E402
from ctdsm_meas.sndr import sndr_db  # noqa: E402
from ctdsm_meas.spectrum import read_bitstream, spectrum_dbfs  # noqa: E402
import simulate  # noqa: E402

RUN = "build/signoff/ctdsm/spec"
LIMITS = os.path.join(ROOT, "signoff", "ctdsm.limits.toml")
NOISE_POINT = "temp_85"
NOISE_PARTS = [("filter", "loop filter"), ("comp", "compensation, folded"),
               ("comp_inband", "compensation, in-band rule"), ("ktc", "kT/C_C"), ("", "total")]
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# about 800 px wide
SIZE = (8, 3.6)
DPI = 100


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
                raise InputError(f"{path}: expected the columns {', '.join(columns)}, found {reader.fieldnames}")
            return list(reader)
    except OSError as exc:
        raise InputError(f"cannot read {path}: {exc.strerror}") from None


def spec_field(row, field):
    try:
        with open(LIMITS, "rb") as handle:
            specs = tomllib.load(handle)["spec"]
        return next(spec[field] for spec in specs if spec["name"] == row)
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError):
        raise InputError(f"no {field} for the row {row} in {LIMITS}") from None


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


# model
def read_model(folder, corners):
    sweeps = {}
    for corner in corners:
        path = os.path.join(folder, corner, "sndr.csv")
        rows = read_csv(path, ("mode", "level_dbfs", "sndr_db"))
        for mode in simulate.MODES:
            points = sorted((number(row["level_dbfs"], path), number(row["sndr_db"], path))
                            for row in rows if row["mode"] == mode)
            if len(points) < 2:
                raise InputError(f"{path}: {len(points)} levels for the {mode} mode")
            sweeps[corner, mode] = np.array(points)
    return sweeps


def read_spectrum(folder, corner, sweeps):
    levels, sndrs = sweeps[corner, "fast"].T
    level = levels[np.argmax(sndrs)]
    path = os.path.join(folder, corner, "model_fast", f"fast_{level:+g}dB.bits")
    record = read_bitstream(path)
    sndr = sndr_db(record, simulate.TONE, simulate.OSR)

    # The bits file must be the record that sndr.csv was measured on.
    if abs(sndr - sndrs.max()) > 0.01:
        raise InputError(f"{path} gives {sndr:.3f} dB, but sndr.csv holds {sndrs.max():.3f} dB")
    return level, sndr, record


def plot_model(sweeps, corners, bounds, folder, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for axis, mode in zip(axes, simulate.MODES):
        for corner in corners:
            levels, sndrs = sweeps[corner, mode].T
            axis.plot(levels, sndrs, "o-", markersize=3, color=COLOURS.get(corner), label=corner)
        axis.axhline(bounds[mode], color="tab:red", linestyle="--", linewidth=1)
        band = simulate.MODES[mode]["band"] / 1e3
        axis.set_title(f"{mode} mode ({band:g} kHz band)", fontsize=9)
        axis.set_xlabel("input level (dBFS)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("SNDR (dB)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Model SNDR against input level (peak SNDR limit dashed)", fontsize=10)
    caption(figure, f"Source: real-number model with each corner's block parameters, {folder}/<corner>/sndr.csv")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def plot_spectrum(level, sndr, record, corner, folder, out):
    setting = simulate.MODES["fast"]
    count = len(record)
    frequency = np.arange(count // 2 + 1) * setting["clock"] / count
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.semilogx(frequency[1:], spectrum_dbfs(record)[1:], linewidth=0.6, color="tab:blue")
    axis.axvline(setting["band"], color="tab:red", linestyle="--", linewidth=1)
    axis.text(setting["band"] * 1.08, -20, "band edge\n500 kHz", fontsize=8, color="tab:red")
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-140, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Model output spectrum, fast mode, {corner}, {level:g} dBFS input, SNDR {sndr:.1f} dB",
                   fontsize=10)
    caption(figure, f"Source: real-number model, {folder}/{corner}/model_fast/fast_{level:+g}dB.bits, "
                    f"{count} decisions, Blackman-Harris window")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# core charge error
def read_charge(path, corners):
    points, netlists = {}, set()
    for row in read_csv(path, ("row", "where", "value", "netlist")):
        if row["row"] not in ("charge_error", "charge_error_eld60"):
            continue
        corner, *settings = row["where"].split()
        try:
            setting = {key: float(value) for key, value in (item.split("=") for item in settings)}
        except ValueError:
            raise InputError(f"{path}: cannot read the point {row['where']!r}") from None
        if "eld" not in setting:
            raise InputError(f"{path}: no delay in the point {row['where']!r}")
        # the core testbench runs the fast mode unless a row sets the rate
        rate = int(setting.get("rate", 1))
        points.setdefault((row["row"], corner, rate), []).append((setting["eld"], number(row["value"], path)))
        netlists.add(row["netlist"])
    for corner in corners:
        for rate in (1, 0):
            if len(points.get(("charge_error", corner, rate), [])) < 2:
                raise InputError(f"{path}: too few charge_error points at {corner}, rate={rate}")
    return {key: np.array(sorted(value)) for key, value in points.items()}, netlists


def plot_charge(points, netlists, corners, bound, about, path, out):
    ceiling = 3 * bound
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for axis, (mode, setting) in zip(axes, simulate.MODES.items()):
        for corner in corners:
            colour = COLOURS.get(corner)
            delays, errors = points["charge_error", corner, setting["rate"]].T
            axis.plot(delays, np.minimum(errors, ceiling), "o-", markersize=4, color=colour, label=corner)
            stretch = points.get(("charge_error_eld60", corner, setting["rate"]), np.empty((0, 2)))
            axis.plot(stretch[:, 0], np.minimum(stretch[:, 1], ceiling), "o", markersize=6, color=colour,
                      markerfacecolor="none")

            # Points far past the limit are drawn at the top edge with their value, so the rest stays readable.
            for delay, error in np.concatenate([points["charge_error", corner, setting["rate"]], stretch]):
                if error > ceiling:
                    axis.annotate(f"{error:.0f} %", (delay, ceiling), textcoords="offset points", xytext=(-28, -4),
                                  fontsize=7, color=colour)
        axis.axhline(bound, color="tab:red", linestyle="--", linewidth=1)
        axis.set_title(f"{mode} mode", fontsize=9)
        axis.set_xlabel("loop delay (period)")
        axis.set_xlim(0.05, 0.65)
        axis.set_ylim(0, ceiling * 1.05)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("charge error (%)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Core feedback charge error against delay (limit {bound:g} %, open: stretch row at 0.6)",
                    fontsize=10)
    # signoff's netlist column reads schematic as soon as any cell of the bench is one, so the row's own
    # words say whether the core was extracted
    source = ", extracted core" if "extracted core" in about else ""
    caption(figure, f"Source: core testbench{source} (netlist column: {'/'.join(sorted(netlists))}), {path}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# noise
def read_noise(folder, corners):
    parts = {}
    for corner in corners:
        path = os.path.join(folder, f"{corner}_{NOISE_POINT}", "post.log")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as exc:
            raise InputError(f"cannot read {path}: {exc.strerror}") from None
        figures = {match.group(1): number(match.group(2), path)
                   for match in re.finditer(rf"^(vn_\w+) = ({NUMBER})\s*$", text, re.M)}
        for mode in simulate.MODES:
            names = [f"vn_{mode}_{part}_uv" if part else f"vn_{mode}_uv" for part, _ in NOISE_PARTS]
            missing = [name for name in names if name not in figures]
            if missing:
                raise InputError(f"{path}: no {', '.join(missing)}")
            parts[corner, mode] = [figures[name] for name in names]
    return parts


def plot_noise(parts, corners, bounds, folder, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    positions = np.arange(len(NOISE_PARTS))
    width = 0.8 / len(corners)
    for axis, mode in zip(axes, simulate.MODES):
        for index, corner in enumerate(corners):
            axis.bar(positions + (index - (len(corners) - 1) / 2) * width, parts[corner, mode], width,
                     color=COLOURS.get(corner), label=corner)
        axis.axhline(bounds[mode], color="tab:red", linestyle="--", linewidth=1)
        axis.set_xticks(positions, [label for _, label in NOISE_PARTS], rotation=20, ha="right", fontsize=7)
        axis.set_title(f"{mode} mode, 1 kHz to {simulate.MODES[mode]['band'] / 1e3:g} kHz", fontsize=9)
        axis.grid(alpha=0.3, axis="y")
    axes[0].set_ylabel("input-referred noise (uV rms)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Noise estimate by part, 85 C (the total leaves the in-band rule out; limit dashed)",
                    fontsize=10)
    caption(figure, f"Source: noise testbench, schematic .noise with its post, "
                    f"{folder}/<corner>_{NOISE_POINT}/post.log")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=f"{RUN}/model", help="folder of the model run folders, one per corner")
    parser.add_argument("--noise", default=f"{RUN}/noise", help="folder of the noise run folders")
    parser.add_argument("--values", default=f"{RUN}/values.csv", help="signoff's values.csv with the core rows")
    parser.add_argument("--corners", default="tt,ss,ff", help="corners to draw, with commas between them")
    parser.add_argument("--spectrum-corner", default="tt", help="corner of the spectrum plot")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    # Every input is read before the first plot is drawn, so a bad one leaves no partial set.
    try:
        sweeps = read_model(args.model, sorted(set(corners) | {args.spectrum_corner}))
        spectrum = read_spectrum(args.model, args.spectrum_corner, sweeps)
        charge, netlists = read_charge(args.values, corners)
        noise = read_noise(args.noise, corners)
        sndr_bounds = {mode: spec_field(f"sndr_{mode}", "min") for mode in simulate.MODES}
        charge_bound = spec_field("charge_error", "max")
        charge_about = spec_field("charge_error", "about")
        noise_bounds = {mode: spec_field(f"noise_{mode}", "max") for mode in simulate.MODES}
    except (InputError, MeasurementError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    plot_model(sweeps, corners, sndr_bounds, args.model, os.path.join(args.out, "model_sndr.png"))
    plot_spectrum(*spectrum, args.spectrum_corner, args.model, os.path.join(args.out, "model_spectrum.png"))
    plot_charge(charge, netlists, corners, charge_bound, charge_about, args.values,
                os.path.join(args.out, "charge_error.png"))
    plot_noise(noise, corners, noise_bounds, args.noise, os.path.join(args.out, "noise_parts.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
