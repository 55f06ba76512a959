import math
import os
import sys

import numpy as np
import pytest
from scipy.signal import lfilter

from ctdsm_meas import folding
from ctdsm_meas.charge import MeasurementError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
from ideal_loop import simulate  # noqa: E402

RATE = 32e6
DELAY = 0.5
STEPS = 32
CYCLES = 4096
DRAWS = 16
SIGMA = 1e-6
BAND = np.geomspace(1e3, 500e3, 60)
PLATE = np.geomspace(1e3, 10e9, 500)


@pytest.fixture(scope="module")
def bits():
    return simulate(np.full(CYCLES + 65, 0.02), 1.0)[0][64:]


def time_domain(bits, samples):
    """In-band density of a_k n_k as a current, n_k the window integral of seeded samples."""
    step = 1 / (RATE * STEPS)
    changes = np.diff(bits) / 2
    window = samples[:, :len(changes) * STEPS].reshape(len(samples), len(changes), STEPS)
    charge = changes * window[:, :, :round(DELAY * STEPS)].sum(axis=2) * step
    periodogram = np.abs(np.fft.rfft(charge, axis=1)) ** 2 / len(changes)
    in_band = slice(1, len(changes) // 64 + 1)
    return 2 * RATE * periodogram[:, in_band].mean()


def white_density():
    # one-sided density of independent samples at the simulation step
    return 2 * SIGMA**2 / (RATE * STEPS)


def test_white_noise_folds_at_density_times_delay(bits):
    share = np.mean((np.diff(bits) / 2) ** 2)
    rule = DELAY * share * white_density()
    samples = np.random.default_rng(11).normal(0, SIGMA, (DRAWS, CYCLES * STEPS))
    spectrum = folding.change_spectrum(bits)
    folded = folding.folded_density(BAND, PLATE, np.full(len(PLATE), white_density()), RATE, DELAY,
                                    folding.bin_centers(len(spectrum)), spectrum)

    # 1024 in-band periodogram bins in all, so the estimate scatters by about 3 %
    assert folded == pytest.approx(np.full(len(BAND), rule), rel=0.01)
    assert time_domain(bits, samples) == pytest.approx(rule, rel=0.1)


def test_low_passed_noise_follows_the_time_domain(bits):
    corner = 5e6
    step = 1 / (RATE * STEPS)
    pole = math.exp(-2 * math.pi * corner * step)
    samples = np.random.default_rng(12).normal(0, SIGMA, (DRAWS, (CYCLES + 8) * STEPS))
    filtered = lfilter([1 - pole], [1, -pole], samples, axis=1)[:, 8 * STEPS:]

    # the sampled filter's own density, flat beyond the Nyquist frequency of the samples
    below = np.minimum(PLATE, RATE * STEPS / 2)
    density = white_density() * (1 - pole) ** 2 / np.abs(1 - pole * np.exp(-2j * np.pi * below * step)) ** 2
    spectrum = folding.change_spectrum(bits)
    folded = folding.folded_density(BAND, PLATE, density, RATE, DELAY, folding.bin_centers(len(spectrum)), spectrum)
    rule = DELAY * spectrum.sum() * white_density()

    measured = time_domain(bits, filtered)
    assert folded.mean() == pytest.approx(measured, rel=0.1)
    assert 0.05 < measured / rule < 0.2


def test_flicker_folds_twenty_db_below_the_rule(bits):
    density = white_density() * 1e6 / PLATE
    spectrum = folding.change_spectrum(bits)
    folded = folding.folded_density(BAND, PLATE, density, RATE, DELAY, folding.bin_centers(len(spectrum)), spectrum)
    rule = DELAY * spectrum.sum() * white_density() * 1e6 / BAND
    ratio_db = 10 * math.log10(np.trapezoid(folded, BAND) / np.trapezoid(rule, BAND))
    assert -30 < ratio_db < -20


def test_table_of_the_ideal_loop():
    path = os.path.join(ROOT, "bench", "change_spectra.txt")
    with open(path) as handle:
        assert "tools/ideal_loop.py" in handle.readline()
    centers, labels, power = folding.read_spectra(path)
    assert np.allclose(centers, folding.bin_centers(len(centers)))
    assert sorted(set(labels[:, 0])) == [0.765, 1.0, 1.265]

    # tools/ideal_loop.py --changes puts the highest change density near 0.75
    assert 0.7 < power.sum(axis=1).max() < 0.8


def write_table(path, rows, bins=16):
    lines = ["# test table", "rc dc " + " ".join(f"{center:.8g}" for center in folding.bin_centers(bins))]
    for number, share in enumerate(rows):
        lines.append(f"1 {number / 10:g} " + " ".join(f"{share / bins:.6e}" for _ in range(bins)))
    path.write_text("\n".join(lines) + "\n")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        folding.read_spectra(tmp_path / "none.txt")
    path = tmp_path / "table.txt"
    write_table(path, [0.5, 0.7])
    text = path.read_text()
    path.write_text(text.replace("e-02", "x-02", 1))
    with pytest.raises(MeasurementError, match="not numeric"):
        folding.read_spectra(path)
    path.write_text(text[: len(text) - 40])
    with pytest.raises(MeasurementError, match="fields"):
        folding.read_spectra(path)
    path.write_text(text.replace("rc dc", "rc", 1))
    with pytest.raises(MeasurementError, match="header"):
        folding.read_spectra(path)


def test_bad_plate_density_fails():
    centers = folding.bin_centers(16)
    power = np.full(16, 0.05)
    density = np.full(len(PLATE), 1e-24)
    with pytest.raises(MeasurementError, match="clocks"):
        folding.folded_density(BAND, PLATE[:300], density[:300], RATE, DELAY, centers, power)
    garbled = density.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        folding.folded_density(BAND, PLATE, garbled, RATE, DELAY, centers, power)
    with pytest.raises(MeasurementError, match="rising"):
        folding.folded_density(BAND, PLATE[::-1], density, RATE, DELAY, centers, power)
    with pytest.raises(MeasurementError, match="bin powers"):
        folding.folded_density(BAND, PLATE, density, RATE, DELAY, centers, power[:8])
    with pytest.raises(MeasurementError):
        folding.change_spectrum(np.ones(100))


# a run folder as the noise testbench writes it: white plates, flat transfers
PLATE_AMPS = 5e-12
R_IN = 25e3
C_C = (1.6e-12, 0.32e-12)
FILTER_VOLTS = 40e-6
KELVIN = 358.15


def write_columns(path, frequency, columns):
    names = ["frequency"] + list(columns)
    table = np.column_stack([frequency] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, rule_scale=1.0):
    plate = np.geomspace(1e3, 1e9, 301)
    totals = ["temperature 85", "delay 0.5", "weight 0.38"]
    for mode, (rate, top) in folding.MODES.items():
        band = np.geomspace(1e3, top, 541)
        write_columns(folder / f"noise_{mode}_gain.dat", band, {
            "mag(v(outp2,outn2))": np.full(len(band), 10.0),
            "mag(i(vmb1))": 2 * np.pi * band * C_C[0],
            "mag(i(vmb2))": 2 * np.pi * band * C_C[1]})
        write_columns(folder / f"noise_{mode}_vg1.dat", band, {"mag(v(outp2,outn2))": np.full(len(band), 10.0 * R_IN)})
        write_columns(folder / f"noise_{mode}_vg2.dat", band, {"mag(v(outp2,outn2))": np.full(len(band), 1e-3)})
        for number in (1, 2):
            write_columns(folder / f"noise_{mode}_plate{number}.dat", plate,
                          {"onoise_spectrum": np.full(len(plate), PLATE_AMPS)})
        rule = math.sqrt(0.38 * PLATE_AMPS**2 * R_IN**2 * (top - 1e3)) * rule_scale
        totals += [f"{mode} filter {FILTER_VOLTS}", f"{mode} rule {math.hypot(FILTER_VOLTS, rule)}"]
    (folder / "noise_totals.txt").write_text("\n".join(totals) + "\n")


@pytest.mark.parametrize("rows", [[0.5, 0.7], [0.7, 0.5]])
def test_run_folder_gives_known_figures(tmp_path, rows):
    write_table(tmp_path / "table.txt", rows)
    write_run(tmp_path)
    figures = folding.noise_figures(tmp_path, tmp_path / "table.txt")
    for mode, (rate, top) in folding.MODES.items():
        width = top - 1e3
        comp = math.sqrt(0.5 * 0.7 * PLATE_AMPS**2 * R_IN**2 * width)
        ktc = math.sqrt(16 * 0.7 * folding.BOLTZMANN * KELVIN * C_C[0] * rate * R_IN**2 * width)
        assert figures[f"vn_{mode}_filter_uv"] == pytest.approx(40.0, rel=1e-4)
        assert figures[f"vn_{mode}_comp_uv"] == pytest.approx(comp * 1e6, rel=0.01)
        assert figures[f"vn_{mode}_comp_inband_uv"] == pytest.approx(comp * 1e6 * math.sqrt(0.38 / 0.35), rel=0.01)
        assert figures[f"vn_{mode}_ktc_uv"] == pytest.approx(ktc * 1e6, rel=0.01)
        total = math.sqrt(FILTER_VOLTS**2 + comp**2 + ktc**2)
        assert figures[f"vn_{mode}_uv"] == pytest.approx(total * 1e6, rel=0.01)


def test_run_folder_with_a_missing_or_garbled_file_fails(tmp_path, capsys):
    write_table(tmp_path / "table.txt", [0.7])
    arguments = ["--spectra", str(tmp_path / "table.txt"), "--dir", str(tmp_path)]
    write_run(tmp_path)
    assert folding.main(arguments) == 0
    capsys.readouterr()

    (tmp_path / "noise_slow_plate2.dat").unlink()
    assert folding.main(arguments) == 1
    captured = capsys.readouterr()
    assert "noise_slow_plate2.dat" in captured.err and captured.out == ""

    write_run(tmp_path)
    totals = tmp_path / "noise_totals.txt"
    totals.write_text(totals.read_text().replace("fast rule", "fast rule rule"))
    assert folding.main(arguments) == 1
    assert capsys.readouterr().out == ""

    write_run(tmp_path)
    gain = tmp_path / "noise_fast_vg1.dat"
    gain.write_text(gain.read_text()[:-30])
    assert folding.main(arguments) == 1
    assert "fields" in capsys.readouterr().err


def test_rule_that_disagrees_with_the_plates_fails(tmp_path):
    write_table(tmp_path / "table.txt", [0.7])
    write_run(tmp_path, rule_scale=2.0)
    with pytest.raises(MeasurementError, match="in-band rule"):
        folding.noise_figures(tmp_path, tmp_path / "table.txt")
