#!/usr/bin/env python3
"""Icarus bench of the control generator: gate netlist against model/clg.sv."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import clg_netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "ip", "clg.spice")
MODEL = os.path.join(ROOT, "model", "clg.sv")
TESTBENCH = os.path.join(ROOT, "bench", "logic_tb.sv")
FIGURES = ("failures", "unknown_outputs")
SHOWN = 20

# The kit's functional models with power pins. UNIT_DELAY stays empty because
# the netlist writer already delays every cell output, the latches' included.
DEFINES = ["-DFUNCTIONAL", "-DUSE_POWER_PINS", "-DUNIT_DELAY="]


class BenchError(Exception):
    pass


def run(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"{command[0]}: {exc}") from None
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{result.stderr[-2000:]}")
    return result


def figures_of(stdout):
    """The two figures the testbench prints, each exactly once."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", stdout, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {name} {len(found)} times")
        values[name] = int(found[0])
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        netlist, slowest = clg_netlist.write(SPICE, folder)
        cells = os.path.join(clg_netlist.kit_folder(), "verilog")
        image = os.path.join(folder, "logic_tb.vvp")
        run(["iverilog", "-g2012", *DEFINES, "-s", "logic_tb", "-o", image,
             os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v"),
             netlist, MODEL, TESTBENCH],
            os.path.join(folder, "iverilog.log"), timeout=120)
        result = run(["vvp", "-n", image], os.path.join(folder, "vvp.log"), timeout=300)
        if not re.search(r"\$finish called", result.stdout + result.stderr):
            raise BenchError("the testbench did not reach its end")
        values = figures_of(result.stdout)
    except (BenchError, clg_netlist.NetlistError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    print(f"netlist {netlist}, slowest path {slowest:.3f} ns", file=sys.stderr)
    for line in result.stderr.splitlines()[:SHOWN]:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
