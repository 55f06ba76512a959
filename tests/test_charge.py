import numpy as np
import pytest

from ctdsm_meas import charge

PERIOD = 31.25e-9
CURRENT = 20e-6
POINTS = 400


def synthetic(bits, delay=0.5, gain=1.0, extra=None, rise_gain=None, repeat_gain=None):
    """Clock, decision and port currents of an ideal DAC with tracking compensation.

    The DAC keeps the old decision for delay*PERIOD after each rising edge; the
    compensation puts back gain times the lost area as a square pulse before the
    next edge. extra maps a cycle to a charge added there, in units of I*T.
    """
    sample = np.arange(len(bits) * POINTS + 1)
    time = sample * PERIOD / POINTS
    phase = (sample % POINTS) / POINTS
    cycle = np.minimum(sample // POINTS, len(bits) - 1)
    new = np.array(bits)[cycle]
    old = np.array([bits[0]] + list(bits[:-1]))[cycle]
    dac = np.where(phase < delay, old, new) * CURRENT
    window = (phase >= delay) & (phase < 0.95)
    pulse = np.where(window, (new - old) * CURRENT * delay / (0.95 - delay), 0.0)
    scale = np.full(len(bits), gain)
    if rise_gain is not None:
        scale = np.where(np.array(bits) > 0, rise_gain, gain)
    if repeat_gain is not None:
        bits_array = np.array(bits)
        changed = np.concatenate(([False], bits_array[1:] != bits_array[:-1]))
        repeat = changed & np.concatenate(([False], changed[:-1]))
        scale = np.where(repeat, repeat_gain, scale)
    comp = pulse * scale[cycle]
    if extra:
        for index, amount in extra.items():
            inside = (cycle == index) & (phase >= 0.2) & (phase < 0.3)
            comp = comp + np.where(inside, amount * CURRENT / 0.1, 0.0)
    clock = np.where(phase < 0.65, 1.8, 0.0)
    clock[0] = 0.0
    d_level = np.where(phase < delay, old, new)
    waves = {"time": time, "v(clk)": clock, "v(d)": np.where(d_level > 0, 1.8, 0.0)}

    # DAC gate line and steering lines, each window as long as the DAC delay
    flips = np.cumsum(np.concatenate(([0], np.array(bits[1:]) != np.array(bits[:-1]))))
    waves["dac_edge"] = np.where((flips[cycle] - (phase < delay) * (new != old)) % 2 == 1, 1.8, 0.0)
    open_line = (new != old) & (phase >= 0.05) & (phase < 0.05 + delay)
    for path in (1, 2):
        waves[f"chp{path}"] = np.where(open_line & (new > 0), 0.0, 1.8)
        waves[f"chn{path}"] = np.where(open_line & (new < 0), 0.0, 1.8)

    # meters: running integral of each side's current, one volt per picocoulomb
    step = PERIOD / POINTS
    for number, share in ((1, 1.0), (2, 0.2)):
        side = share * (dac + comp)
        reading = np.concatenate(([0.0], np.cumsum((side[1:] + side[:-1]) / 2 * step))) / 1e-12
        waves[f"v(q{number}p)"] = -reading
        waves[f"v(q{number}n)"] = reading
    return waves


BITS = [1, -1, 1, -1, -1, 1, -1, 1, 1, 1, 1, -1, -1, -1, -1, -1, -1, 1, 1, 1] * 2


def test_exact_compensation_gives_small_error():
    figures = charge.core_figures(synthetic(BITS), start=0)
    assert figures["charge_err_pct"] < 0.5
    assert figures["i_dac1_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["i_dac2_ua"] == pytest.approx(4.0, rel=1e-3)


def test_double_compensation_is_caught():
    figures = charge.core_figures(synthetic(BITS, gain=2.0), start=0)
    assert figures["charge1_err_pct"] == pytest.approx(100.0, abs=1.0)
    assert figures["charge_err_pct"] > 5.0


def test_error_follows_the_delay():
    figures = charge.core_figures(synthetic(BITS, delay=0.3, gain=1.1), start=0)
    assert figures["charge1_err_pct"] == pytest.approx(0.1 * 2 * 0.3 * 100.0, abs=0.3)


def test_sign_swapped_compensation_is_caught():
    figures = charge.core_figures(synthetic(BITS, gain=-1.0), start=0)
    assert figures["charge1_err_pct"] == pytest.approx(200.0, abs=1.0)


def test_worst_cycle_in_either_order():
    early = charge.core_figures(synthetic(BITS, extra={5: 0.03, 30: -0.07}), start=0)
    late = charge.core_figures(synthetic(BITS, extra={5: -0.07, 30: 0.03}), start=0)
    assert early["charge1_err_pct"] == pytest.approx(7.0, abs=0.2)
    assert late["charge1_err_pct"] == pytest.approx(7.0, abs=0.2)


def test_rising_and_falling_charges_apart():
    figures = charge.core_figures(synthetic(BITS, gain=1.0, rise_gain=1.02), start=0)
    assert figures["charge1_rise_pct"] == pytest.approx(102.0, abs=0.2)
    assert figures["charge1_fall_pct"] == pytest.approx(-100.0, abs=0.2)
    assert figures["charge1_skew_pct"] == pytest.approx(1.0, abs=0.1)


def test_changes_after_changes_apart():
    figures = charge.core_figures(synthetic(BITS, repeat_gain=0.97), start=0)
    # an isolated change restores the whole area, a repeated one 97 % of it
    lost = 2 * 0.5 * 0.03 * 100.0
    assert figures["charge1_rise_single_pct"] == pytest.approx(100.0, abs=0.2)
    assert figures["charge1_fall_single_pct"] == pytest.approx(-100.0, abs=0.2)
    assert figures["charge1_rise_repeat_pct"] == pytest.approx(100.0 - lost, abs=0.2)
    assert figures["charge1_fall_repeat_pct"] == pytest.approx(-100.0 + lost, abs=0.2)


def test_whole_pattern_periods_only():
    waves = synthetic(BITS + BITS[:7])
    figures = charge.core_figures(waves, start=0, pattern=20)
    assert figures["cycles"] == 40
    with pytest.raises(charge.MeasurementError):
        charge.core_figures(synthetic(BITS[:19]), start=0, pattern=20)


def test_cycles_before_the_window_set_the_kind_of_change():
    # the window's only rise after a change is its first cycle
    pattern = [1, -1, 1, -1, -1, -1, -1, 1, 1, 1, 1, 1]
    figures = charge.core_figures(synthetic(pattern * 3, repeat_gain=0.97), start=14, pattern=12)
    assert figures["cycles"] == 12
    assert figures["charge1_rise_repeat_pct"] == pytest.approx(97.0, abs=0.2)
    assert figures["charge1_rise_single_pct"] == pytest.approx(100.0, abs=0.2)


def test_missing_kind_of_change_fails():
    with pytest.raises(charge.MeasurementError, match="repeat"):
        charge.core_figures(synthetic([1, 1, -1, -1, -1, 1, 1, 1] * 3), start=0)


def write(path, waves, rows=None):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table[:rows]:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_file_round_trip(tmp_path):
    path = tmp_path / "core.dat"
    write(path, synthetic(BITS))
    assert charge.main(["--data", str(path), "--start", "0"]) == 0


def test_truncated_file_fails(tmp_path, capsys):
    path = tmp_path / "core.dat"
    write(path, synthetic(BITS))
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    assert charge.main(["--data", str(path), "--start", "0"]) == 1
    assert "fields" in capsys.readouterr().err


def test_repeated_times_keep_the_last_row(tmp_path):
    path = tmp_path / "core.dat"
    waves = synthetic(BITS)
    write(path, waves)
    lines = path.read_text().splitlines()
    first = lines[41].split()
    lines.insert(41, " ".join([first[0]] + ["9.0e+00"] * (len(first) - 1)))
    path.write_text("\n".join(lines) + "\n")
    read = charge.read_wrdata(path)
    assert len(read["time"]) == len(waves["time"])
    assert np.all(np.diff(read["time"]) > 0)
    assert charge.main(["--data", str(path), "--start", "0"]) == 0


def test_time_going_back_fails(tmp_path, capsys):
    path = tmp_path / "core.dat"
    write(path, synthetic(BITS))
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    assert charge.main(["--data", str(path), "--start", "0"]) == 1
    assert "time goes back" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "core.dat"
    write(path, synthetic(BITS))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert charge.main(["--data", str(path), "--start", "0"]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_missing_column_and_missing_file_fail(tmp_path, capsys):
    waves = synthetic(BITS)
    del waves["v(q2n)"]
    path = tmp_path / "core.dat"
    write(path, waves)
    assert charge.main(["--data", str(path), "--start", "0"]) == 1
    assert "v(q2n)" in capsys.readouterr().err
    assert charge.main(["--data", str(tmp_path / "none.dat")]) == 1


def test_short_record_fails():
    with pytest.raises(charge.MeasurementError):
        charge.core_figures(synthetic(BITS[:4]), start=0)
