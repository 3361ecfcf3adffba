import importlib.util
from pathlib import Path

import pytest

from lna import fingers

ROOT = Path(__file__).resolve().parent.parent
ROW = "* m1: 3 fingers of 2 by 0.15 um, typed by spice/fingers.py\nxm1_1 d g s vss {model}\n".format(
    model="sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1")


def test_junctions_of_an_odd_row():
    # three fingers: the drain on two strips, the source on two
    found = fingers.junctions(2.0, 3)
    assert found["ad"] == pytest.approx(2 * 2.0 * 0.29)
    assert found["as"] == pytest.approx(2 * 2.0 * 0.29)
    assert found["pd"] == pytest.approx(4 * 2.29)


def test_junctions_of_an_even_row_put_the_extra_strip_on_the_source():
    found = fingers.junctions(2.0, 4)
    assert found["ad"] == pytest.approx(2 * 2.0 * 0.29)
    assert found["as"] == pytest.approx(3 * 2.0 * 0.29)


def test_retype_writes_one_line_a_finger_with_the_row_shared():
    text = fingers.retype("top\n" + ROW + "tail\n", "m1", 4, 2.5)
    lines = [line for line in text.splitlines() if line.startswith("xm1_")]
    assert len(lines) == 4
    assert lines[3].startswith("xm1_4 d g s vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ")
    assert text.startswith("top\n* m1: 4 fingers of 2.5 by 0.15 um") and text.endswith("tail\n")
    assert fingers.read(text, "m1") == (4, 2.5, 0.15)
    area = sum(float(line.split("ad=")[1].split()[0]) for line in lines)
    assert area == pytest.approx(fingers.junctions(2.5, 4)["ad"], rel=1e-3)


def test_a_row_shorter_than_its_heading_fails():
    with pytest.raises(fingers.FingerError, match="holds 1 fingers where its heading says 3"):
        fingers.read(ROW, "m1")


@pytest.mark.parametrize("text", ["", ROW + ROW.replace("xm1_1", "* gap\nxm1_1")])
def test_a_missing_or_doubled_row_fails(text):
    with pytest.raises(fingers.FingerError, match="rows named m1, not one"):
        fingers.heading(text, "m1")


def test_the_core_netlist_is_as_the_script_types_it():
    spec = importlib.util.spec_from_file_location("typer", ROOT / "spice" / "fingers.py")
    typer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(typer)
    text = (ROOT / "spice" / "lna_core.spice").read_text()
    assert typer.typed(text) == text
    assert fingers.read(text, "m1") == fingers.read(text, "m2") == (150, 2.64, 0.15)
