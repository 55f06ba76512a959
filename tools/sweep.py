"""Model sweeps that are too long for CI, written to doc/sweeps.md."""

import argparse
import csv
import json
import math
import os
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from ctdsm_meas.charge import MeasurementError  # noqa: E402
from ctdsm_meas.sndr import sndr_db  # noqa: E402
from ctdsm_meas.spectrum import spectrum_dbfs  # noqa: E402
import simulate  # noqa: E402

LEVELS = [-20 + 0.5 * index for index in range(41)]

# 40 steps a period put 0.1 to 0.6 on whole steps, 0.025 apart
DELAY_STEPS = 40
DELAYS = [round(0.1 + 0.05 * index, 2) for index in range(11)]

LONG_CYCLES = 1 << 16
# Bin 149 of 2^16 is 72.8 kHz, next to bin 37 of the 2^14 records (72.3 kHz).
# It is odd, so the long record does not repeat within itself.
LONG_TONE = 149

SEED = simulate.NOISE_SEED
CLIPPED = 0.999

# Above its peak level, a mode counts as overloaded where the SNDR has fallen this far (dB) below the peak.
OVERLOAD_DROP = 6.0
LIMITS = os.path.join(ROOT, "signoff", "ctdsm.limits.toml")


class SweepError(Exception):
    pass


# inputs
def spec_limit(row, bound):
    """One bound ("min" or "max") of a row of the specification's limits."""
    try:
        with open(LIMITS, "rb") as handle:
            specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
        return specs[row][bound]
    except (OSError, KeyError, tomllib.TOMLDecodeError):
        raise SweepError(f"no {bound} of the row {row} in {LIMITS}") from None


def swing_limits():
    """The transistor-level swing rows, for comparison with the model's peaks."""
    return {"x1": spec_limit("int1_swing", "max"), "x2": spec_limit("int2_swing", "max")}


def load_run(folder):
    params = {}
    for mode in simulate.MODES:
        path = os.path.join(folder, f"params_{mode}.json")
        try:
            with open(path) as handle:
                params[mode] = json.load(handle)
            params[mode]["NOISE_SEED"] = SEED
            simulate.header(params[mode])
        except OSError as exc:
            raise SweepError(f"cannot read {path}: {exc.strerror}") from None
        except (ValueError, KeyError, TypeError, AttributeError) as exc:
            raise SweepError(f"{path} is not a set of model parameters ({exc!r})") from None
        except simulate.ModelError as exc:
            raise SweepError(f"{path}: {exc}") from None

    path = os.path.join(folder, "sndr.csv")
    bench = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                bench[row["mode"], float(row["level_dbfs"])] = float(row["sndr_db"])
    except OSError as exc:
        raise SweepError(f"cannot read {path}: {exc.strerror}") from None
    except (KeyError, ValueError, TypeError):
        raise SweepError(f"{path} is not the model testbench's SNDR table") from None
    fast = {level: sndr for (mode, level), sndr in bench.items() if mode == "fast"}
    if not fast:
        raise SweepError(f"{path} holds no fast-mode level")
    return params, bench, max(fast, key=fast.get)


# simulator runs
def level_point(model, folder, mode, level):
    try:
        (_, sndr, peak1, peak2), = simulate.sndr_sweep(model, folder, mode, levels=(level,))
    except simulate.ModelError as exc:
        return {"error": str(exc)}
    return {"sndr": sndr, "x1": peak1, "x2": peak2}


def delay_point(params, folder, delay, level):
    steps = delay * DELAY_STEPS
    if abs(steps - round(steps)) > 1e-9:
        return {"error": f"{delay} of a period is not a whole number of the {DELAY_STEPS} steps"}
    if not round(steps) < round(simulate.HIGH * DELAY_STEPS):
        return {"error": f"{delay} of a period is past the end of the high phase ({simulate.HIGH})"}
    try:
        model = simulate.compile_model(folder, dict(params, DELAY=delay), steps=DELAY_STEPS)
    except simulate.ModelError as exc:
        return {"error": str(exc)}
    return dict(level_point(model, folder, "fast", level), steps=round(steps))


def long_point(model, folder, level):
    """One record of LONG_CYCLES decisions. simulate.run fixes the tone bin at
    TONE, so vvp is called here as simulate.run calls it, with LONG_TONE."""
    name = f"fast_{level:+g}dB_long"
    bits = os.path.join(folder, f"{name}.bits")
    command = ["vvp", "-n", model, f"+amplitude={10 ** (level / 20)!r}", "+level=0.0", f"+tone={LONG_TONE}",
               f"+cycles={LONG_CYCLES}", "+settle=256", "+hold=0", "+reset=4", f"+bits={bits}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or "error" in result.stdout.lower():
        return {"error": f"vvp failed on {name}: {result.stdout.strip()} {result.stderr.strip()}"}
    try:
        record = 2.0 * simulate.read_bits(bits, LONG_CYCLES, name) - 1.0
        sndr = sndr_db(record, LONG_TONE, simulate.OSR)
    except (simulate.ModelError, MeasurementError) as exc:
        return {"error": str(exc)}
    return {"sndr": sndr, "record": record}


def sweep(params, peak_level, work, jobs):
    models = {mode: simulate.compile_model(os.path.join(work, f"level_{mode}"), params[mode])
              for mode in simulate.MODES}

    # the longest run first
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        long = pool.submit(long_point, models["fast"], os.path.join(work, "level_fast"), peak_level)
        levels = {}
        for mode in simulate.MODES:
            folder = os.path.join(work, f"level_{mode}")
            for level in LEVELS:
                levels[mode, level] = pool.submit(level_point, models[mode], folder, mode, level)
        delays = {delay: pool.submit(delay_point, params["fast"], os.path.join(work, f"delay_{delay:.3f}"),
                                     delay, peak_level)
                  for delay in DELAYS}
        return ({key: future.result() for key, future in levels.items()},
                {key: future.result() for key, future in delays.items()}, long.result())


# report
def cell(point, key, digits):
    return "" if key not in point else f"{point[key]:.{digits}f}"


def notes(point, vmax, swing, overloaded=False):
    if "error" in point:
        # simulator messages may hold newlines and bars, which would break the table row
        return ["failed: " + " ".join(point["error"].split()).replace("|", "/")]
    found = ["overload"] if overloaded else []
    for name in ("x1", "x2"):
        if point[name] >= CLIPPED * vmax:
            found.append(f"{name} at its {vmax:g} V clip")
        elif point[name] > swing[name]:
            found.append(f"{name} above {swing[name]:g} V")
    return found


def overloads(levels, mode):
    """Levels above the mode's peak level whose SNDR has fallen OVERLOAD_DROP under the peak."""
    good = {level: levels[mode, level]["sndr"] for level in LEVELS if "sndr" in levels[mode, level]}
    if not good:
        return set()
    best = max(good, key=good.get)
    return {level for level, sndr in good.items() if level > best and sndr <= good[best] - OVERLOAD_DROP}


def draw_sweeps(levels, delays, peak_level, corner, run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for mode, colour in zip(simulate.MODES, ("tab:blue", "tab:orange")):
        points = [(level, levels[mode, level]["sndr"]) for level in LEVELS if "sndr" in levels[mode, level]]
        if points:
            axes[0].plot(*zip(*points), "o-", markersize=2.5, color=colour, label=f"{mode} mode")
    axes[0].set_xlabel("input level (dBFS)")
    axes[0].set_ylabel("SNDR (dB)")
    axes[0].set_title(f"SNDR against level, {corner}", fontsize=9)
    axes[0].legend(fontsize=8)
    points = [(delay, delays[delay]["sndr"]) for delay in DELAYS if "sndr" in delays[delay]]
    if points:
        axes[1].plot(*zip(*points), "o-", markersize=3, color="tab:blue")

        # at least 8 dB of axis, so the scatter of single records does not look like a trend
        top = max(sndr for _, sndr in points) + 1
        axes[1].set_ylim(min(min(sndr for _, sndr in points) - 1, top - 8), top)
    axes[1].set_xlabel("loop delay (period)")
    axes[1].set_title(f"SNDR against delay, fast mode, {peak_level:g} dBFS, gains from 0.5", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"Source: real-number model, block parameters of {run}, tools/sweep.py",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def draw_spectrum(long, peak_level, corner, run, out):
    clock, band = simulate.MODES["fast"]["clock"], simulate.MODES["fast"]["band"]
    frequency = np.arange(LONG_CYCLES // 2 + 1) * clock / LONG_CYCLES
    figure, axis = plt.subplots(figsize=(8, 3.4), dpi=100)
    axis.semilogx(frequency[1:], spectrum_dbfs(long["record"])[1:], linewidth=0.4, color="tab:blue")
    axis.axvline(band, color="tab:red", linestyle="--", linewidth=1)
    axis.text(band * 1.08, -20, "band edge\n500 kHz", fontsize=8, color="tab:red")
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-140, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Model output spectrum, fast mode, {corner}, {peak_level:g} dBFS, 2^16 decisions, "
                   f"SNDR {long['sndr']:.1f} dB", fontsize=9)
    figure.text(0.01, 0.01, f"Source: real-number model, block parameters of {run}, tools/sweep.py",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, cwd=ROOT)
    except OSError:
        return "unknown (no git)"
    if head.returncode:
        return "unknown (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_report(path, args, params, bench, peak_level, levels, delays, long, minutes, swing):
    corner = os.path.basename(os.path.normpath(args.run))
    vmax = {mode: params[mode]["VMAX"] for mode in simulate.MODES}
    overloaded = {mode: overloads(levels, mode) for mode in simulate.MODES}
    runs = len(levels) + len(delays) + 1
    command = f"`{shlex.join(['python3', *sys.argv])}`"
    if os.environ.get("MAKELEVEL"):
        command = f"`make sweep`, which ran {command}"
    lines = [
        "# Model sweeps",
        "",
        f"These sweeps run the real-number model (model/*.sv in Icarus) with the block parameters of the "
        f"{corner} corner, over ranges that are too long for CI. Apart from the swept quantity, every run is "
        f"the one that the model testbench (bench/model_bench.py) makes: {simulate.STEPS} time steps a period, "
        f"256 settling cycles, 2^14 decisions with the tone in FFT bin {simulate.TONE}, OSR {simulate.OSR}, "
        f"and the input noise from seed {SEED}. All figures below come from one run.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Corner | {corner} |",
        f"| Block parameters | {args.run}/params_fast.json and params_slow.json, written by the model testbench |",
        f"| Command | {command} |",
        f"| Commit | {commit()} |",
        f"| Simulator runs | {runs}, {args.jobs} at a time, {minutes:.1f} min |",
        "",
    ]

    # level
    lines += ["## SNDR against input level", ""]
    for mode in simulate.MODES:
        good = {level: levels[mode, level]["sndr"] for level in LEVELS if "sndr" in levels[mode, level]}
        if good:
            best = max(good, key=good.get)
            text = f"The {mode} mode peaks at {good[best]:.2f} dB at {best:g} dBFS"
            if overloaded[mode]:
                text += (f" and overloads from {min(overloaded[mode]):g} dBFS (marked in the notes), where the "
                         f"SNDR has fallen {OVERLOAD_DROP:g} dB or more under the peak")
            lines.append(text + ".")
    clips = [f"{mode} mode at {level:g} dBFS" for (mode, level), point in levels.items()
             if "error" not in point and max(point["x1"], point["x2"]) >= CLIPPED * vmax[mode]]
    lines.append("An integrator reached its clip (VMAX) in the " + ", ".join(clips) + "." if clips else
                 f"No integrator reached its clip (VMAX, {vmax['fast']:g} V at this corner) at any level.")
    limits = f"{swing['x1']:g} V" if swing["x1"] == swing["x2"] else f"{swing['x1']:g} and {swing['x2']:g} V"
    lines.append(f"The notes also mark integrator peaks above the {limits} of the int1_swing and int2_swing "
                 "rows, which hold the transistor-level loop at a DC input.")
    steps = {}
    for mode in simulate.MODES:
        below = [levels[mode, level].get("sndr") for level in LEVELS
                 if level < min(overloaded[mode], default=math.inf)]
        steps[mode] = max((abs(high - low) for low, high in zip(below, below[1:])
                           if low is not None and high is not None), default=None)
    if None not in steps.values():
        lines.append(f"Below overload, levels {LEVELS[1] - LEVELS[0]:g} dB apart differ by up to "
                     f"{steps['fast']:.1f} dB (fast) and {steps['slow']:.1f} dB (slow). That is the scatter of a "
                     "single record with one noise seed, and the trends of both sweeps should be read against it.")
    failed = [f"{mode} mode at {level:g} dBFS" for (mode, level), point in levels.items() if "error" in point]
    if failed:
        lines.append("Runs failed in the " + ", ".join(failed) + ".")
    same = [(mode, level, sndr, levels[mode, level].get("sndr")) for (mode, level), sndr in sorted(bench.items())
            if (mode, level) in levels]
    differ = [item for item in same if item[3] is None or abs(item[2] - item[3]) > 0.01]
    if same and not differ:
        lines.append(f"At the {len(same)} levels that the testbench also ran, the SNDR matches its sndr.csv "
                     "to within 0.01 dB.")
    elif differ:
        lines.append("At some levels that the testbench also ran, the SNDR differs from its sndr.csv: " +
                     ", ".join(f"{mode} {level:g} dBFS ({theirs:.2f} there, "
                               f"{'no figure' if ours is None else f'{ours:.2f}'} here)"
                               for mode, level, theirs, ours in differ) + ".")
    lines += ["", "| Level (dBFS) | Fast SNDR (dB) | Fast x1, x2 peak (V) | Slow SNDR (dB) | Slow x1, x2 peak (V) "
                  "| Note |", "|---|---|---|---|---|---|"]
    for level in LEVELS:
        fast, slow = levels["fast", level], levels["slow", level]
        marks = "; ".join(f"{mode}: {', '.join(found)}" for mode, point in (("fast", fast), ("slow", slow))
                          if (found := notes(point, vmax[mode], swing, level in overloaded[mode])))
        peaks = {mode: "" if "error" in point else f"{point['x1']:.3f}, {point['x2']:.3f}"
                 for mode, point in (("fast", fast), ("slow", slow))}
        lines.append(f"| {level:g} | {cell(fast, 'sndr', 2)} | {peaks['fast']} | {cell(slow, 'sndr', 2)} | "
                     f"{peaks['slow']} | {marks} |")

    # delay
    high = round(simulate.HIGH * DELAY_STEPS)
    margin = high - round(max(DELAYS) * DELAY_STEPS)
    lines += [
        "", "## SNDR against loop delay", "",
        f"The fast mode runs at {peak_level:g} dBFS, the level at which the testbench's sndr.csv peaks, with "
        f"{DELAY_STEPS} time steps a period, so that every delay from 0.1 to 0.6 is a whole number of steps. "
        f"CLK is high for the first {high} steps ({simulate.HIGH:g} of a period), so the DAC edge at "
        f"{max(DELAYS):g} still comes {margin} steps before the falling edge.",
        "",
        "The compensation parameters (GAIN and LATE of each path and direction) stay those derived from the "
        "core testbench at a delay of 0.5. Both scale the window's charge 2 I_DAC t_d, so the charge errors "
        "they stand for grow in proportion to the delay (a fifth of the measured ones at 0.1, 1.2 times at "
        "0.6). The core's own charge errors at other delays are not put into the model.",
        "",
        "| Delay (period) | Steps of 40 | SNDR (dB) | x1, x2 peak (V) | Note |",
        "|---|---|---|---|---|",
    ]
    for delay in DELAYS:
        point = delays[delay]
        peaks = "" if "error" in point else f"{point['x1']:.3f}, {point['x2']:.3f}"
        lines.append(f"| {delay:g} | {point.get('steps', '')} | {cell(point, 'sndr', 2)} | {peaks} | "
                     f"{', '.join(notes(point, vmax['fast'], swing))} |")
    reference = levels.get(("fast", peak_level), {})
    if "sndr" in delays.get(0.5, {}) and "sndr" in reference:
        lines += ["", f"At 0.5 the 40-step model reads {delays[0.5]['sndr']:.2f} dB, against "
                      f"{reference['sndr']:.2f} dB with {simulate.STEPS} steps at the same level. Only the time step "
                      "differs between the two, and with it the discretisation and the noise sequence."]

    # long record
    lines += ["", "## Long spectrum", ""]
    if "error" in long:
        lines.append(f"The 2^16-point record at {peak_level:g} dBFS failed: {long['error']}")
    else:
        tone = LONG_TONE * simulate.MODES["fast"]["clock"] / LONG_CYCLES
        lines += [f"One record of 2^16 decisions in the fast mode at {peak_level:g} dBFS, with the tone in bin "
                  f"{LONG_TONE} ({tone / 1e3:.1f} kHz, close to bin {simulate.TONE} of the 2^14 records), "
                  f"reads an SNDR of {long['sndr']:.2f} dB over the 500 kHz band.",
                  "", "![Long spectrum](sweep_spectrum.png)"]
    lines += ["", "![SNDR against level and delay](sweeps.png)", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/ctdsm.sim.model/spec/model/tt",
                        help="model run folder of one corner, with params_fast.json, params_slow.json and sndr.csv")
    parser.add_argument("--work", default="build/sweep", help="folder for the models and bitstreams")
    parser.add_argument("--out", default="doc", help="folder for sweeps.md and its figures")
    parser.add_argument("--jobs", type=int, default=2, help="simulator runs at a time")
    args = parser.parse_args(argv)
    try:
        params, bench, peak_level = load_run(args.run)
        swing = swing_limits()
        start = time.monotonic()
        levels, delays, long = sweep(params, peak_level, args.work, args.jobs)
        minutes = (time.monotonic() - start) / 60
    except (SweepError, simulate.ModelError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    corner = os.path.basename(os.path.normpath(args.run))
    os.makedirs(args.out, exist_ok=True)
    write_report(os.path.join(args.out, "sweeps.md"), args, params, bench, peak_level, levels, delays, long,
                 minutes, swing)
    draw_sweeps(levels, delays, peak_level, corner, args.run, os.path.join(args.out, "sweeps.png"))
    if "record" in long:
        draw_spectrum(long, peak_level, corner, args.run, os.path.join(args.out, "sweep_spectrum.png"))
    failures = sum("error" in point for point in [*levels.values(), *delays.values(), long])
    print(f"{failures} of {len(levels) + len(delays) + 1} runs failed; see {args.out}/sweeps.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
