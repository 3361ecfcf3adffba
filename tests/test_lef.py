import re

import klayout.db as db
import pytest

from lna import lef

MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET2 = (69, 20)
MET2_LABEL = (69, 5)


def draw(labels=(("a", MET1_LABEL, 500, 500), ("vss", MET2_LABEL, 3500, 500))):
    """a and vss on labelled metal, one bare met1 strip in a child cell; the layout keeps the cell alive"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    child = layout.create_cell("strip")
    top.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(*MET1)).insert(db.Box(1000, 200, 1500, 800))
    top.shapes(layout.layer(*MET2)).insert(db.Box(3000, 0, 4000, 2000))
    child.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 300, 2000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(2000, -500)))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))
    return layout, top


def rects(text, layer):
    found = []
    for block in re.findall(rf"LAYER {layer} ;\n((?:\s+RECT .*\n)+)", text):
        found += [tuple(map(float, line.split()[1:5])) for line in block.strip().splitlines()]
    return sorted(found)


def test_labelled_shapes_become_pins_and_the_rest_obstructions():
    layout, top = draw()
    pins, obstructions = lef.abstract(top, ["a", "vss"])
    assert {metal: len(shapes) for metal, shapes in pins["a"].items()} == {"met1": 1}
    assert pins["a"]["met1"][0].bbox() == db.Box(0, 0, 1500, 1000)
    assert pins["vss"]["met2"][0].bbox() == db.Box(3000, 0, 4000, 2000)
    assert [polygon.bbox() for polygon in obstructions["met1"]] == [db.Box(2000, -500, 2300, 1500)]
    assert "met2" not in obstructions


def test_lef_has_size_origin_and_covers_every_shape():
    layout, top = draw()
    text = lef.write_lef(top, ["a", "vss"])
    assert "MACRO tiny\n  CLASS BLOCK ;" in text
    assert "ORIGIN 0.000 0.500 ;" in text
    assert "SIZE 4.000 BY 2.500 ;" in text
    assert re.findall(r"PIN (\S+)", text) == ["a", "vss"]
    assert "USE GROUND" in text.split("PIN vss")[1]
    pin_a = text.split("PIN a")[1].split("END a")[0]
    assert "DIRECTION INOUT ;" in pin_a and "USE SIGNAL ;" in pin_a
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects(pin_a, "met1")) == pytest.approx(1.3)
    obstructions = text.split("  OBS\n")[1]
    assert rects(obstructions, "met1") == [(2.0, -0.5, 2.3, 1.5)]
    assert text.rstrip().endswith("END LIBRARY")


def test_a_port_without_a_label_fails():
    layout, top = draw()
    with pytest.raises(lef.AbstractError, match="no label for b"):
        lef.abstract(top, ["a", "b", "vss"])


def test_a_label_off_its_metal_fails():
    labels = (("a", MET1_LABEL, 500, 500), ("vss", MET1_LABEL, 3500, 500))
    layout, top = draw(labels)
    with pytest.raises(lef.AbstractError, match="met1 label of vss is on no met1"):
        lef.abstract(top, ["a", "vss"])


def test_two_ports_on_one_shape_fail():
    labels = (("a", MET1_LABEL, 500, 500), ("b", MET1_LABEL, 1200, 500), ("vss", MET2_LABEL, 3500, 500))
    layout, top = draw(labels)
    with pytest.raises(lef.AbstractError, match="a and b share one met1 shape"):
        lef.abstract(top, ["a", "b", "vss"])


def test_ports_come_from_the_subckt_line(tmp_path):
    deck = tmp_path / "tiny.spice"
    deck.write_text(".subckt other x y\n.ends\n.subckt tiny a\n+ vss params: w=1\nr1 a vss 1k\n.ends tiny\n")
    assert lef.subckt_ports(deck, "tiny") == ["a", "vss"]
    with pytest.raises(lef.AbstractError, match="no .subckt missing"):
        lef.subckt_ports(deck, "missing")


MET1_PIN = (68, 16)


def test_a_pin_shape_is_the_whole_pin_and_the_rest_of_its_metal_an_obstruction():
    layout, top = draw()
    top.shapes(layout.layer(*MET1_PIN)).insert(db.Box(0, 200, 800, 800))
    pins, obstructions = lef.abstract(top, ["a", "vss"])
    assert [polygon.bbox() for polygon in pins["a"]["met1"]] == [db.Box(0, 200, 800, 800)]
    assert sum(polygon.area() for polygon in obstructions["met1"]) == 1000 * 1000 + 500 * 600 - 600 * 800 + 300 * 2000


def test_a_pin_shape_off_its_metal_fails():
    layout, top = draw()
    top.shapes(layout.layer(*MET1_PIN)).insert(db.Box(500, 500, 1200, 1200))
    with pytest.raises(lef.AbstractError, match="met1 pin shape .* is not on met1"):
        lef.abstract(top, ["a", "vss"])


def test_a_pin_shape_without_a_label_fails():
    layout, top = draw()
    top.shapes(layout.layer(*MET1_PIN)).insert(db.Box(1100, 300, 1400, 700))
    with pytest.raises(lef.AbstractError, match="holds no port's label"):
        lef.abstract(top, ["a", "vss"])


def test_rf_pins_are_analog_and_code_pins_signal():
    layout, top = draw((("rfin", MET1_LABEL, 500, 500), ("vss", MET2_LABEL, 3500, 500)))
    text = lef.write_lef(top, ["rfin", "vss"])
    assert "USE ANALOG ;" in text.split("PIN rfin")[1].split("END rfin")[0]
    layout, top = draw((("cap0", MET1_LABEL, 500, 500), ("vss", MET2_LABEL, 3500, 500)))
    text = lef.write_lef(top, ["cap0", "vss"])
    assert "USE SIGNAL ;" in text.split("PIN cap0")[1].split("END cap0")[0]
