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


def _typer():
    spec = importlib.util.spec_from_file_location("typer", ROOT / "spice" / "fingers.py")
    typer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(typer)
    return typer


def test_the_core_netlist_is_as_the_script_types_it():
    text = (ROOT / "spice" / "lna_core.spice").read_text()
    assert _typer().typed(text, ["m1", "m2"]) == text
    assert fingers.read(text, "m1") == fingers.read(text, "m2") == (150, 2.64, 0.15)


@pytest.mark.parametrize("file", ["lna_diff_core.spice", "lna_diff_bias.spice"])
def test_the_differential_rows_are_as_the_script_types_them(file):
    typer = _typer()
    text = (ROOT / "spice" / file).read_text()
    assert typer.typed(text, typer.ROWS[file]) == text


def test_a_shared_row_places_the_copy_between_dummies_in_the_middle():
    device, copy, slots = fingers.shared_row(5, 2)
    assert slots == 11
    assert device == [1, 2, 7, 8, 9] and copy == [4, 5]
    assert not set(device) & set(copy) and 0 not in device + copy and 10 not in device + copy


def test_stress_counts_the_diffusion_to_each_end_of_the_row():
    found = fingers.stress(0, 3)
    assert found["sa"] == pytest.approx(0.29)
    assert found["sb"] == pytest.approx(0.29 + 2 * 0.44)
    assert fingers.stress(2, 3)["sa"] == pytest.approx(found["sb"])


def test_the_copy_and_the_row_around_it_agree_on_their_slots():
    text = ("* m1_p: 4 fingers of 2 by 0.15 um around 2 of mb_p, typed by spice/fingers.py\n"
            "xm1_p_1 d g s vss m\n"
            "* mb_p: 2 fingers of 2 by 0.15 um within 4 of m1_p, typed by spice/fingers.py\n"
            "xmb_p_1 d2 g2 s vss m\n")
    text = fingers.retype(fingers.retype(text, "m1_p", 4, 2.0), "mb_p", 2, 2.0)
    sas = [float(line.split("sa=")[1].split()[0]) for line in text.splitlines() if " sa=" in line]
    assert sas == pytest.approx([0.29 + 0.44 * slot for slot in (1, 2, 7, 8, 4, 5)])
