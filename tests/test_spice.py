import pytest

from lna import spice


def test_header_follows_the_corner():
    text = spice.header("ss_hot")
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 85" in text
    assert ".param vdd=1.62" in text


def test_header_at_typical_uses_nominal_passives():
    text = spice.header("tt", temp=-40, vdd=1.98)
    assert "res_typical__cap_typical.spice" in text
    assert ".temp -40" in text
    assert ".param vdd=1.98" in text


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.header("nokit_corner")


def test_figures_reads_only_whole_lines():
    text = "gain_db = 19.5\nnoise at 2.44 GHz\nnf_db = 2.1e+00\nbad = 1.2.3\n"
    assert spice.figures(text) == {"gain_db": 19.5, "nf_db": 2.1}


def test_run_returns_printed_figures(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nset num_threads=1\nop\nprint v(b)\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n"
    assert spice.run(deck, tmp_path)["half"] == pytest.approx(1.5)


def test_run_raises_on_a_broken_deck(tmp_path):
    deck = "broken\nv1 a 0 2\nr1 a b\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


WALK = """
.subckt inner a b vss
xm1 d a s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 a b s vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends inner
.subckt outer in other vss
xfirst in other vss inner
xsecond other in vss inner
xm3 q in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends outer
"""


def test_walk_finds_gates_through_the_hierarchy():
    found = spice.devices_on(WALK, "outer", "in", 1, "xdut")
    assert sorted(path for path, _ in found) == ["xdut.xfirst.xm1", "xdut.xm3", "xdut.xsecond.xm2"]


def test_walk_by_drain_differs_from_walk_by_gate():
    found = spice.devices_on(WALK, "outer", "in", 0, "xdut")
    assert sorted(path for path, _ in found) == ["xdut.xfirst.xm2"]


def test_walk_refuses_a_missing_top_and_a_port_count():
    with pytest.raises(spice.SimulationError, match="no subckt"):
        spice.devices_on(WALK, "absent", "in", 1, "xdut")
    with pytest.raises(spice.SimulationError, match="3 ports"):
        spice.devices_on(WALK.replace("xfirst in other vss inner", "xfirst in other inner"), "outer", "in", 1, "xdut")
