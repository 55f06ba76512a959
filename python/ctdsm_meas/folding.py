"""Compensation charge noise, folded into the band by the loop's change sequence."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.signal import welch

from .charge import MeasurementError

BOLTZMANN = 1.380649e-23

# W(nu) is tabulated on this many points over half a clock frequency
GRID_POINTS = 2049

# the aliases must be read from the plate density up to this many clocks
ALIAS_CLOCKS = 8

# clock and channel of each mode
MODES = {"fast": (32e6, 500e3), "slow": (8e6, 125e3)}
BAND_START = 1e3

# the in-band rule from the plate spectra must agree this well with the deck's own
RULE_TOLERANCE = 0.05


def change_spectrum(bits, bins=64, segment=512):
    """Power of a_k = (y_k - y_(k-1)) / 2 in equal bins over 0 to half the clock.

    The powers add up to the share of change cycles, mean(a_k^2).
    """
    bits = np.asarray(bits, dtype=float)
    if len(bits) < 2 * segment + 1:
        raise MeasurementError(f"{len(bits)} decisions: need at least {2 * segment + 1}")
    if not np.all(np.abs(bits) == 1):
        raise MeasurementError("decisions must be +1 or -1")
    steps = np.diff(bits) / 2
    frequency, density = welch(steps, fs=1.0, window="hann", nperseg=segment, detrend=False)
    index = np.minimum((frequency * 2 * bins).astype(int), bins - 1)
    power = np.bincount(index, weights=density * frequency[1], minlength=bins)
    share = np.mean(steps**2)
    if share == 0:
        raise MeasurementError("the decision never changes")
    return power * share / power.sum()


def bin_centers(bins):
    return (np.arange(bins) + 0.5) / (2 * bins)


def read_spectra(path):
    """Change spectra table: bin centers, (rc, dc) of every row, and bin powers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from exc
    if not lines or lines[0][:2] != ["rc", "dc"]:
        raise MeasurementError(f"{path}: no header line starting with 'rc dc'")
    centers = _numbers(path, [lines[0][2:]], len(lines[0]) - 2)[0]
    table = _numbers(path, lines[1:], len(lines[0]))
    if len(centers) < 8 or len(table) == 0:
        raise MeasurementError(f"{path}: {len(centers)} bins and {len(table)} rows")
    if np.any(np.diff(centers) <= 0) or centers[0] <= 0 or centers[-1] >= 0.5:
        raise MeasurementError(f"{path}: bin centers must rise within 0 to 0.5 of the clock")
    power = table[:, 2:]
    if not np.all(np.isfinite(table)) or np.any(power < 0):
        raise MeasurementError(f"{path}: powers must be finite and not negative")
    share = power.sum(axis=1)
    if np.any(share <= 0) or np.any(share > 1 + 1e-6):
        raise MeasurementError(f"{path}: a row's powers must add up to a share of cycles")
    return centers, table[:, :2], power


def _numbers(path, rows, width):
    """Rows of fields as a float table, every row as wide as the header."""
    table = np.empty((len(rows), width))
    for number, row in enumerate(rows):
        if len(row) != width:
            raise MeasurementError(f"{path}: a row has {len(row)} fields, the header has {width}")
        try:
            table[number] = [float(field) for field in row]
        except ValueError as exc:
            raise MeasurementError(f"{path}: a row is not numeric") from exc
    return table


def _check_density(frequency, density, rate):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasurementError("plate density needs one value per frequency, at least two")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("plate density holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("plate density frequencies must be positive and rising")
    if np.any(density <= 0):
        raise MeasurementError("plate density must be positive")
    if frequency[-1] < ALIAS_CLOCKS * rate:
        raise MeasurementError(f"plate density ends at {frequency[-1]:.3g} Hz, "
                               f"short of {ALIAS_CLOCKS} clocks ({ALIAS_CLOCKS * rate:.3g} Hz)")
    return frequency, density


def aliased_density(nu, frequency, density, rate, delay):
    """W(nu): the plate density seen through the window at nu (cycles per clock), aliases summed.

    W = sum over l of delay sinc^2((nu + l) delay) S(|nu + l| rate), so that
    white noise gives W = S. Beyond the last frequency the density is taken as
    flat, and below the first one as the first value.
    """
    frequency, density = _check_density(frequency, density, rate)
    if not 0 < delay < 1:
        raise MeasurementError(f"window of {delay} of a period")
    terms = int(math.ceil(frequency[-1] / rate)) + 1
    offset = np.abs(np.asarray(nu, dtype=float)[:, None] + np.arange(-terms, terms + 1)[None, :])
    weight = delay * np.sinc(offset * delay) ** 2
    hertz = offset * rate
    inside = hertz <= frequency[-1]
    log_density = np.interp(np.log(np.maximum(hertz, frequency[0])), np.log(frequency), np.log(density))
    seen = np.where(inside, weight * np.exp(log_density), 0.0).sum(axis=1)
    rest = 1.0 - np.where(inside, weight, 0.0).sum(axis=1)
    return seen + rest * density[-1]


def folded_density(band, frequency, density, rate, delay, centers, power):
    """One-sided in-band density of the folded charge as a current, at each band frequency.

    A change cycle delivers the window integral of the plate noise times
    a_k = (y_k - y_(k-1)) / 2, and a_k has no power in band. So the band sees
    the plate density averaged over the spectrum of a_k, with every alias of
    the window counted, not the plate's in-band density. power is one change
    spectrum (bins) or several (rows by bins). White plate noise of density S
    folds to delay * mean(a_k^2) * S.
    """
    band = np.asarray(band, dtype=float)
    frequency, density = _check_density(frequency, density, rate)
    centers = np.asarray(centers, dtype=float)
    power = np.asarray(power, dtype=float)
    if power.shape[-1] != len(centers):
        raise MeasurementError(f"{power.shape[-1]} bin powers for {len(centers)} bins")
    if len(band) == 0 or band[0] <= 0 or band[-1] >= rate / 2:
        raise MeasurementError("band frequencies must lie between 0 and half the clock")
    if band[0] < frequency[0]:
        raise MeasurementError(f"plate density starts at {frequency[0]:.3g} Hz, above the band")
    grid = np.linspace(0.0, 0.5, GRID_POINTS)
    seen = aliased_density(grid, frequency, density, rate, delay)

    # W is even and repeats every clock, so every offset maps into 0 to 0.5
    def at(nu):
        return np.interp(np.abs(nu - np.round(nu)), grid, seen)

    shift = band[None, :] / rate
    average = 0.5 * (at(centers[:, None] - shift) + at(centers[:, None] + shift))
    return delay * power @ average


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, over frequency."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from exc
    if not header or header[0] != "frequency":
        raise MeasurementError(f"{path}: no header line starting with 'frequency'")
    table = _numbers(path, rows, len(header))
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return {name.lower(): table[:, k] for k, name in enumerate(header)}


def column(columns, name, path):
    if name not in columns:
        raise MeasurementError(f"{path}: column {name} is missing")
    return columns[name]


def read_totals(path):
    """The deck's scalars: temperature, delay, weight, and each mode's filter and rule totals."""
    wanted = {"temperature", "delay", "weight"} | {f"{mode} {part}" for mode in MODES for part in ("filter", "rule")}
    values = {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from exc
    for fields in lines:
        key = " ".join(fields[:-1])
        if key not in wanted or key in values:
            raise MeasurementError(f"{path}: unexpected or repeated line '{' '.join(fields)}'")
        try:
            values[key] = float(fields[-1])
        except ValueError as exc:
            raise MeasurementError(f"{path}: '{key}' is not numeric") from exc
        if not math.isfinite(values[key]):
            raise MeasurementError(f"{path}: '{key}' is not finite")
    missing = wanted - set(values)
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    return values


def mode_figures(folder, mode, totals, spectra):
    """Filter, folded compensation, in-band rule and kT/C_C of one mode, input-referred in V rms."""
    rate, top = MODES[mode]
    centers, labels, power = spectra
    delay = totals["delay"]

    def read(name, vector):
        path = os.path.join(folder, f"noise_{mode}_{name}.dat")
        columns = read_columns(path)
        return column(columns, "frequency", path), column(columns, vector, path)

    band, gain = read("gain", "mag(v(outp2,outn2))")
    for name in ("vg1", "vg2"):
        other, _ = read(name, "mag(v(outp2,outn2))")
        if len(other) != len(band) or not np.allclose(other, band, rtol=1e-6):
            raise MeasurementError(f"noise_{mode}_{name}.dat is not on the gain's frequencies")
    if not (np.isclose(band[0], BAND_START, rtol=1e-3) and np.isclose(band[-1], top, rtol=1e-3)):
        raise MeasurementError(
            f"noise_{mode}_gain.dat spans {band[0]:.4g} to {band[-1]:.4g} Hz, not the {mode} channel")
    if np.any(gain <= 0):
        raise MeasurementError(f"noise_{mode}_gain.dat: no gain")

    # squared transfer from a differential virtual-ground current to the input
    transfers = [(read(name, "mag(v(outp2,outn2))")[1] / gain) ** 2 for name in ("vg1", "vg2")]

    # C_C from the current through the spare copy's held plates at 1 V
    capacitance = []
    for path_number in (1, 2):
        current = read("gain", f"mag(i(vmb{path_number}))")[1]
        farads = current / (2 * np.pi * band)
        if np.any(farads <= 0) or np.ptp(farads) > 0.01 * np.mean(farads):
            raise MeasurementError(f"noise_{mode}_gain.dat: C_C{path_number} is not a capacitor")
        capacitance.append(float(np.mean(farads)))

    folded = np.zeros((len(power), len(band)))
    rule = np.zeros(len(band))
    for number, transfer in enumerate(transfers, start=1):
        frequency, spectrum = read(f"plate{number}", "onoise_spectrum")
        density = spectrum**2
        folded += folded_density(band, frequency, density, rate, delay, centers, power) * transfer
        rule += totals["weight"] * np.exp(np.interp(np.log(band), np.log(frequency), np.log(density))) * transfer

    # The paths are added in power although they share the bias chain. In band
    # path 2 reaches the input through integrator 1, in quadrature with path 1,
    # and the check against the deck's rule, which keeps the correlation, covers it.
    comp = np.sqrt(np.trapezoid(folded, band, axis=1))
    worst = int(np.argmax(comp))
    rule_total = math.sqrt(max(totals[f"{mode} rule"] ** 2 - totals[f"{mode} filter"] ** 2, 0.0))
    rule_here = math.sqrt(np.trapezoid(rule, band))
    if not abs(rule_here - rule_total) <= RULE_TOLERANCE * rule_total:
        raise MeasurementError(
            f"{mode}: the in-band rule reads {rule_here * 1e6:.2f} uV from the plate spectra and "
            f"{rule_total * 1e6:.2f} uV in the deck")

    # Every cycle starts with a clear, so a change cycle delivers its clear
    # residue less its dump residue, independently of the cycle before. That is
    # 16 rho k T C_C fs as a differential current, at the table's highest rho.
    share = float(power.sum(axis=1).max())
    kelvin = totals["temperature"] + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"temperature of {totals['temperature']} C")
    ktc = math.sqrt(sum(16 * share * BOLTZMANN * kelvin * farads * rate * np.trapezoid(transfer, band)
                        for farads, transfer in zip(capacitance, transfers)))

    alone = totals[f"{mode} filter"]
    print(f"{mode}: worst change spectrum at RC {labels[worst, 0]:g} and DC {labels[worst, 1]:g} "
          f"(folded {comp[worst] / rule_total:.3f} of the in-band rule in amplitude), in-band rule "
          f"{rule_total * 1e6:.2f} uV in the deck and {rule_here * 1e6:.2f} uV from the plates, "
          f"kT/C_C at change density {share:.3f} with C_C {capacitance[0] * 1e12:.3f} and "
          f"{capacitance[1] * 1e12:.3f} pF", file=sys.stderr)
    return {
        "filter": alone,
        "comp": float(comp[worst]),
        "comp_inband": rule_total,
        "ktc": ktc,
        "total": math.sqrt(alone**2 + comp[worst] ** 2 + ktc**2),
    }


def noise_figures(folder, spectra_path):
    spectra = read_spectra(spectra_path)
    totals = read_totals(os.path.join(folder, "noise_totals.txt"))
    figures = {}
    for mode in MODES:
        parts = mode_figures(folder, mode, totals, spectra)
        for part in ("filter", "comp", "comp_inband", "ktc"):
            figures[f"vn_{mode}_{part}_uv"] = parts[part] * 1e6
        figures[f"vn_{mode}_uv"] = parts["total"] * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of the noise testbench, compensation folded")
    parser.add_argument("--spectra", required=True, help="change spectra table of the ideal loop")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("no run folder: set SIGNOFF_DIR or give --dir")
        figures = noise_figures(folder, args.spectra)
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
