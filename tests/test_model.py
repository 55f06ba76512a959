import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import ideal_loop  # noqa: E402
import simulate  # noqa: E402
from ctdsm_meas.sndr import sndr_db  # noqa: E402

CYCLES = 1 << 13


def ideal_sndr(level_db, delay=0.5, compensate=True):
    ramp = 2 * np.pi * simulate.TONE * (np.arange(CYCLES) + 0.5) / CYCLES
    bits = ideal_loop.simulate(10 ** (level_db / 20) * np.sin(ramp), 1.0, delay=delay, compensate=compensate)[0]
    return sndr_db(bits, simulate.TONE, simulate.OSR), bits


def model_sndr(tmp_path, level_db, delay=0.5, compensate=True):
    params = simulate.ideal_parameters(delay=delay, compensate=compensate)
    folder = str(tmp_path / f"d{delay}_{compensate}")
    model = simulate.compile_model(folder, params, measured=False)
    # the ideal loop holds its input through each cycle and has no reset
    bits, _ = simulate.run(model, folder, "x", amplitude=10 ** (level_db / 20), cycles=CYCLES,
                           settle=0, hold=True, reset=0)
    return sndr_db(bits, simulate.TONE, simulate.OSR), bits


# model with every circuit effect off against the ideal loop
def test_model_reproduces_ideal_loop(tmp_path):
    expected, ideal_bits = ideal_sndr(-3)
    found, model_bits = model_sndr(tmp_path, -3)
    assert abs(found - expected) < 0.3
    assert np.count_nonzero(model_bits != ideal_bits) < CYCLES // 100


def test_doubled_delay_without_compensation(tmp_path):
    ideal_loss = ideal_sndr(-6, 0.125, False)[0] - ideal_sndr(-6, 0.25, False)[0]
    model_loss = model_sndr(tmp_path, -6, 0.125, False)[0] - model_sndr(tmp_path, -6, 0.25, False)[0]
    assert ideal_loss > 1.0
    assert abs(model_loss - ideal_loss) < 0.3


# block figures into model parameters
BLOCKS = {"r_in_kohm": 25.0, "r_12_kohm": 26.0, "r_g_kohm": 290.0, "c1_pf": 12.0, "c2_pf": 6.0,
          "opamp1_a0_db": 60.0, "opamp1_gbw_mhz": 100.0, "opamp2_a0_db": 60.0, "opamp2_gbw_mhz": 100.0,
          "opamp1_slew_v_us": 80.0, "opamp2_slew_v_us": 60.0, "cc1_pf": 1.6, "cc2_pf": 0.32}
CORE = {"i_dac1_ua": 20.0, "i_dac2_ua": 4.0, "eld_frac": 0.5}
for _path in (1, 2):
    for _direction, _sign in (("rise", 1), ("fall", -1)):
        CORE[f"charge{_path}_{_direction}_single_pct"] = _sign * 100.0
        CORE[f"charge{_path}_{_direction}_repeat_pct"] = _sign * 100.0
NOISE = {"vn_fast_uv": 100.0, "vn_slow_uv": 100.0}


def test_charge_figures_become_gains():
    core = dict(CORE, charge1_rise_single_pct=98.0, charge1_rise_repeat_pct=97.0, charge2_fall_repeat_pct=-103.0)
    params = simulate.block_parameters("fast", BLOCKS, core, NOISE, 1.8)
    assert params["GAIN1_RISE"] == pytest.approx(0.98)
    assert params["GAIN1_FALL"] == pytest.approx(1.0)
    # a rise after a fall reads 1 % less: the fall delivers 1 % after the edge
    assert params["LATE1_FALL"] == pytest.approx(0.01)
    assert params["LATE1_RISE"] == pytest.approx(0.0)
    assert params["LATE2_RISE"] == pytest.approx(-0.03)
    assert params["GAIN2_FALL"] == pytest.approx(1.0)
    assert params["I_DAC1"] == pytest.approx(40e-6)
    assert params["NOISE_DENSITY"] == pytest.approx((100e-6) ** 2 / 499e3)
    slow = simulate.block_parameters("slow", BLOCKS, core, NOISE, 1.8)
    assert slow["NOISE_DENSITY"] == pytest.approx(4 * params["NOISE_DENSITY"], rel=0.01)


def test_virtual_ground_share():
    params = simulate.block_parameters("fast", BLOCKS, CORE, NOISE, 1.8)
    # 1.6 pF against 12 pF at 100 MHz over a 15.625 ns delay
    assert simulate.virtual_ground_share(params, 1) == pytest.approx(1.6 / (12 * 2 * math.pi * 100e6 * 15.625e-9))
    assert params["SLEW_1"] == pytest.approx(80e6)
    assert params["CC2"] == pytest.approx(0.32e-12)


def test_missing_block_figure_fails():
    core = dict(CORE)
    del core["charge2_rise_repeat_pct"]
    with pytest.raises(simulate.ModelError, match="charge2_rise_repeat_pct"):
        simulate.block_parameters("fast", BLOCKS, core, NOISE, 1.8)


def test_garbled_block_figure_fails():
    with pytest.raises(simulate.ModelError, match="not finite"):
        simulate.block_parameters("fast", dict(BLOCKS, c1_pf=math.nan), CORE, NOISE, 1.8)


def test_truncated_bitstream_fails(tmp_path):
    folder = str(tmp_path)
    model = simulate.compile_model(folder, simulate.ideal_parameters(), measured=False)
    simulate.run(model, folder, "x", level=0.25, cycles=1024, settle=16)
    bits = os.path.join(folder, "x.bits")
    with open(bits) as handle:
        lines = handle.readlines()
    with open(bits, "w") as handle:
        handle.writelines(lines[:-10])
    with pytest.raises(simulate.ModelError, match="not 1024 decisions"):
        simulate.read_bits(bits, 1024, "x")
