import pytest

from lawdq import netlist

CELLS = """
* two levels, a continuation line and a device on another net
.subckt inner a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends inner
.subckt outer clk other out vdd vss
Xi1 clk mid vdd vss inner
Xi2 other out vdd vss inner
Nk out clk
+ vss vss nmos_lvt l=20n nfin=5
Nd vss out vss vss nmos_rvt l=20n nfin=7
.ends outer
"""


def test_gate_fins_through_subcircuits():
    assert netlist.gate_fins(CELLS, "outer", "clk") == {"n": 7.0, "p": 3.0}


def test_gate_fins_other_port():
    assert netlist.gate_fins(CELLS, "outer", "other") == {"n": 2.0, "p": 3.0}


def test_gate_fins_case_insensitive():
    assert netlist.gate_fins(CELLS.upper(), "outer", "CLK") == {"n": 7.0, "p": 3.0}


def test_gate_fins_unknown_cell():
    with pytest.raises(ValueError, match="no .subckt"):
        netlist.gate_fins(CELLS, "missing", "clk")


def test_gate_fins_unknown_port():
    with pytest.raises(ValueError, match="no port"):
        netlist.gate_fins(CELLS, "outer", "d")


def test_gate_fins_parametric_fins_fail():
    text = CELLS.replace("nfin=5", "nfin={fins}")
    with pytest.raises(ValueError, match="no plain nfin"):
        netlist.gate_fins(text, "outer", "clk")
