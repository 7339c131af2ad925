import re
import tomllib
from types import SimpleNamespace

import pytest

from lawdq import decks, netlist

ROOT = decks.ROOT


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    """The clock fins that the block runs derive from the sign-off netlist's cells."""
    cells = tomllib.loads((ROOT / "signoff" / "lawdq.toml").read_text())["library"]["cells"]
    path = tmp_path_factory.mktemp("netlist") / "cells.sp"
    path.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    return decks.fanout_loads(SimpleNamespace(netlist=path))


def statements(path):
    return [line.split() for line in re.sub(r"\n\+", " ", path.read_text()).splitlines()
            if line.strip() and not line.startswith("*")]


def fins(words):
    return int(next(word for word in words if word.startswith("nfin=")).split("=")[1])


def test_qdly_bench_states_the_derived_fins(loads):
    lines = statements(ROOT / "benches" / "qdly.sp")
    clock = [words for words in lines if words[-3:-2] == ["lawdq_clockload"] or "lawdq_clockload" in words]
    assert len(clock) == 6
    for words in clock:
        assert f"clock_n={loads['clock_n']}" in words and f"clock_p={loads['clock_p']}" in words
    pins = {words[0]: words for words in lines if words[0].startswith(("Nworking", "Nnext", "Ndivider"))}
    assert len(pins) == 10
    for name, words in pins.items():
        kind = "divider" if name.startswith("Ndivider") else "copy"
        assert fins(words) == loads[f"{kind}_{name[-1]}"], name


def test_strobe_dummies_match_a_copy_input(loads):
    lines = statements(ROOT / "spice" / "lawdq_strobe.sp")
    dummies = [words for words in lines if words[0].startswith("Nnext_")]
    assert len(dummies) == 8
    for words in dummies:
        assert fins(words) == loads[f"copy_{words[0][-1]}"]
        assert words[5] == ("nmos_slvt" if words[0].endswith("_n") else "pmos_slvt")


def test_load_cells_default_to_the_derived_fins(loads):
    for cell in ("lawdq_bitload", "lawdq_clockload"):
        head = (ROOT / "spice" / f"{cell}.sp").read_text()
        assert f"clock_n={loads['clock_n']} clock_p={loads['clock_p']}" in head


def test_clock_load_is_eight_bits_and_their_wires():
    text = (ROOT / "spice" / "lawdq_clockload.sp").read_text()
    found = netlist.subcircuits(text)["lawdq_clockload"]
    assert found[0] == ["clk", "vdd", "vss"]
    assert any("nfin={8*clock_n}" in words for words in found[1])
    assert any("nfin={8*clock_p}" in words for words in found[1])
    assert any("{8*cwire*cscale}" in words for words in found[1])


def test_every_bit_clock_pin_carries_a_wire():
    for cell in ("lawdq_bit", "lawdq_bitload"):
        lines = statements(ROOT / "spice" / f"{cell}.sp")
        wired = {words[1] for words in lines if words[0].startswith("C") and words[3] in ("{cwire*cscale}",
                                                                                          "{bits*cwire*cscale}")}
        assert {"clk_q", "clk_qb", "clk_e", "clk_eb"} <= wired, cell


def test_rail_load_lines(loads):
    lines = decks.rail_load("pins", "clk_e", loads, copies=1, divider=True)
    assert lines[0] == f"Xpins clk_e vdd vss lawdq_clockload clock_n={loads['clock_n']} clock_p={loads['clock_p']}"
    assert f"Npins_copy0_n vss clk_e vss vss nmos_slvt l=20n nfin={loads['copy_n']}" in lines
    assert f"Npins_divider_p vdd clk_e vdd vdd pmos_rvt l=20n nfin={loads['divider_p']}" in lines
    assert len(lines) == 5


def test_lane_strobe_slice_takes_the_clock_load(loads):
    import numpy as np

    codes = {"vdd": 0.7, "vddq": 0.5, "bit": 20, "strobe": 30, "qdly": 10, "rx_trim": -3, "dqs_trim": 1,
             "tq": 0, "tqb": 0, "te": 0, "teb": 0, "loads": loads}
    quiet = np.zeros(sum(decks.BITS), dtype=int)
    draw = {"master1": {"dvt_drive1_n": 0.001}, "master2": {"dvt_outputb_p": -0.002}}
    text, _ = decks.lane_deck(codes, [quiet, quiet, quiet], [0.0, 0.0, 0.0], draw=draw)
    strobe = next(line for line in text.splitlines() if line.startswith("Xstrobe "))
    assert f"clock_n={loads['clock_n']} clock_p={loads['clock_p']}" in strobe
    assert "master1_drive1_n=0.001" in strobe and "master2_outputb_p=-0.002" in strobe
    assert any(line.endswith("spice/lawdq_clockload.sp") for line in text.splitlines())
    dummies = [line for line in text.splitlines() if "lawdq_bitload" in line and line.startswith("X")]
    assert dummies == [f"Xdummy clk_q clk_qb clk_e clk_eb vdd_dummy vss lawdq_bitload clock_n={loads['clock_n']}"
                       f" clock_p={loads['clock_p']} bits=7"]
