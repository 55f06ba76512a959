"""Compile and run the real-number model in Icarus, and its parameters from block figures."""

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
from ctdsm_meas.charge import MeasurementError  # noqa: E402
from ctdsm_meas.sndr import sndr_db  # noqa: E402

SOURCES = ["integrator.sv", "dac.sv", "resonator.sv", "comparator.sv", "loop_delay.sv",
           "input_noise.sv", "compensation.sv", "clg.sv", "ctdsm_model.sv", "model_tb.sv"]

MODES = {"fast": {"rate": 1, "clock": 32e6, "band": 500e3},
         "slow": {"rate": 0, "clock": 8e6, "band": 125e3}}
STEPS = 32
HIGH = 0.65
OSR = 32
TONE = 37
LEVELS_DB = (-6, -5, -4, -3, -2, -1)

# The input noise's seed in every record of the model bench
NOISE_SEED = 1

# Estimates, not simulated: the dump's time constant with R_C, the switch and
# the virtual ground, and the comparator's offset (a bound on its mismatch).
TAU = 2.9e-9
OFFSET = 0.01

# ideal loop of tools/ideal_loop.py in the model's terms
IDEAL = {"R_IN": 25e3, "R_12": 26.04e3, "R_G": 289.5e3, "C1": 12e-12, "C2": 6e-12,
         "I_DAC1": 1 / 25e3, "I_DAC2": 1 / 125e3, "A0_1": 1e12, "GBW_1": 1e15, "A0_2": 1e12,
         "GBW_2": 1e15, "SLEW_1": 1e15, "SLEW_2": 1e15, "CC1": 0.0, "CC2": 0.0, "VMAX": 1e3, "TAU": 0.08 / 32e6, "OFFSET": 0.0, "NOISE_DENSITY": 0.0}

GAINS = [f"GAIN{path}_{direction}" for path in (1, 2) for direction in ("RISE", "FALL")]
LATES = [f"LATE{path}_{direction}" for path in (1, 2) for direction in ("RISE", "FALL")]
FIGURE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+)$")


class ModelError(Exception):
    pass


def ideal_parameters(clock=32e6, delay=0.5, compensate=True):
    params = dict(IDEAL, PERIOD=1 / clock, DELAY=delay, COMPENSATE=compensate)
    params.update({name: 1.0 for name in GAINS})
    params.update({name: 0.0 for name in LATES})
    return params


def block_parameters(mode, blocks, core, noise, vdd):
    """Model parameters of one mode from the figures of its block runs.

    The core's charge figures are the charge of a change cycle in percent of the
    ideal NRZ charge, counted between rising edges. An isolated change of one
    direction gives the compensation's own gain, its error e put on the
    compensation, whose share of the charge is 2 t_d: 1 + e / (2 t_d). A change
    after a change of the other direction reads less by what that change
    delivers after the edge (its dump runs past the edge and its residue
    outlasts the clear), which is the late part of the other direction.
    """
    setting = MODES[mode]
    try:
        params = {
            "PERIOD": 1 / setting["clock"],
            "DELAY": 0.5,
            "R_IN": blocks["r_in_kohm"] * 1e3,
            "R_12": blocks["r_12_kohm"] * 1e3,
            "R_G": blocks["r_g_kohm"] * 1e3,
            "C1": blocks["c1_pf"] * 1e-12,
            "C2": blocks["c2_pf"] * 1e-12,
            "A0_1": 10 ** (blocks["opamp1_a0_db"] / 20),
            "GBW_1": blocks["opamp1_gbw_mhz"] * 1e6,
            "A0_2": 10 ** (blocks["opamp2_a0_db"] / 20),
            "GBW_2": blocks["opamp2_gbw_mhz"] * 1e6,
            "SLEW_1": blocks["opamp1_slew_v_us"] * 1e6,
            "SLEW_2": blocks["opamp2_slew_v_us"] * 1e6,
            "CC1": blocks["cc1_pf"] * 1e-12,
            "CC2": blocks["cc2_pf"] * 1e-12,
            "I_DAC1": 2 * core["i_dac1_ua"] * 1e-6,
            "I_DAC2": 2 * core["i_dac2_ua"] * 1e-6,
            # output stage leaves about 0.25 V to each rail
            "VMAX": vdd - 0.5,
            "TAU": TAU,
            "OFFSET": OFFSET,
            "COMPENSATE": True,
            "NOISE_DENSITY": (noise[f"vn_{mode}_uv"] * 1e-6) ** 2 / (setting["band"] - 1e3),
        }
        delay = core["eld_frac"]
        for path in (1, 2):
            for direction, other in (("rise", "fall"), ("fall", "rise")):
                single = abs(core[f"charge{path}_{direction}_single_pct"]) / 100
                params[f"GAIN{path}_{direction.upper()}"] = 1 + (single - 1) / (2 * delay)
                late = (abs(core[f"charge{path}_{other}_single_pct"])
                        - abs(core[f"charge{path}_{other}_repeat_pct"])) / 100
                params[f"LATE{path}_{direction.upper()}"] = late / (2 * delay)
    except KeyError as exc:
        raise ModelError(f"block figure {exc.args[0]} is missing") from exc
    for name, value in params.items():
        if not math.isfinite(float(value)):
            raise ModelError(f"parameter {name} is not finite ({value})")
    return params


def virtual_ground_share(params, path):
    """Share of a change's window charge that stays on C_C when its dump ends
    at the virtual ground. With the path's DAC current I into the integrator,
    the single-pole op-amp holds vg at I / (C 2 pi GBW), and the window holds
    2 I t_d, so the share is C_C / (C 2 pi GBW t_d)."""
    capacitor = params["C1"] if path == 1 else params["C2"]
    gbw = params["GBW_1"] if path == 1 else params["GBW_2"]
    return params[f"CC{path}"] / (capacitor * 2 * math.pi * gbw * params["DELAY"] * params["PERIOD"])


def header(params, steps=STEPS, measured=True):
    """params.svh for model_tb.sv. With measured gains, each is raised by the
    model's own residue at the next edge and by what its dump leaves at the
    virtual ground, so that a class delivers the charge the core testbench
    measured with the modulator's input at rest."""
    delay_steps = round(params["DELAY"] * steps)
    if not 1 <= delay_steps < round(HIGH * steps):
        raise ModelError(f"delay {params['DELAY']} is outside the clock's high phase")
    keep = math.exp(-params["PERIOD"] / steps / params["TAU"])
    residue = keep ** (steps - delay_steps) if measured else 0.0
    lines = [f"localparam real PERIOD = {params['PERIOD']!r};",
             f"localparam integer STEPS = {steps};",
             f"localparam integer HIGH_STEPS = {round(HIGH * steps)};",
             f"localparam integer DELAY_STEPS = {delay_steps};",
             f"localparam bit COMPENSATE = 1'b{int(bool(params['COMPENSATE']))};",
             f"localparam integer NOISE_SEED = {int(params.get('NOISE_SEED', NOISE_SEED))};"]
    for name in ("R_IN", "R_12", "R_G", "C1", "C2", "I_DAC1", "I_DAC2", "A0_1", "GBW_1", "A0_2",
                 "GBW_2", "SLEW_1", "SLEW_2", "CC1", "CC2", "VMAX", "TAU", "OFFSET", "NOISE_DENSITY"):
        lines.append(f"localparam real {name} = {float(params[name])!r};")
    for name in GAINS:
        kept = virtual_ground_share(params, int(name[4])) if measured else 0.0
        lines.append(f"localparam real {name} = {params[name] / (1 - residue) / (1 - kept)!r};")
    for name in LATES:
        lines.append(f"localparam real {name} = {float(params[name])!r};")
    return "\n".join(lines) + "\n"


def compile_model(folder, params, steps=STEPS, measured=True):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "params.svh"), "w") as handle:
        handle.write(header(params, steps, measured))
    folder = os.path.abspath(folder)
    target = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-I", folder, "-o", target] + [os.path.join(HERE, name) for name in SOURCES]
    # Icarus looks for an include in its working folder first
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run(model, folder, name, amplitude=0.0, level=0.0, cycles=1 << 14, settle=256, hold=False, reset=4,
        tone=TONE):
    """One record: the bitstream as +-1 and the figures the testbench prints."""
    bits = os.path.join(folder, f"{name}.bits")
    command = ["vvp", "-n", model, f"+amplitude={amplitude!r}", f"+level={level!r}", f"+tone={tone}",
               f"+cycles={cycles}", f"+settle={settle}", f"+hold={int(hold)}", f"+reset={reset}",
               f"+bits={bits}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or "error" in result.stdout.lower():
        raise ModelError(f"vvp failed on {name}: {result.stdout.strip()} {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    record = read_bits(bits, cycles, name)
    for needed in ("bit_mean", "change_share", "x1_peak_v", "x2_peak_v"):
        if needed not in figures:
            raise ModelError(f"the model printed no {needed} for {name}")
    return 2.0 * record - 1.0, figures


def read_bits(path, cycles, name):
    try:
        record = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as exc:
        raise ModelError(f"cannot read the bitstream of {name}: {exc}") from exc
    if record.shape != (cycles,) or not np.isin(record, (0, 1)).all():
        raise ModelError(f"bitstream of {name} is not {cycles} decisions")
    return record


def sndr_sweep(model, folder, mode, levels=LEVELS_DB, cycles=1 << 14):
    """SNDR at each input level in dBFS, full scale being 1 V differential."""
    table = []
    for level in levels:
        bits, figures = run(model, folder, f"{mode}_{level:+g}dB", amplitude=10 ** (level / 20), cycles=cycles)
        try:
            sndr = sndr_db(bits, TONE, OSR)
        except MeasurementError as exc:
            raise ModelError(f"{mode} at {level} dBFS: {exc}") from exc
        table.append((level, sndr, figures["x1_peak_v"], figures["x2_peak_v"]))
    return table
