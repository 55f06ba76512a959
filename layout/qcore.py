# Quantizer and compensation core layout: placement, wiring and ports
import argparse
import bisect
import heapq
import itertools
import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import Canvas, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
CELL_GDS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
CELL_LEF = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
CELL_SPICE = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

PORTS = ["clk", "inp", "inn", "d", "rst_n", "ib3", "vcm", "q", "ca1", "cb1", "da1", "db1",
         "ca2", "cb2", "da2", "db2", "vdda", "vssa", "vddd", "vssd"]

STUB_PITCH = 0.46
JUMPER_PITCH = 0.7
TRACK_PITCH = 0.7
GROUP_GAP = 1.5


class LayoutError(Exception):
    pass


# netlist

def read_subckts(path, subckts=None):
    subckts = {} if subckts is None else subckts
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1]), subckts)
        elif keyword == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subckts[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
        elif current is not None and keyword[0] in "cr":
            raise LayoutError(f"{path}: {words[0]} is an ideal element, which no layout can match")
    return subckts


def cell_ports():
    ports = {}
    for line in open(CELL_SPICE):
        if line.startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def flatten(subckts, name, mapping, prefix, found):
    for element, nodes, model, params in subckts[name]["elements"]:
        local = [mapping.get(node, prefix + node) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            flatten(subckts, model, inner, prefix + element + "/", found)
        else:
            found[prefix + element] = (model, local, params)
    return found


def read_netlist(path):
    subckts = read_subckts(path)
    top = subckts["qcore"]
    return flatten(subckts, "qcore", {port: port for port in top["ports"]}, "", {})


# standard cells

def read_lef_pins():
    text = open(CELL_LEF).read()
    cells = {}
    for macro in re.finditer(r"MACRO (\S+)\n(.*?)END \1\n", text, re.S):
        body = macro.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = {}
        for pin in re.finditer(r"PIN (\S+)\n(.*?)END \1\n", body, re.S):
            rects = re.findall(r"LAYER li1 ;\n((?:\s+RECT[^\n]*\n)+)", pin.group(2))
            pins[pin.group(1)] = [tuple(map(float, r.split()[1:5]))
                                  for block in rects for r in block.strip().split(";") if "RECT" in r]
        obstruction = []
        obs = re.search(r"OBS\n(.*?)END\n", body, re.S)
        if obs:
            for block in re.findall(r"LAYER met1 ;\n((?:\s+RECT[^\n]*\n)+)", obs.group(1)):
                obstruction += [tuple(map(float, r.split()[1:5])) for r in block.strip().split(";") if "RECT" in r]
        cells[macro.group(1)] = {"width": float(size.group(1)), "pins": pins, "met1": obstruction}
    return cells


def pin_access(rects, obstruction):
    """Every x range and y where an mcon and met1 pad fit on one of the pin's li rects."""
    found = []
    for x0, y0, x1, y1 in rects:
        lo_x, hi_x = x0 + 0.085, x1 - 0.085
        lo_y, hi_y = max(y0 + 0.085, 0.545), min(y1 - 0.085, 2.175)
        if lo_x > hi_x + 1e-9 or lo_y > hi_y + 1e-9:
            continue
        for y in sorted({snap(lo_y), snap(hi_y), snap((lo_y + hi_y) / 2)}):
            clear = [(lo_x, hi_x)]
            for ox0, oy0, ox1, oy1 in obstruction:
                if y + 0.165 + 0.14 > oy0 and y - 0.165 - 0.14 < oy1:
                    clear = [part for lo, hi in clear for part in
                             ((lo, min(hi, ox0 - 0.3)), (max(lo, ox1 + 0.3), hi)) if part[0] <= part[1]]
            found += [((snap(lo), snap(hi)), y) for lo, hi in clear]
    if not found:
        raise LayoutError("no access point on a standard cell pin")
    return sorted(set(found), key=lambda item: item[0][0] - item[0][1])


def choose_access(candidates, pitch):
    """One candidate a pin such that all pins of a cell can be spaced by pitch."""
    for choice in itertools.islice(itertools.product(*candidates), 4000):
        position, fits, placed = -1e9, True, {}
        for index in sorted(range(len(choice)), key=lambda index: choice[index][0][1]):
            (lo, hi), y = choice[index]
            position = snap(max(position + pitch, lo))
            if position > hi + 1e-9:
                fits = False
                break
            placed[index] = ((position, position), y)
        if fits:
            return [placed[index] for index in range(len(choice))]
    raise LayoutError("the pins of a standard cell cannot be reached apart")


# placement
# Rows face the channel between them: row 0 below it, row 1 above it drawn
# mirrored. Each group holds devices of one kind and one bulk net inside its own
# tap ring (standard cells and MIM capacitors have none).

SPLIT = {"XSA/XM1": 2, "XSA/XM2": 2, "XSA/XM3": 2, "XSA/XM4": 2, "XSA/XM5": 2, "XSA/XM6": 2}


def spread(counts):
    """Symmetric order of labels: half, centre, half reversed."""
    half, centre = [], []
    for label, count in counts.items():
        half += [((index + 0.5) * 2 / count, label) for index in range(count // 2)]
        centre += [label] * (count % 2)
    half = [label for _, label in sorted(half)]
    return half + centre + half[::-1]


def unit_order(netlist, pattern):
    units = {}
    for name, (model, nodes, params) in netlist.items():
        if re.fullmatch(pattern, name):
            units.setdefault(nodes[0], []).append(name)
    order = []
    for label in spread({label: len(names) for label, names in sorted(units.items())}):
        order.append(units[label].pop(0))
    return ["dummy"] + order + ["dummy"]


def groups_of(netlist):
    by_prefix = lambda pattern: [name for name in netlist if re.fullmatch(pattern, name)]
    # The clock and decision chains are interleaved stage by stage, and the
    # decision chain's stand-in loads sit beside the clear gates on the clock
    # taps, so both chains see the same wiring and the window keeps its length.
    chains = [name for pair in zip(by_prefix(r"XCG/xkd\d"), by_prefix(r"XCG/xdd\d")) for name in pair]
    named = lambda *names: ["XCG/" + name for name in names]
    std = (named("xdr1", "xdr2", "xdr3") + chains + named("xqo", "xtb", "xt", "xtr", "xtblate")
           + named("xgchp", "xgchn", "xgdmp", "xgpls", "xddl1", "xgclr", "xddl2")
           + named("xchp1", "xchp2", "xchp3", "xchn1", "xchn2", "xchn3", "xdmp1", "xdmp2", "xdmp3",
                   "xclr1", "xclr2", "xclr3"))
    clg_mims = [name for name in by_prefix(r"XCG/\w+") if netlist[name][0] == "sky130_fd_pr__cap_mim_m3_1"]
    row0 = [
        ("nunits", "nfet", "vssa", unit_order(netlist, r"XSW/XN\d\d")),
        ("ncascode", "nfet", "vssa", ["XSW/XNC1", "XSW/XNC0", "XSW/XNC3", "XSW/XNC2"]),
        ("pswitch", "pfet_lvt", "vdda", ["XSW/XPC1", "XSW/XPC3", "XSW/XPC2", "XSW/XSP2P", "XSW/XSP2B",
                                         "XSW/XSP2A", "XSW/XSP1B", "XSW/XSP1A", "XSW/XSP1P"]),
        ("nswitch", "nfet_lvt", "vssa", ["XSW/XSN1P", "XSW/XSN1A", "XSW/XSN1B", "XSW/XSN2A",
                                         "XSW/XSN2B", "XSW/XSN2P"]),
        ("pdump2a", "pfet_lvt", "da2", ["XSW/XMP2A"]),
        ("pdump2b", "pfet_lvt", "db2", ["XSW/XMP2B"]),
        ("pdump1a", "pfet_lvt", "da1", ["XSW/XMP1A"]),
        ("pclear", "pfet_lvt", "vcm", ["XSW/XCP1A", "XSW/XCP2A", "XSW/XCP2B", "XSW/XCP1B"]),
        ("pdump1b", "pfet_lvt", "db1", ["XSW/XMP1B"]),
        ("ndump", "nfet_lvt", "vssa", ["XSW/XMN1A", "XSW/XCN1A", "XSW/XCN1B", "XSW/XMN1B",
                                       "XSW/XMN2A", "XSW/XCN2A", "XSW/XCN2B", "XSW/XMN2B"]),
    ]
    # each inverter's PMOS and NMOS sit on both sides of a group boundary
    row1 = [
        ("sa_tail", "nfet", "vssa", ["XSA/XMT"]),
        ("sa_lvt", "nfet_lvt", "vssa", ["XSA/XM3#0", "XSA/XM1#0", "XSA/XM2#0", "XSA/XM4#0",
                                        "XSA/XM4#1", "XSA/XM2#1", "XSA/XM1#1", "XSA/XM3#1"]),
        ("sa_plvt", "pfet_lvt", "vdda", ["XSA/XM5#0", "XSA/XM6#0", "XSA/XM6#1", "XSA/XM5#1"]),
        ("sa_reset", "pfet", "vdda", ["XSA/XM7", "XSA/XM9", "XSA/XM10", "XSA/XM8"]),
        ("latch_n", "nfet", "vssd", by_prefix(r"XSR/XM\w+[24]")),
        ("latch_p", "pfet", "vddd", by_prefix(r"XSR/XM\w+[13]")),
        ("gates", "std", None, std, clg_mims),
        ("drivers_p", "pfet", "vdda", [f"XSW/XD{index}P" for index in (5, 6, 7, 8, 4, 3, 2, 1)]),
        ("drivers_n", "nfet", "vssa", [f"XSW/XD{index}N" for index in (1, 2, 3, 4, 8, 7, 6, 5)]),
        ("late_chp_p", "pfet", "vdda", ["XSW/XD10A", "XSW/XD10B", "XSW/XGPNA", "XSW/XGPNB", "XSW/XGCHPHA", "XSW/XGCHPHB", "XSW/XGCHPLA",
                                        "XSW/XGCHPLB", "XSW/XLCHPBLP", "XSW/XLCHPLP"]),
        ("late_chp_n", "nfet", "vssa", ["XSW/XLCHPLN", "XSW/XLCHPBLN", "XSW/XGCHPLC", "XSW/XGCHPLD",
                                        "XSW/XGCHPHC", "XSW/XGCHPHD", "XSW/XGPNC", "XSW/XGPND",
                                        "XSW/XD10C", "XSW/XD10D"]),
        ("late_chn_n", "nfet", "vssa", ["XSW/XD9C", "XSW/XD9D", "XSW/XGPPC", "XSW/XGPPD", "XSW/XGCHNHC", "XSW/XGCHNHD", "XSW/XGCHNLC",
                                        "XSW/XGCHNLD", "XSW/XLCHNBLN", "XSW/XLCHNLN"]),
        ("late_chn_p", "pfet", "vdda", ["XSW/XLCHNLP", "XSW/XLCHNBLP", "XSW/XGCHNLA", "XSW/XGCHNLB",
                                        "XSW/XGCHNHA", "XSW/XGCHNHB", "XSW/XGPPA", "XSW/XGPPB",
                                        "XSW/XD9A", "XSW/XD9B"]),
        ("bias_res", "res", "vssa", ["XSW/XRN", "XSW/XRP"]),
        ("punits", "pfet_lvt", "vdda", unit_order(netlist, r"XSW/XP\d\d")),
    ]
    row0 = [group + ([],) if len(group) == 4 else group for group in row0]
    row1 = [group + ([],) if len(group) == 4 else group for group in row1]
    placed = {name for _, _, _, names, mims in row0 + row1 for name in names + mims}
    placed |= {name.split("#")[0] for name in placed}
    missing = sorted(set(netlist) - placed)
    if missing:
        raise LayoutError("devices with no place: " + " ".join(missing))
    return row0, row1


def free_point(span, taken):
    """A point of span at least one stub pitch from every taken position, or None."""
    x = span[0]
    while x <= span[1] + 1e-9:
        clash = [other for other in taken if abs(other - x) < STUB_PITCH - 1e-9]
        if not clash:
            return snap(x)
        x = max(clash) + STUB_PITCH
    return None


def overlay_mims(canvas, netlist, mims, anchors, top, taken=()):
    """MIM capacitors drawn over a group, each near the device driving its top plate.

    The capacitor hangs below the group's channel side, so its plate pins land
    between the group's own pins.
    """
    pins = []
    position = -1e9
    for name in sorted(mims, key=lambda name: anchors.get(netlist[name][1][0], 0)):
        _, (plate, bottom), params = netlist[name]
        size = float(params["w"])
        if abs(size - float(params["l"])) > 1e-6:
            raise LayoutError(f"{name}: only square MIM capacitors are drawn")
        if plate not in anchors:
            raise LayoutError(f"{name}: nothing in its group drives {plate}")
        x = max(anchors[plate], position)
        taken = list(taken)
        while True:
            spans = [(x + 0.03, x + 0.43), (x + size - 0.58, x + size - 0.12)]
            points = [free_point(spans[0], taken)]
            points.append(free_point(spans[1], taken + [points[0]] if points[0] is not None else taken))
            if None not in points:
                break
            x = snap(x + 0.05)
        bottom_pin, top_pin = devices.draw_mim(canvas, x, size, top - 2.5 - size)
        pins.append(Pin(bottom, (points[0], points[0]), bottom_pin[1], "m3"))
        pins.append(Pin(plate, (points[1], points[1]), top_pin[1], "m3"))
        taken += points
        position = x + size + 1.6
    return pins


class Pin:
    def __init__(self, net, span, y, kind, owner=None):
        self.net, self.span, self.y, self.kind, self.owner = net, span, y, kind, owner
        self.x = None


def device_of(netlist, entry, kind, bulk):
    """(width, length, drain, gate, source) of a group entry."""
    if entry == "dummy":
        return None
    name, _, part = entry.partition("#")
    model, nodes, params = netlist[name]
    expected = "sky130_fd_pr__" + kind.replace("_lvt", "_01v8_lvt") if "lvt" in kind else \
        "sky130_fd_pr__" + kind + "_01v8"
    if model != expected:
        raise LayoutError(f"{name} is {model}, not {expected}")
    if nodes[3] != bulk:
        raise LayoutError(f"{name} has its bulk on {nodes[3]}, not {bulk}")
    width = float(params["w"]) / SPLIT.get(name, 1)
    return width, float(params["l"]), nodes[0], nodes[1], nodes[2]


def draw_mos_group(layout, netlist, name, kind, bulk, entries, dummy_size, mims):
    canvas = Canvas(layout, name)
    pins = []
    anchors = {}
    x = 0.6
    diff_spans, gate_spans, widths = [], [], []
    max_finger = 4.0
    for entry in entries:
        device = device_of(netlist, entry, kind, bulk)
        if device is None:
            width, length = dummy_size
            nets = (bulk, bulk, bulk)
        else:
            width, length, *nets = device
        fingers = max(1, math.ceil(width / max_finger - 1e-9))
        finger = snap(width / fingers)
        if abs(finger * fingers - width) > 0.005 * width:
            raise LayoutError(f"{entry}: {fingers} fingers of {finger} um miss {width} um")
        # a group under MIM capacitors leaves room for their pins
        minimum = 1.84 if mims else devices.MIN_CELL
        straps, diff_span, gate_span = devices.draw_mos(canvas, x, finger, length, fingers, minimum)
        anchors.setdefault(nets[0], x)
        for terminal, net in zip("dgs", nets):
            left, right, y = straps[terminal]
            pins.append(Pin(net, (snap(left + 0.16), snap(right - 0.16)), y, "m1", entry))
        diff_spans.append(diff_span)
        gate_spans.append(gate_span)
        widths.append(finger)
        x += devices.mos_cell_width(length, fingers, minimum) + 0.5
    right = x + 0.1
    top = max(widths)
    ptype = kind.startswith("nfet")
    canvas.rect("nsdm" if ptype else "psdm", diff_spans[0][0] - 0.125, -0.125, diff_spans[-1][1] + 0.125, top + 0.125)
    if "lvt" in kind:
        canvas.rect("lvtn", gate_spans[0][0] - 0.18, -0.18, gate_spans[-1][1] + 0.18, top + 0.18)
    canvas.rect("npc", 0.6, devices.NPC_BAND[0], x - 0.5, devices.NPC_BAND[1])
    bottom = devices.NPC_BAND[0] - 0.35
    ring_y = devices.draw_ring(canvas, 0, bottom, right, top + 1.15, ptype)
    pins.append(Pin(bulk, (0.3, snap(right - 0.3)), ring_y, "li"))
    pins += overlay_mims(canvas, netlist, mims, anchors, ring_y)
    if not ptype:
        canvas.rect("nwell", -0.17 - 0.3, bottom - 0.17 - 0.3, right + 0.17 + 0.3, top + 1.15 + 0.17 + 0.3)
    return canvas.cell, pins


def draw_std_row(layout, netlist, name, entries, lef, kit, mims):
    canvas = Canvas(layout, name)
    anchors = {}
    ports = cell_ports()
    pins = []
    x = 0.0
    copied = {}

    def place(model):
        if model not in copied:
            source = kit.cell(model)
            if source is None:
                raise LayoutError(f"{model} is not in the kit's GDS")
            target = layout.create_cell(model)
            target.copy_tree(source)
            copied[model] = target.cell_index()
        canvas.cell.insert(db.DCellInstArray(copied[model], db.DTrans(snap(x), 0)))
        return lef[model]["width"]

    x += place("sky130_fd_sc_hd__tapvpwrvgnd_1")
    for index, entry in enumerate(entries):
        model, nodes, _ = netlist[entry]
        connection = dict(zip(ports[model], nodes))
        for rail, net in (("VGND", "vssd"), ("VNB", "vssd"), ("VPWR", "vddd"), ("VPB", "vddd")):
            if connection[rail] != net:
                raise LayoutError(f"{entry}: {rail} on {connection[rail]}, not {net}")
        signals = [(pin, net) for pin, net in connection.items() if pin not in ("VGND", "VNB", "VPWR", "VPB")]
        candidates = [pin_access(lef[model]["pins"][pin], lef[model]["met1"]) for pin, _ in signals]
        for (pin, net), ((lo, hi), y) in zip(signals, choose_access(candidates, STUB_PITCH)):
            pins.append(Pin(net, (snap(x + lo), snap(x + hi)), y, "li"))
            pins[-1].x_fixed = pins[-1].span[0]
        anchors.setdefault(nodes[-1], x)
        start = x
        x += place(model)
        x += place("sky130_fd_sc_hd__tapvpwrvgnd_1" if index % 5 == 4 else "sky130_fd_sc_hd__fill_2")
        # a cell that drives a MIM capacitor makes room for it above itself
        driven = [float(netlist[mim][2]["w"]) for mim in mims if netlist[mim][1][0] == nodes[-1]]
        while driven and x < start + driven[0] + 1.6:
            x += place("sky130_fd_sc_hd__fill_1")
    x += place("sky130_fd_sc_hd__tapvpwrvgnd_1")
    pins.append(Pin("vddd", (0.3, snap(x - 0.3)), 2.72, "m1"))
    pins.append(Pin("vssd", (0.3, snap(x - 0.3)), 0.0, "m1"))
    pins += overlay_mims(canvas, netlist, mims, anchors, 2.9, [pin.x_fixed for pin in pins if pin.span[0] == pin.span[1]])
    return canvas.cell, pins


def draw_mim_group(layout, netlist, name, entries):
    canvas = Canvas(layout, name)
    pins = overlay_mims(canvas, netlist, entries, {netlist[entry][1][0]: 0.3 for entry in entries}, 2.5)
    return canvas.cell, pins


def draw_resistor_group(layout, netlist, name, bulk, entries):
    canvas = Canvas(layout, name)
    pins = []
    x = 0.7 + 2.08
    width = None
    for entry in entries:
        model, nodes, params = netlist[entry]
        if model != "sky130_fd_pr__res_high_po" or nodes[2] != bulk:
            raise LayoutError(f"{entry} is not a high-sheet poly resistor on {bulk}")
        width, length = float(params["w"]), float(params["l"])
        heads, (left, right) = devices.draw_poly_resistor(canvas, x, length, width)
        for (span, y), net in zip(heads, nodes[:2]):
            pins.append(Pin(net, (snap(span[0]), snap(span[1])), y, "m1"))
        x = right + 1.5 + 2.08
    right = x - 2.08 - 1.5 + 0.7
    ring_y = devices.draw_ring(canvas, 0, -0.7, right, width + 0.9, True)
    canvas.rect("psdm", -0.3, -0.99, right + 0.3, width + 1.2)
    pins.append(Pin(bulk, (0.3, snap(right - 0.3)), ring_y, "li"))
    return canvas.cell, pins


def build_groups(layout, netlist, spec, lef, kit):
    built = []
    for name, kind, bulk, entries, mims in spec:
        if kind == "std":
            cell, pins = draw_std_row(layout, netlist, name, entries, lef, kit, mims)
        elif kind == "mim":
            cell, pins = draw_mim_group(layout, netlist, name, entries)
        elif kind == "res":
            cell, pins = draw_resistor_group(layout, netlist, name, bulk, entries)
        else:
            units = [netlist[e.split("#")[0]] for e in entries if e != "dummy"]
            size = (float(units[0][2]["w"]), float(units[0][2]["l"])) if units else (1, 0.15)
            cell, pins = draw_mos_group(layout, netlist, name, kind, bulk, entries, size, mims)
        built.append((name, cell, pins))
    return built


# wiring
# Every pin gets its own met2 stub straight to its net's met3 track in the
# channel next to its row. A net with pins in both rows has a track on each
# side and a met4 jumper between them. Stub and jumper positions are spaced by
# earliest deadline first, tracks are packed by left edge.

def schedule(items, pitch, what):
    """Places each item at least pitch from every other, within its span.

    Items whose span is one point are placed first, the rest by earliest
    deadline around them.
    """
    fixed = sorted(item.span[0] for item in items if item.span[0] == item.span[1])
    for item in items:
        if item.span[0] == item.span[1]:
            item.x = item.span[0]
    for first, second in zip(fixed, fixed[1:]):
        if second - first < pitch - 1e-9:
            raise LayoutError(f"{what}: fixed positions {first} and {second} are too close")
    order = {id(item): index for index, item in enumerate(items)}
    pending = sorted((item for item in items if item.span[0] != item.span[1]), key=lambda item: item.span[0])
    ready = []
    position = -1e9
    index = 0
    while index < len(pending) or ready:
        if not ready:
            position = max(position, pending[index].span[0])
        while index < len(pending) and pending[index].span[0] <= position + 1e-9:
            heapq.heappush(ready, (pending[index].span[1], order[id(pending[index])], pending[index]))
            index += 1
        _, _, item = heapq.heappop(ready)
        x = snap(max(position, item.span[0]))
        while True:
            near = bisect.bisect_left(fixed, x - pitch + 1e-9)
            if near < len(fixed) and fixed[near] < x + pitch - 1e-9:
                x = snap(fixed[near] + pitch)
            else:
                break
        if x > item.span[1] + 1e-9:
            raise LayoutError(f"{what}: no room for {item.net} in {item.span}, next free {x}")
        item.x = x
        position = x + pitch
    return items


# Both plates of a compensation capacitor, and both ends of its dump, run on
# neighbouring tracks of equal length with an empty track on either side, so
# that a switching line couples into both plates alike or not at all.
PAIRS = [("ca1", "cb1"), ("ca2", "cb2"), ("da1", "db1"), ("da2", "db2")]

# The bias lines of the charge units and the nodes inside their mirrors sit on
# tracks of their own, side by side, with an empty track at either end, since a
# switching line beside them kicks the charge current of every window.
QUIET = ["ib3", "XSW/nbias", "XSW/pbias", "XSW/pcasg", "XSW/nref0", "XSW/nref1", "XSW/pref1",
         "XSW/ncas1", "XSW/ncas2", "XSW/pcas1", "XSW/pcas2"]


def pack_tracks(extents):
    """Packs {net: (lo, hi)} into tracks: pairs, the quiet block, then shortest nets nearest the row."""
    tracks, used = {}, []

    def fits(index, lo, hi):
        return all(hi + 0.6 < other_lo or other_hi + 0.6 < lo for other_lo, other_hi in used[index])

    for first, second in PAIRS:
        if first not in extents or second not in extents:
            continue
        lo = min(extents[first][0], extents[second][0])
        hi = max(extents[first][1], extents[second][1])
        extents[first] = extents[second] = (lo, hi)
        index = 0
        while True:
            while len(used) < index + 4:
                used.append([])
            if all(fits(index + offset, lo, hi) for offset in range(4)):
                break
            index += 1
        for offset in range(4):
            used[index + offset].append((lo, hi))
        tracks[first], tracks[second] = index + 1, index + 2
    quiet = [net for net in QUIET if net in extents]
    if quiet:
        lo = min(extents[net][0] for net in quiet)
        hi = max(extents[net][1] for net in quiet)
        size = len(quiet) + 2
        index = 0
        while True:
            while len(used) < index + size:
                used.append([])
            if all(fits(index + offset, lo, hi) for offset in range(size)):
                break
            index += 1
        for offset in range(size):
            used[index + offset].append((lo, hi))
        for offset, net in enumerate(quiet):
            tracks[net] = index + 1 + offset
    for net, (lo, hi) in sorted(extents.items(), key=lambda entry: (entry[1][1] - entry[1][0], entry[0])):
        if net in tracks:
            continue
        for index in range(len(used)):
            if fits(index, lo, hi):
                used[index].append((lo, hi))
                tracks[net] = index
                break
        else:
            tracks[net] = len(used)
            used.append([(lo, hi)])
    return tracks, len(used)


def land(canvas, pin):
    if pin.kind == "li":
        devices.via(canvas, "mcon", pin.x, pin.y)
    if pin.kind in ("li", "m1"):
        devices.via(canvas, "via1", pin.x, pin.y)
    else:
        devices.via(canvas, "via2", pin.x, pin.y)


def assemble(layout, rows):
    top = Canvas(layout, "qcore")
    placed = []
    for row, groups in enumerate(rows):
        x = 0.0
        for name, cell, pins in groups:
            box = cell.dbbox()
            placed.append((row, name, cell, box, x - box.left, pins))
            x += box.width() + GROUP_GAP

    # stubs, per row
    row_pins = [[], []]
    for row, name, cell, box, shift, pins in placed:
        for pin in pins:
            pin.span = (snap(pin.span[0] + shift), snap(pin.span[1] + shift))
            pin.row = row
            row_pins[row].append(pin)
    for row in (0, 1):
        schedule(row_pins[row], STUB_PITCH, f"row {row} stubs")

    # nets on each side, jumpers between them
    extents = [{}, {}]
    for row in (0, 1):
        for pin in row_pins[row]:
            lo, hi = extents[row].get(pin.net, (pin.x, pin.x))
            extents[row][pin.net] = (min(lo, pin.x), max(hi, pin.x))
    jumpers = []
    for net in sorted(set(extents[0]) & set(extents[1])):
        (lo0, hi0), (lo1, hi1) = extents[0][net], extents[1][net]
        lo, hi = max(lo0, lo1), min(hi0, hi1)
        if lo > hi:
            lo, hi = hi, lo
        jumpers.append(Pin(net, (snap(lo), snap(hi + 40)), 0, "jumper"))
    schedule(jumpers, JUMPER_PITCH, "jumpers")
    for jumper in jumpers:
        for row in (0, 1):
            lo, hi = extents[row][jumper.net]
            extents[row][jumper.net] = (min(lo, jumper.x), max(hi, jumper.x))

    # channel heights and row positions
    packed = []
    for row in (0, 1):
        spans = {net: (lo - 0.3, max(hi + 0.3, lo + 0.5)) for net, (lo, hi) in extents[row].items()}
        packed.append(pack_tracks(spans) + (spans,))
    channel0 = 1.4
    channel1 = channel0 + packed[0][1] * TRACK_PITCH + 0.7
    row1_bottom = channel1 + packed[1][1] * TRACK_PITCH + 1.2
    track_y = [lambda index: channel0 + index * TRACK_PITCH,
               lambda index: channel1 + (packed[1][1] - 1 - index) * TRACK_PITCH]

    # groups
    for row, name, cell, box, shift, pins in placed:
        if row == 0:
            trans = db.DTrans(snap(shift), snap(-box.top))
            for pin in pins:
                pin.y = snap(pin.y - box.top)
        else:
            trans = db.DTrans(db.DTrans.M0, snap(shift), snap(row1_bottom + box.top))
            for pin in pins:
                pin.y = snap(row1_bottom + box.top - pin.y)
        top.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    # tracks, stubs and jumpers
    track_of = {}
    for row in (0, 1):
        tracks, count, spans = packed[row]
        for net, index in tracks.items():
            y = track_y[row](index)
            lo, hi = spans[net]
            top.rect("met3", lo, y - 0.17, hi, y + 0.17)
            track_of.setdefault(net, []).append((y, lo, hi))
        for pin in row_pins[row]:
            y = track_y[row](tracks[pin.net])
            land(top, pin)
            lo, hi = sorted((pin.y, y))
            top.rect("met2", pin.x - 0.14, lo - 0.19, pin.x + 0.14, hi + 0.19)
            devices.via(top, "via2", pin.x, y)
    for jumper in jumpers:
        ys = [track_y[row](packed[row][0][jumper.net]) for row in (0, 1)]
        for y in ys:
            devices.via(top, "via3", jumper.x, y)
        top.rect("met4", jumper.x - 0.17, min(ys) - 0.17, jumper.x + 0.17, max(ys) + 0.17)

    # ports on their tracks
    for port in PORTS:
        if port not in track_of:
            raise LayoutError(f"port {port} reaches no device")
        y, lo, hi = track_of[port][0]
        top.label("met3_label", port, (lo + hi) / 2, y)
        top.rect("met3_pin", lo, y - 0.17, hi, y + 0.17)

    # the digital ground's own substrate
    digital = [(row, box, shift) for row, name, cell, box, shift, pins in placed
               if name in ("latch_n", "latch_p", "gates")]
    left = min(shift + box.left for _, box, shift in digital) - 0.6
    right = max(shift + box.right for _, box, shift in digital) + 0.6
    top.rect("subcut", left, row1_bottom - 0.1, right, row1_bottom + max(box.height() for _, box, _ in digital) + 0.1)
    return top.cell


def main():
    parser = argparse.ArgumentParser(description="draws qcore into a GDS file")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "ip/qcore.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build/gds/qcore.gds"))
    args = parser.parse_args()

    if os.path.exists(args.out):
        os.remove(args.out)
    netlist = read_netlist(args.netlist)
    layout = db.Layout()
    layout.dbu = 0.001
    kit = db.Layout()
    kit.read(CELL_GDS)
    lef = read_lef_pins()
    row0, row1 = groups_of(netlist)
    rows = [build_groups(layout, netlist, row0, lef, kit), build_groups(layout, netlist, row1, lef, kit)]
    top = assemble(layout, rows)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    layout.write(args.out)
    box = top.dbbox()
    print(f"qcore: {box.width():.1f} x {box.height():.1f} um, written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"error: {error}")
