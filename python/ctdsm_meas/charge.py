"""Feedback charge per clock cycle, from the charge meters of the core testbench.

Each cycle runs from one rising CLK edge to the next. Its charge on a path is the
change of the differential meter reading (n side minus p side, halved) over the
cycle. A meter holds the integral of the DAC port and compensation port currents
of one side, taken by the simulator itself, because the trapezoids of a gear
run's sparse timepoints miss up to 1.5 % of the charge. The charge is positive
for a decision of 1. The ideal NRZ charge is the DAC's own steady current times
the period. We take the steady current as the median over cycles whose decision
changed neither in that cycle nor in the one before, so that one bad cycle
cannot move the reference.
"""

import argparse
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


COLUMNS = ("time", "v(clk)", "v(d)")
PATHS = {1: ("v(q1p)", "v(q1n)"), 2: ("v(q2p)", "v(q2n)")}

# meter capacitance, so one volt is one picocoulomb
METER_FARADS = 1e-12


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from exc
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no header line starting with 'time'")
    data = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} fields, the header has {len(header)}")
        try:
            data.append([float(field) for field in row])
        except ValueError as exc:
            raise MeasurementError(f"{path}: line {number} is not numeric") from exc
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    table = np.array(data)
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time goes back")

    # Steps shorter than the printed digits repeat a time. Only the last row
    # of such a run is kept, since the simulator moved on from it.
    table = table[np.append(steps > 0, True)]
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two distinct times")
    return {name.lower(): table[:, k] for k, name in enumerate(header)}


def crossings(time, volts, threshold, falling=False):
    """Times where the waveform rises (or falls) through the threshold, linearly interpolated."""
    above = volts >= threshold
    step = above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:]
    index = np.nonzero(step)[0]
    frac = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + frac * (time[index + 1] - time[index])


def decisions(time, volts, edges, threshold, late=0.9):
    """Decision in force late in each cycle: +1 or -1 per interval between edges."""
    sample = edges[:-1] + late * np.diff(edges)
    return np.where(np.interp(sample, time, volts) >= threshold, 1, -1)


def path_errors(charge, decision, period, history=0):
    """Per-cycle error of the charge against the ideal NRZ charge, in percent.

    Returns a dict with the steady current, the error of each cycle, the signed
    charge of rising and falling decisions, and the same split by whether the
    cycle before changed too ("repeat") or not ("single"). The first history
    cycles only tell whether the cycles after them changed.
    """
    charge = np.asarray(charge, dtype=float)
    decision = np.asarray(decision)
    if len(charge) != len(decision) or len(charge) < 3:
        raise MeasurementError("need at least three cycles with a decision each")
    change = np.concatenate(([False], decision[1:] != decision[:-1]))
    settled = ~change & np.concatenate(([False], ~change[:-1]))
    settled[0] = False
    counted = np.arange(len(charge)) >= history
    change &= counted
    settled &= counted
    if not settled.any():
        raise MeasurementError("no cycle with a steady decision, so no steady DAC current")
    if not change[1:].any():
        raise MeasurementError("no cycle in which the decision changed")
    steady = np.median(np.abs(charge[settled]) / period[settled])
    ideal = steady * period
    error = 100.0 * (charge - decision * ideal) / ideal
    share = 100.0 * charge / ideal
    rise = change & (decision > 0)
    fall = change & (decision < 0)
    result = {
        "steady": steady,
        "error": error,
        "worst": float(np.max(np.abs(error[max(history, 1):]))),
        "rise": float(np.mean(share[rise])) if rise.any() else float("nan"),
        "fall": float(np.mean(share[fall])) if fall.any() else float("nan"),
    }
    result["skew"] = (result["rise"] + result["fall"]) / 2

    # a cycle joins a class only where the two decisions before it are known
    changed = np.concatenate(([False], decision[1:] != decision[:-1]))
    after_change = np.concatenate(([False], changed[:-1]))
    known = np.arange(len(charge)) >= 2
    for direction, mask in (("rise", rise), ("fall", fall)):
        for kind, before in (("single", ~after_change), ("repeat", after_change)):
            chosen = mask & before & known
            if not chosen.any():
                raise MeasurementError(f"no {direction} change cycle of kind {kind}")
            result[f"{direction}_{kind}"] = float(np.mean(share[chosen]))
    return result


def measured_cycles(waves, start, pattern=None):
    """Clock edges, history, threshold and decisions of the cycles a figure uses.

    The first cycle used starts at the clock edge nearest start periods from
    time zero, since edges during the supply ramp may or may not be seen. With a
    pattern length, only whole periods of the comparator pattern count.
    """
    for name in COLUMNS:
        if name not in waves:
            raise MeasurementError(f"column {name} is missing")
    time = waves["time"]
    clock = waves["v(clk)"]
    swing = np.max(clock) - np.min(clock)
    if swing < 0.5:
        raise MeasurementError("the clock does not switch")
    threshold = np.min(clock) + swing / 2
    edges = crossings(time, clock, threshold)
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} clock edges in the record")
    first = int(np.count_nonzero(edges <= (start - 0.5) * np.median(np.diff(edges))))
    history = min(first, 2)
    edges = edges[first - history:]
    if len(edges) - history < 5:
        raise MeasurementError(f"only {len(edges) - history} clock edges after cycle {start}")
    if pattern:
        whole = (len(edges) - history - 1) // pattern * pattern
        if whole == 0:
            raise MeasurementError(f"fewer than {pattern} cycles after cycle {start}")
        edges = edges[:history + whole + 1]
    decision = decisions(time, waves["v(d)"], edges, threshold)
    return edges, history, threshold, decision


def core_figures(waves, start, pattern=None):
    """Figures of the core testbench from its wrdata columns."""
    for name in PATHS[1] + PATHS[2]:
        if name not in waves:
            raise MeasurementError(f"column {name} is missing")
    edges, history, threshold, decision = measured_cycles(waves, start, pattern)
    time = waves["time"]
    period = np.diff(edges)
    figures = {"cycles": len(period) - history}
    for number, (meter_p, meter_n) in PATHS.items():
        reading = (waves[meter_n] - waves[meter_p]) / 2 * METER_FARADS
        result = path_errors(np.diff(np.interp(edges, time, reading)), decision, period, history)
        figures[f"charge{number}_err_pct"] = result["worst"]
        figures[f"charge{number}_rise_pct"] = result["rise"]
        figures[f"charge{number}_fall_pct"] = result["fall"]
        figures[f"charge{number}_skew_pct"] = result["skew"]
        for direction in ("rise", "fall"):
            for kind in ("single", "repeat"):
                figures[f"charge{number}_{direction}_{kind}_pct"] = result[f"{direction}_{kind}"]
        figures[f"i_dac{number}_ua"] = result["steady"] * 1e6
    figures["charge_err_pct"] = max(figures["charge1_err_pct"], figures["charge2_err_pct"])
    figures["charge_skew_pct"] = max(abs(figures["charge1_skew_pct"]), abs(figures["charge2_skew_pct"]))
    return figures


# Steering gate lines of each path, by the direction of the change they serve.
# A PMOS steering switch is on while its line is below mid-supply.
WINDOW_LINES = {1: {"rise": "chp1", "fall": "chn1"}, 2: {"rise": "chp2", "fall": "chn2"}}
DAC_EDGE = "dac_edge"


def first_in(times, begin, end):
    """The first of the sorted times inside [begin, end), or None."""
    k = np.searchsorted(times, begin)
    if k < len(times) and times[k] < end:
        return times[k]
    return None


def window_figures(waves, start, pattern=None):
    """Window length of each path against the DAC delay, over the change cycles.

    The DAC delay of a cycle runs from its rising CLK edge to the first crossing
    of the DAC gate line through mid-supply. A window runs from the steering
    line's fall through mid-supply after that CLK edge to its next rise, both
    inside the cycle. The excess is the window less the DAC delay of the same
    cycle, in ns.
    """
    names = [DAC_EDGE] + [line for lines in WINDOW_LINES.values() for line in lines.values()]
    for name in names:
        if name not in waves:
            raise MeasurementError(f"column {name} is missing")
    edges, history, threshold, decision = measured_cycles(waves, start, pattern)
    time = waves["time"]
    change = np.concatenate(([False], decision[1:] != decision[:-1]))
    change[:max(history, 1)] = False
    if not change.any():
        raise MeasurementError("no cycle in which the decision changed")

    # crossings of every line, each direction: [rises, falls]
    lines = {name: [crossings(time, waves[name], threshold, falling) for falling in (False, True)]
             for name in names}

    delays = []
    windows = {(number, direction): [] for number in WINDOW_LINES for direction in ("rise", "fall")}
    for index in np.nonzero(change)[0]:
        begin, end = edges[index], edges[index + 1]
        edge = [first_in(times, begin, end) for times in lines[DAC_EDGE]]
        edge = [value for value in edge if value is not None]
        if not edge:
            raise MeasurementError(f"no DAC edge in the change cycle at {begin * 1e9:.2f} ns")
        delay = min(edge) - begin
        direction = "rise" if decision[index] > 0 else "fall"
        for number, line_of in WINDOW_LINES.items():
            rises, falls = lines[line_of[direction]]
            on = first_in(falls, begin, end)
            off = None if on is None else first_in(rises, on, end)
            if on is None or off is None:
                raise MeasurementError(
                    f"path {number} has no whole window on {line_of[direction]} in the change cycle "
                    f"at {begin * 1e9:.2f} ns")
            windows[(number, direction)].append((off - on, off - on - delay))
        delays.append(delay)

    figures = {"dac_delay_ns": float(np.mean(delays)) * 1e9}
    for number in WINDOW_LINES:
        both = windows[(number, "rise")] + windows[(number, "fall")]
        figures[f"window{number}_ns"] = float(np.mean([length for length, _ in both])) * 1e9
        figures[f"window{number}_excess_ns"] = float(np.mean([excess for _, excess in both])) * 1e9
        for direction in ("rise", "fall"):
            found = windows[(number, direction)]
            if not found:
                raise MeasurementError(f"no {direction} change cycle for the path {number} window")
            figures[f"window{number}_{direction}_excess_ns"] = float(np.mean([excess for _, excess in found])) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge per cycle of the core testbench")
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/core.dat)")
    parser.add_argument("--start", type=int, default=12, help="clock cycle of the first edge used")
    parser.add_argument("--pattern", type=int, default=None, help="cycles in one period of the input pattern")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "core.dat")
    try:
        waves = read_wrdata(path)
        figures = core_figures(waves, args.start, args.pattern)
        figures.update(window_figures(waves, args.start, args.pattern))
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
