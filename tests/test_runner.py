import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import runner  # noqa: E402

FLAT = """.subckt qcore clk d vdda vssa
M1 xsw_chp_low xsw_chp vdda vdda pfet
.ends qcore
"""

HIERARCHICAL = """.subckt ccsw chp vdd
M1 chp_low chp vdd vdd pfet
.ends ccsw
"""


def test_inner_probe_follows_a_flat_cell():
    line = ".save v(xq.xsw.chp_low) v(xdac.dac_gate_p)"
    assert runner.flat_probes(line, FLAT) == ".save v(xq.xsw_chp_low) v(xdac.dac_gate_p)"


def test_inner_probe_kept_for_a_hierarchical_cell():
    line = "let chp1 = v(xq.xsw.chp_low)"
    assert runner.flat_probes(line, HIERARCHICAL) == line
