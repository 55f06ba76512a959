"""Run a testbench deck at the corner of a command bench, as signoff runs a deck."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

# as signoff's own run folders
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")
INNER_PROBE = re.compile(r"\b(x\w+)\.(\w+(?:\.\w+)+)\b", re.IGNORECASE)


class RunError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir")}
    except KeyError as exc:
        raise RunError(f"{exc.args[0]} is not set: run this through signoff") from exc


def subckts(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as exc:
        raise RunError(f"cannot read {path}: {exc.strerror}") from exc


def kit_cells(names, have):
    """Subcircuits of the named kit cells, from the kit's own netlist."""
    wanted = {name.lower() for name in names} - have
    if not wanted:
        return ""
    blocks, current = [], None
    for line in read(KIT_CELLS).splitlines():
        match = SUBCKT.match(line)
        if match:
            current = [line] if match.group(1).lower() in wanted else None
            if current is not None:
                wanted.discard(match.group(1).lower())
            continue
        if current is not None:
            current.append(line)
            if line.lower().startswith(".ends"):
                blocks.append("\n".join(current))
                current = None
    if wanted:
        raise RunError(f"kit cells not found in {KIT_CELLS}: {', '.join(sorted(wanted))}")
    return "\n".join(blocks) + "\n"


def assemble(deck, env, params):
    """The deck with the corner's header and netlist, its includes made absolute.

    An include that defines a cell of the netlist is left out, so the cell comes
    from signoff (the extracted core, for one) rather than from the schematic.
    """
    netlist = read(env["netlist"])
    have = subckts(netlist)
    lines = read(deck).splitlines()
    base = os.path.dirname(os.path.abspath(deck))
    body, texts = [], []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = os.path.normpath(os.path.join(base, match.group(1)))
            text = read(path)
            if subckts(text) & have:
                continue
            texts.append(text)
            line = f".include {path}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    used = set(KIT_NAME.findall("\n".join(body + texts)))
    overrides = " ".join(f"{name}={value}" for name, value in params.items())
    parts = [lines[0], f".include {env['header']}", f".include {env['netlist']}", kit_cells(used, have)]
    if overrides:
        parts.append(f".param {overrides}")
    parts.append(flat_probes("\n".join(body), netlist))
    if overrides:
        parts.append(f".param {overrides}")
    parts.append(".end")
    return "\n".join(parts) + "\n"


def flat_probes(text, netlist):
    """Inner nets of a flat extracted cell carry their path joined by underscores.

    A deck probes them as in the schematic (xq.xsw.chp_low). Where the netlist
    holds the joined name (xsw_chp_low) and not the subcircuit, the probe is
    rewritten to it, as signoff does for its own decks.
    """
    names = set(re.findall(r"\b\w+\b", netlist.lower()))

    def joined(match):
        flat = match.group(2).replace(".", "_")
        if flat.lower() in names:
            return f"{match.group(1)}.{flat}"
        return match.group(0)

    return INNER_PROBE.sub(joined, text)


def figures_of(text, source, strict=True):
    """Lines "name = number". ngspice repeats its measures, so a log keeps the last."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if strict and name in figures:
            raise RunError(f"{source}: {name} printed twice")
        figures[name] = value
    return figures


def run_deck(deck, folder, params=None, post=None, may_fail=(), env=None):
    """Run one deck in its own folder and return the figures it and its post print."""
    env = env or environment()
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(assemble(deck, env, params or {}))
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log = read(log_path)
    if status:
        raise RunError(f"ngspice failed on {deck} in {folder} (exit {status})")
    for line in log.splitlines():
        lower = line.strip().lower()
        if not lower.startswith("error"):
            continue
        if any(re.search(rf"\b{name}\b", lower) for name in may_fail):
            continue
        raise RunError(f"{deck} in {folder}: {line.strip()}")
    figures = figures_of(log, log_path, strict=False)
    if post:
        result = subprocess.run([sys.executable] + post, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=folder))
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode:
            raise RunError(f"{' '.join(post)} failed in {folder}: {result.stderr.strip()}")
        figures.update(figures_of(result.stdout, f"{folder}/post.log"))
    return figures


def main(argv):
    """runner.py DECK FOLDER [NAME=VALUE ...]: one deck, its figures printed."""
    if len(argv) < 2:
        print(main.__doc__, file=sys.stderr)
        return 2
    params = dict(item.split("=", 1) for item in argv[2:])
    try:
        figures = run_deck(argv[0], argv[1], params)
    except RunError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
