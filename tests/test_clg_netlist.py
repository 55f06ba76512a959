import importlib.util
import json
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("clg_netlist", os.path.join(ROOT, "bench", "clg_netlist.py"))
clg_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clg_netlist)

SMALL = """\
* two gates and a load
.subckt small a b y vdd vss
x1 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
x2 n1 b vss vss vdd vdd
+ y sky130_fd_sc_hd__nand2_1
.ends small
"""


@pytest.fixture(scope="module")
def kit():
    folder = clg_netlist.kit_folder()
    with open(os.path.join(folder, "spice", "sky130_fd_sc_hd.spice")) as handle:
        pins = clg_netlist.read_kit_pins(handle.read())
    with open(os.path.join(folder, "verilog", "sky130_fd_sc_hd__blackbox_pp.v")) as handle:
        outputs = clg_netlist.read_kit_outputs(handle.read())
    return pins, outputs


def convert(text, kit):
    pins, outputs = kit
    _, ports, instances, loads = clg_netlist.parse_spice(text, pins)
    return clg_netlist.build(ports, instances, loads, outputs)


def test_small_netlist_maps_to_kit_cells(kit):
    text, slowest = convert(SMALL, kit)
    lines = [line.strip() for line in text.splitlines()]
    assert "sky130_fd_sc_hd__inv_1 x1 (.A(a), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .Y(x1_y));" in lines
    assert "sky130_fd_sc_hd__nand2_1 x2 (.A(n1), .B(b), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .Y(x2_y));" in lines
    # 50 fF of MIM on n1, none on y
    assert "assign #0.265 n1 = x1_y;" in lines
    assert "assign #0.040 y = x2_y;" in lines
    assert "output wire y" in lines[lines.index("module clg_gates (") + 3]
    assert not any("cap_mim" in line for line in lines)
    assert slowest == pytest.approx(0.305)


def test_kit_port_order_is_read_from_the_kit(kit):
    pins, _ = kit
    assert pins["sky130_fd_sc_hd__dlrbp_1"] == ["D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


@pytest.mark.parametrize("line, message", [
    ("x3 n1 vss vss vdd vdd sky130_fd_sc_hd__nand2_1", "has 7 pins"),
    ("x3 n1 vss vss vdd vdd y sky130_fd_sc_hd__nand7_1", "not a cell of the kit"),
    ("r1 n1 y 1k", "cannot map"),
    ("xc2 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5", "w and l"),
    ("x3 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1", "driven by x2 and x3"),
])
def test_garbled_line_fails(kit, line, message):
    garbled = SMALL.replace(".ends small", line + "\n.ends small")
    with pytest.raises(clg_netlist.NetlistError, match=message):
        convert(garbled, kit)


def test_clg_spice_converts(kit, tmp_path):
    path, slowest = clg_netlist.write(os.path.join(ROOT, "ip", "clg.spice"), str(tmp_path))
    with open(path) as handle:
        text = handle.read()
    assert "sky130_fd_sc_hd__dlrbn_1 xqo (.D(dld), .GATE_N(clkd), .RESET_B(rst_n)," in text
    assert 0.5 < slowest < 2.5


def test_model_synthesises_with_its_two_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"
    netlist = tmp_path / "clg.json"
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog -sv model/clg.sv; synth -top clg; write_json {netlist}"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    module = json.loads(netlist.read_text())["modules"]["clg"]
    names = {bit: name for name, net in module["netnames"].items() for bit in net["bits"]}
    latches = sorted(names[cell["connections"]["Q"][0]]
                     for cell in module["cells"].values() if "DLATCH" in cell["type"])
    assert latches == ["qo", "tr"]
