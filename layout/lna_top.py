import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lna_bank
import lna_core
import lna_dac
import parts
from parts import grow, rect, via_stack

NAME = "lna_top"

PORTS = ["rfin", "gate", "source", "tank", "out", "cascode", "iref", "idac",
         "bias3", "bias2", "bias1", "bias0", "cap2", "cap1", "cap0", "vdd", "vss"]

# gap between the core's top edge and the bank, set by capm to the core's unrelated met3
BANK_GAP = 600
TANK_BAR_HEIGHT = 3000
TANK_PLATE_WIDTH = 10000

# supplies, dbu
STRAP_WIDTH = 12000
STRAP_GAP = 4000
DROP_WIDTH = 7500
BUS_WIDTH = 8000
DAC_GAP = 2500

# rf bands on met5 above the core, dbu from its top edge, and their feeds
SOURCE_BAND = (2000, 17000)
SHIELD_BAND = (18700, 23700)
CASCODE_BAND = (48000, 58000)
SOURCE_COLUMN_GROWTH = 310
TANK_COLUMN = (3500, 10000)
CASCODE_WIDTH = 3200
CASCODE_LANDING = 6000
SHIELD_TAP = (60000, 80000)
OUT_WIDTH = 8000
PIN_DEPTH = 2000

# rf inputs land on a defined strip at the edge, not anywhere over their capacitor plates
LANDING_HEIGHT = 10000
LANDED = ("rfin", "gate")

# bank code lines down to the bottom edge, beside the core
CODE_X = 207750
CODE_PITCH = 1000
CODE_WIDTH = 500


def labelled(cell, trans, widest=False):
    """port name to (metal, shape, label point) of a placed cell, the shape being its own metal under the label"""
    layout = cell.layout()
    pick = max if widest else min
    found = {}
    for metal, (number, datatype) in parts.LABELS.items():
        shapes = cell.shapes(parts.layer(layout, metal))
        for text in cell.shapes(layout.layer(number, datatype)).each():
            if not text.is_text():
                continue
            point = db.Point(text.text_pos.x, text.text_pos.y)
            under = [s.box for s in shapes.each_overlapping(db.Box(point, point)) if s.is_box()]
            if under:
                found[text.text_string] = (metal, trans * pick(under, key=lambda shape: shape.area()), trans * point)
    return found


def draw(layout):
    top = layout.create_cell(NAME)
    core = lna_core.draw(layout)
    bank = lna_bank.draw(layout)
    dac = lna_dac.draw(layout)

    # core at the origin
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    core_ports = labelled(core, db.Trans())
    core_plates = labelled(core, db.Trans(), widest=True)
    core_box = core.bbox()
    tank_pin = core_ports["tank"][1]
    vdd_plate = core_plates["vdd"][1]
    vss_plate = core_plates["vss"][1]

    # bank turned over above the tank trunk, its fixed part facing the core
    bank_box = bank.bbox()
    bank_x, bank_y = tank_pin.left, core_box.top + BANK_GAP
    bank_trans = db.Trans(2, False, bank_x + bank_box.width(), bank_y + bank_box.height())
    top.insert(db.CellInstArray(bank.cell_index(), bank_trans))
    bank_ports = labelled(bank, bank_trans)

    # tank: a bar from the trunk under the fixed plates, and a plate up to the unit row's sheet
    bank_met4 = db.Region(bank.begin_shapes_rec(parts.layer(layout, "met4"))).transformed(bank_trans)
    fixed = (bank_met4 & db.Region(db.Box(bank_x, bank_y, bank_x + bank_box.width(), bank_y + 3000))).bbox()
    rect(top, "met4", db.Box(tank_pin.left, bank_y, fixed.right, fixed.bottom + TANK_BAR_HEIGHT))
    sheet = bank_ports["tank"][1]
    rect(top, "met4", db.Box(tank_pin.left, core_box.top - 400, bank_x + TANK_PLATE_WIDTH, sheet.top))

    # met5 straps over the core's right side, the drop to its vss plate just outside it
    vss_strap_x = (core_box.right - STRAP_GAP - STRAP_WIDTH, core_box.right - STRAP_GAP)
    vdd_strap_x = (vss_strap_x[0] - STRAP_GAP - STRAP_WIDTH, vss_strap_x[0] - STRAP_GAP)
    drop = db.Box(core_box.right + 500, vss_plate.bottom + 1000, core_box.right + 500 + DROP_WIDTH, vss_plate.top - 1000)
    vss_bus = (drop.bottom, drop.bottom + BUS_WIDTH)
    vdd_bus = (vss_plate.bottom - 4000 - BUS_WIDTH, vss_plate.bottom - 4000)

    # dac beside the core's vss plate, mirrored so that its supply trunks face the core
    dac_x, dac_y = drop.right + DAC_GAP, vss_bus[1] + 2000
    dac_trans = db.Trans(2, True, dac_x + dac.bbox().width(), dac_y)
    top.insert(db.CellInstArray(dac.cell_index(), dac_trans))
    dac_ports = labelled(dac, dac_trans)

    # vdd: strap from the core's vdd plate up to the bank's rail
    vdd_rail = bank_ports["vdd"][1]
    vdd_pad = db.Box(vdd_rail.right, vdd_rail.bottom - 2000, vdd_strap_x[1], vdd_rail.top)
    rect(top, "met2", vdd_pad)
    vdd_top = via_stack(top, db.Box(vdd_strap_x[0], vdd_pad.bottom, vdd_pad.right, vdd_pad.top), "met2", "met5")
    vdd_strap = rect(top, "met5", db.Box(vdd_strap_x[0], vdd_plate.bottom + 10000, vdd_strap_x[1], vdd_top.top))
    landing = db.Box(vdd_strap.left, vdd_strap.bottom, vdd_strap.right, vdd_plate.top - 2000)
    parts.cuts(top, "via4", grow(landing, -310), 800, 800)

    # vss: strap from the bank's rail down to the drop
    vss_rail = bank_ports["vss"][1]
    rect(top, "met2", db.Box(vss_rail.right, vss_rail.bottom, vss_strap_x[1], vss_rail.top))
    via_stack(top, db.Box(vss_strap_x[0], vss_rail.bottom, vss_strap_x[1], vss_rail.top), "met2", "met5")
    rect(top, "met3", db.Box(vss_plate.right - 600, drop.bottom, drop.right, drop.top))
    via_stack(top, drop, "met3", "met5")
    vss_strap = rect(top, "met5", db.Box(vss_strap_x[0], drop.bottom, drop.right, vss_rail.top))

    # dac supplies: trunks carried below the dac onto a vss bus in met3 and a vdd bus in met4
    vss_trunk = dac_ports["vss"][1]
    vss_pad = db.Box(vss_trunk.left - 4000, vss_bus[0], vss_trunk.right, vss_bus[1])
    rect(top, "met2", db.Box(vss_trunk.left, vss_bus[0], vss_trunk.right, dac_y))
    rect(top, "met2", vss_pad)
    via_stack(top, vss_pad, "met2", "met3")
    rect(top, "met3", db.Box(drop.left, vss_bus[0], vss_trunk.right, vss_bus[1]))
    vdd_trunk = dac_ports["vdd"][1]
    rect(top, "met2", db.Box(vdd_trunk.left, vdd_bus[0], vdd_trunk.right, dac_y))
    via_stack(top, db.Box(vdd_trunk.left, vdd_bus[0], vdd_trunk.right, vdd_bus[1]), "met2", "met4")
    rect(top, "met4", db.Box(vdd_plate.right - 1000, vdd_bus[0], vdd_trunk.right, vdd_bus[1]))

    # dac control and current pins run down to the bottom edge
    dac_pins = {}
    for name in ("iref", "idac", "bias3", "bias2", "bias1", "bias0"):
        trunk = dac_ports[name][1]
        dac_pins[name] = rect(top, "met2", db.Box(trunk.left, core_box.bottom, trunk.right, dac_y + 1000))

    # bank codes: east along the bank's own lines, then down beside the core under the vss strap
    # The lowest line takes the column nearest the bank, so that no column crosses a line.
    codes = sorted(("cap2", "cap1", "cap0"), key=lambda name: bank_ports[name][1].bottom)
    for index, name in enumerate(codes):
        line = bank_ports[name][1]
        x = CODE_X + index * CODE_PITCH
        rect(top, "met2", db.Box(line.right - 500, line.bottom, x + CODE_WIDTH, line.top))
        dac_pins[name] = rect(top, "met2", db.Box(x, core_box.bottom, x + CODE_WIDTH, line.top))

    # supplies reach the bottom edge
    vdd_strap = rect(top, "met5", db.Box(vdd_strap.left, core_box.bottom, vdd_strap.right, vdd_strap.top))
    vss_strap = rect(top, "met5", db.Box(vss_strap.left, core_box.bottom, vss_strap.right, vss_strap.top))

    # rf pins on the left edge: met5 bands over the free corner above the core
    edge, base = core_box.left, core_box.top
    source_pin = core_ports["source"][1]
    source_column = grow(db.Box(source_pin.left, source_pin.bottom + 1000, source_pin.right, source_pin.top), SOURCE_COLUMN_GROWTH, 0)
    parts.cuts(top, "via4", grow(source_column, -SOURCE_COLUMN_GROWTH - 190, -310), 800, 800)
    source_band = rect(top, "met5", db.Box(edge, base + SOURCE_BAND[0], source_column.right, base + SOURCE_BAND[1]))
    rect(top, "met5", db.Box(source_column.left, source_column.bottom, source_column.right, source_band.top))

    # tank: the plate beside the bank rises on met5 straight to the top edge
    # A band out to the left edge, as the other rf pins have, cost the tank 2.5 % of its frequency
    # in inductance and capacitance and the ss_hot corner its bank reach, so the tank leaves at the top.
    cell_top = bank_box.transformed(bank_trans).top
    tank_plate = db.Box(tank_pin.left, core_box.top - 400, bank_x + TANK_PLATE_WIDTH, sheet.top)
    tank_column = db.Box(tank_pin.left + TANK_COLUMN[0], base + SOURCE_BAND[0], tank_pin.left + TANK_COLUMN[1], cell_top)
    # Magic reads a via4 over the bank's capm as a MIM contact, so the cuts stop below the unit row.
    tank_landing = tank_column & db.Box(tank_plate.left, tank_plate.bottom, tank_plate.right, sheet.bottom - 600)
    parts.cuts(top, "via4", grow(tank_landing, -310), 800, 800)
    rect(top, "met5", tank_column)

    # vss shield between the source and cascode bands, tapped off the bank's vss rail
    shield = rect(top, "met5", db.Box(edge, base + SHIELD_BAND[0], source_column.right + 600, base + SHIELD_BAND[1]))
    rail_tap = db.Box(SHIELD_TAP[0], vss_rail.bottom, vss_rail.left + 500, shield.top)
    rect(top, "met2", rail_tap)
    via_stack(top, db.Box(SHIELD_TAP[0], vss_rail.bottom, SHIELD_TAP[1], shield.top), "met2", "met5")

    # cascode: up from its trunk on met4 under the bands, then out on met5
    # The riser widens only above the core, where it clears the source pin's met4 by 0.4 um.
    cascode_pin = core_ports["cascode"][1]
    rect(top, "met4", db.Box(cascode_pin.left, cascode_pin.top - 1000, cascode_pin.right, core_box.top + 400))
    riser = rect(top, "met4", db.Box(cascode_pin.right - CASCODE_WIDTH, core_box.top + 400, cascode_pin.right, base + CASCODE_BAND[1]))
    landing = rect(top, "met4", db.Box(riser.right - CASCODE_LANDING, base + CASCODE_BAND[0], riser.right, base + CASCODE_BAND[1]))
    cascode_band = rect(top, "met5", db.Box(edge, landing.bottom, landing.right, landing.top))
    parts.cuts(top, "via4", grow(landing, -310), 800, 800)

    # gate: its plate stops 0.14 um short of the input plate's edge
    gate_plate = core_plates["gate"][1]
    gate_tab = rect(top, "met4", db.Box(edge, gate_plate.bottom, gate_plate.left + 2000, gate_plate.bottom + 10000))

    # out: met4 from the core's right edge over to the cell's right edge, under the vss strap
    out_bar = core_ports["out"][1]
    right = dac.bbox().transformed(dac_trans).right
    middle = out_bar.center().y
    via_stack(top, db.Box(out_bar.right - 6000, out_bar.bottom, out_bar.right, out_bar.top), "met2", "met4")
    out_route = rect(top, "met4", db.Box(out_bar.right - 6000, middle - OUT_WIDTH // 2, right, middle + OUT_WIDTH // 2))

    # port labels, in the schematic's order
    def at_left(band):
        return db.Box(edge, band.bottom, edge + PIN_DEPTH, band.top)

    rfin_metal, _, rfin_point = core_ports["rfin"]
    rfin_band = db.Box(edge, rfin_point.y - LANDING_HEIGHT // 2, edge, rfin_point.y + LANDING_HEIGHT // 2)
    shapes = {
        "rfin": (rfin_metal, at_left(rfin_band)),
        "gate": ("met4", at_left(gate_tab)),
        "source": ("met5", at_left(source_band)),
        "tank": ("met5", db.Box(tank_column.left, cell_top - PIN_DEPTH, tank_column.right, cell_top)),
        "out": ("met4", db.Box(right - PIN_DEPTH, out_route.bottom, right, out_route.top)),
        "cascode": ("met5", at_left(cascode_band)),
    }
    for name, shape in dac_pins.items():
        shapes[name] = ("met2", db.Box(shape.left, shape.bottom, shape.right, shape.bottom + 1000))
    shapes["vdd"] = ("met5", db.Box(vdd_strap.left, vdd_strap.bottom, vdd_strap.right, vdd_strap.bottom + 10000))
    shapes["vss"] = ("met5", db.Box(vss_strap.left, vss_strap.bottom, vss_strap.right, vss_strap.bottom + 10000))
    for name in PORTS:
        metal, shape = shapes[name]
        rect(top, metal, shape)
        parts.pin(top, metal, name, shape)
        if name in LANDED:
            parts.landing(top, metal, shape)

    # vss also on the left edge, between the rf pins
    rect(top, "met5", at_left(shield))
    parts.pin(top, "met5", "vss", at_left(shield))
    vss_edge = db.Box(edge, vss_plate.bottom + 10000, edge + PIN_DEPTH, vss_plate.bottom + 30000)
    rect(top, "met3", vss_edge)
    parts.pin(top, "met3", "vss", vss_edge)
    return top


def picture(gds, png, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--picture", metavar="PNG", help="render the written GDS to a PNG")
    arguments = parser.parse_args()
    layout = parts.new_layout()
    draw(layout)
    layout.write(arguments.gds)
    if arguments.picture:
        picture(arguments.gds, arguments.picture)
