import sys

import klayout.db as db

import parts
from parts import grow, rect, um, via_stack

NAME = "lna_core"

# m1 and m2 fingers, dbu
FINGER_WIDTH = 2640
GATE_LENGTH = 150
STRIP = 290
PITCH = STRIP + GATE_LENGTH
ROW_FINGERS = 50
ROW_GATES = ROW_FINGERS + 2
ROW_LENGTH = ROW_GATES * PITCH + STRIP

# ladder bars and straps beside each row
BAR_LOW, BAR_HIGH = 120, 790
BAR_CONTACTS = ((200, 370), (540, 710))
STRAP_LOW, STRAP_WIDTH = 130, 1000
STRAP_HIGH = STRAP_LOW + STRAP_WIDTH

# vertical stack of the device block, dbu from its lowest row's diffusion
PAIR_GAP = 2 * STRAP_HIGH + 140
BUS_MARGIN = STRAP_HIGH + 200
BUS_HEIGHT = 2000
BUS_GAP = 2 * BUS_MARGIN + BUS_HEIGHT
BUS_LEFT = 300


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def strip_center(index):
    return index * PITCH + STRIP // 2


def gate_left(index):
    return STRIP + index * PITCH


def ladder(sketch, top):
    """poly bar over one end of every real finger, two rows of contacts, li bar and met1 strap"""
    side = 1 if top else -1
    edge = FINGER_WIDTH if top else 0

    def span(low, high):
        return (edge + side * low, edge + side * high)

    first, last = gate_left(1), gate_left(ROW_FINGERS) + GATE_LENGTH
    low, high = span(BAR_LOW, BAR_HIGH)
    sketch.add("poly", box(first, low, last, high))
    placed = []
    for contact_low, contact_high in BAR_CONTACTS:
        low, high = span(contact_low, contact_high)
        for index in range(2, ROW_FINGERS + 1):
            center = strip_center(index)
            placed.append(sketch.add("licon", box(center - 85, low, center + 85, high)))
    left = min(shape.left for shape in placed)
    right = max(shape.right for shape in placed)
    low, high = span(BAR_LOW - 20, BAR_HIGH + 20)
    sketch.add("npc", box(left - 100, low, right + 100, high))
    low, high = span(BAR_LOW, BAR_HIGH)
    bar = sketch.add("li", box(left - 80, low, right + 80, high))
    mcons = sketch.cuts("mcon", bar, 170, 190)
    low, high = span(STRAP_LOW, STRAP_HIGH)
    strap = sketch.add("met1", box(mcons.left - 60, low, mcons.right + 60, high))
    return strap


def dummy_tie(sketch, mirror):
    """the end dummy's gate and outer strip tied in li to the row's outer strip"""

    def x(value):
        return ROW_LENGTH - value if mirror else value

    top = FINGER_WIDTH
    sketch.add("poly", box(x(120), top + BAR_LOW, x(450), top + BAR_HIGH))
    for contact_low, contact_high in BAR_CONTACTS:
        sketch.add("licon", box(x(200), top + contact_low, x(370), top + contact_high))
    sketch.add("npc", box(x(100), top + BAR_LOW - 20, x(470), top + BAR_HIGH + 20))
    sketch.add("li", box(x(60), 2335, x(450), top + BAR_HIGH))
    sketch.add("li", box(x(60), 2335, x(670), 2505))


def device_row(layout, device):
    """one row of 50 fingers with an end dummy on each side and gate ladders at one or both ends"""
    cell_name = f"{NAME}_row_{device}"
    if layout.has_cell(cell_name):
        cell = layout.cell(cell_name)
        fresh = False
    else:
        cell = layout.create_cell(cell_name)
        fresh = True
    sketch = parts.Sketch()
    add = sketch.add

    diffusion = add("diff", box(0, 0, ROW_LENGTH, FINGER_WIDTH))
    add("nsdm", grow(diffusion, 125))

    # gates
    # M1's fingers are contacted at their top end alone. Its gate resistance, some 2.8 ohm, then
    # gives the input port the loss above 5 GHz that the extracted core lacked (mu_source 1.02 at
    # 10 GHz with the fingers contacted at both ends).
    both_ends = device != "m1"
    for index in range(ROW_GATES):
        x = gate_left(index)
        dummy = index in (0, ROW_GATES - 1)
        add("poly", box(x, -130 if dummy or not both_ends else -BAR_HIGH, x + GATE_LENGTH, FINGER_WIDTH + BAR_HIGH))

    # source and drain strips
    pads = {}
    for index in range(ROW_GATES + 1):
        center = strip_center(index)
        for row in range(7):
            y = 215 + row * 340
            add("licon", box(center - 85, y, center + 85, y + 170))
        add("li", box(center - 85, 135, center + 85, 2505))
        if index in (0, ROW_GATES):
            continue
        # m1's sources get met1 along the whole strip, every other strip only the half where it
        # leaves the row, which keeps the strips' side coupling off the tank and the drain
        leaves_low = index % 2 == 1
        if leaves_low and device == "m1":
            mcon_rows, low, high = range(7), 95, 2545
        elif leaves_low:
            mcon_rows, low, high = range(4), 95, 1465
        else:
            mcon_rows, low, high = range(3, 7), 1175, 2545
        for row in mcon_rows:
            y = 155 + row * 360
            add("mcon", box(center - 85, y, center + 85, y + 170))
        add("met1", box(center - 130, low, center + 130, high))
        rows = [285, 605, 925] if leaves_low else [1565, 1885, 2205]
        for y in rows:
            add("via", box(center - 75, y, center + 75, y + 150))
        pads[index] = add("met2", box(center - 130, rows[0] - 190, center + 130, rows[-1] + 340))

    straps = [ladder(sketch, True)] + ([ladder(sketch, False)] if both_ends else [])
    dummy_tie(sketch, False)
    dummy_tie(sketch, True)
    sketch.draw(cell, fresh)
    return parts.Part(cell, {"top_strap": [straps[0]], "bottom_strap": straps[1:],
                             "odd": [pads[k] for k in sorted(pads) if k % 2 == 1],
                             "even": [pads[k] for k in sorted(pads) if k % 2 == 0]})


def tap_bar(cell, shape, inner=None, strap=None):
    """p+ tap strip under li, contacted within inner, with a met1 strap over it when given"""
    rect(cell, "tap", shape)
    rect(cell, "psdm", grow(shape, 125))
    area = inner or shape
    across = shape.width() >= shape.height()
    if across:
        cut_area = box(area.left + 120, shape.bottom + 120, area.right - 120, shape.top - 120)
    else:
        cut_area = box(shape.left + 120, area.bottom + 120, shape.right - 120, area.top - 120)
    parts.cuts(cell, "licon", cut_area, 170, 170)
    li = rect(cell, "li", shape)
    if strap is None:
        return li
    ends = (60, 30) if across else (30, 60)
    parts.cuts(cell, "mcon", cut_area & grow(strap, -ends[0], -ends[1]), 170, 190)
    return rect(cell, "met1", strap)


def device_block(layout):
    """m1 and m2 in three mirrored pairs of rows, with buses, trunks and a tap ring"""
    cell = layout.create_cell(f"{NAME}_devices")
    rows = {device: device_row(layout, device) for device in ("m1", "m2")}
    width = FINGER_WIDTH

    # rows, bottom to top: (device, x, diffusion bottom, mirrored)
    bottoms = []
    y = 100 + BUS_HEIGHT + BUS_MARGIN
    for device, mirrored, after in (("m1", False, PAIR_GAP), ("m2", False, BUS_GAP), ("m2", True, PAIR_GAP),
                                     ("m1", True, BUS_GAP), ("m1", False, PAIR_GAP), ("m2", False, 0)):
        bottoms.append((device, PITCH if device == "m2" else 0, y, mirrored))
        y += width + after
    top_row = bottoms[-1][2] + width

    buses = {
        "a": box(BUS_LEFT, 100, BUS_LEFT, 100 + BUS_HEIGHT),
        "b": box(BUS_LEFT, bottoms[1][2] + width + BUS_MARGIN, BUS_LEFT, bottoms[2][2] - BUS_MARGIN),
        "c": box(BUS_LEFT, bottoms[3][2] + width + BUS_MARGIN, BUS_LEFT, bottoms[4][2] - BUS_MARGIN),
        "d": box(BUS_LEFT, top_row + BUS_MARGIN, BUS_LEFT, top_row + BUS_MARGIN + BUS_HEIGHT),
    }
    gate_x = (-3000, -1100)
    drain_x = (23800, 24600)
    cascode_x = (24900, 26100)
    source_x = (26600, 29600)
    tank_x = (30200, 33200)

    gate_straps, cascode_straps, gap_bars = [], [], []
    for number, (device, x, bottom, mirrored) in enumerate(bottoms):
        trans = db.Trans(0, mirrored, x, bottom + width if mirrored else bottom)
        row = rows[device]
        cell.insert(db.CellInstArray(row.cell.cell_index(), trans))
        straps = [trans * shape for shape in row.pins["top_strap"] + row.pins["bottom_strap"]]
        (gate_straps if device == "m1" else cascode_straps).extend(straps)
        odd = [trans * shape for shape in row.pins["odd"]]
        even = [trans * shape for shape in row.pins["even"]]

        # m1: odd strips are sources, even ones drains; m2: odd strips are m1's drain, even ones the tank
        pair = number // 2
        if device == "m1":
            bus = buses["a" if number == 0 else "c"]
            outward, inward = odd, even
        else:
            bus = buses["b" if number in (1, 2) else "d"]
            outward, inward = even, odd
        gap_low = bottoms[2 * pair][2] + width
        if pair == 1:
            gap_bar = box(895, gap_low + 300, drain_x[1], gap_low + 1000)
        else:
            gap_bar = box(895, gap_low + 1400, drain_x[1], gap_low + 2100)
        for pad in outward:
            rect(cell, "met2", box(pad.left, min(pad.bottom, bus.bottom), pad.right, max(pad.top, bus.top)))
        for pad in inward:
            rect(cell, "met2", box(pad.left, min(pad.bottom, gap_bar.bottom), pad.right, max(pad.top, gap_bar.top)))
        if gap_bar not in gap_bars:
            rect(cell, "met2", gap_bar)
            gap_bars.append(gap_bar)

    # m1's drain of the three pairs joined on met4 beside the rows
    for gap_bar in gap_bars:
        via_stack(cell, box(drain_x[0], gap_bar.bottom, drain_x[1], gap_bar.top), "met2", "met4")
    rect(cell, "met4", box(drain_x[0], gap_bars[0].bottom, drain_x[1], gap_bars[-1].top))

    # gate straps reach the gate trunk on the left, cascode straps the cascode trunk on the right
    # The gate straps cross the ring's left bar on met2, because the bar's own met1 runs up the
    # whole side. Their met2 stops short of the first drain pad that passes the strap at x 895.
    ring_left, ring_right = -900, 26610
    for strap in gate_straps:
        hop = box(ring_left + 500, strap.bottom, 600, strap.top)
        rect(cell, "met1", box(hop.left, strap.bottom, strap.left, strap.top))
        via_stack(cell, hop, "met1", "met2")
        rect(cell, "met2", box(gate_x[0], strap.bottom, hop.right, strap.top))
    for strap in cascode_straps:
        rect(cell, "met1", box(strap.right, strap.bottom, cascode_x[1], strap.top))
    gate_low = min(s.bottom for s in gate_straps)
    gate_high = max(s.top for s in gate_straps)
    gate = via_stack(cell, box(gate_x[0], gate_low, gate_x[1], gate_high), "met1", "met4")
    cascode_low = min(s.bottom for s in cascode_straps)
    cascode_high = max(s.top for s in cascode_straps)
    rect(cell, "met1", box(cascode_x[0], cascode_low, cascode_x[1], cascode_high))
    free = [(buses["a"].top, buses["b"].bottom), (buses["b"].top, buses["c"].bottom), (buses["c"].top, buses["d"].bottom)]
    for low, high in free:
        via_stack(cell, box(cascode_x[0], low + 500, cascode_x[1], high - 500), "met1", "met4")
    cascode = rect(cell, "met4", box(cascode_x[0], cascode_low, cascode_x[1], cascode_high))

    # source buses run to the source trunk, tank buses pass under it on met2 to the tank trunk
    for name in ("a", "c"):
        via_stack(cell, box(buses[name].left, buses[name].bottom, source_x[1], buses[name].top), "met2", "met3")
    for name in ("b", "d"):
        via_stack(cell, box(buses[name].left, buses[name].bottom, source_x[0] - 500, buses[name].top), "met2", "met3")
        rect(cell, "met2", box(buses[name].left, buses[name].bottom, tank_x[1], buses[name].top))
        via_stack(cell, box(tank_x[0], buses[name].bottom, tank_x[1], buses[name].top), "met2", "met3")
    source = via_stack(cell, box(source_x[0], buses["a"].bottom, source_x[1], buses["c"].top), "met3", "met4")
    tank = via_stack(cell, box(tank_x[0], buses["b"].bottom, tank_x[1], buses["d"].top), "met3", "met4")

    # tap ring with bars through the two bus gaps, strapped in met1 all round and down to vss
    # The right bar lies beyond the cascode trunk, and the middle bars' met1 stops short of the
    # trunk, so they reach vss through the left bar. The top bar clears bus d's met2.
    ring_top = top_row + BUS_MARGIN + BUS_HEIGHT + 700
    inner = box(ring_left + 510, 0, ring_right - 510, 0)
    strap_left, strap_right = ring_left + 60, ring_right - 60
    bottom_bar = tap_bar(cell, box(ring_left, -700, ring_right, -290), inner,
                         box(strap_left, -640, strap_right, -350))
    tap_bar(cell, box(ring_left, ring_top - 410, ring_right, ring_top), inner,
            box(strap_left, ring_top - 350, strap_right, ring_top - 60))
    tap_bar(cell, box(ring_left, -700, ring_left + 410, ring_top), strap=box(strap_left, -640, ring_left + 350, ring_top - 60))
    tap_bar(cell, box(ring_right - 410, -700, ring_right, ring_top), strap=box(ring_right - 350, -640, strap_right, ring_top - 60))
    for upper, lower in ((bottoms[2][2], bottoms[1][2] + width), (bottoms[4][2], bottoms[3][2] + width)):
        middle = (upper + lower) // 2
        tap_bar(cell, box(ring_left, middle - 205, ring_right, middle + 205), inner,
                box(strap_left, middle - 145, cascode_x[0] - 140, middle + 145))
    rect(cell, "met1", box(2000, -2000, 20000, bottom_bar.top))
    via_stack(cell, box(2000, -1500, 20000, -800), "met1", "met3")
    vss = rect(cell, "met3", box(2000, -2000, 20000, -800))

    return parts.Part(cell, {"gate": [gate], "cascode": [cascode], "source": [source], "tank": [tank], "vss": [vss]})


def place(cell, part, x, y):
    return parts.place(cell, part, um(x), um(y))


def head_li(x, y, width, length):
    """li over the lower and upper heads of a res_high_po placed at (x, y) um, dbu"""
    w = um(width)
    slots = max((w - 160 - 190) // 360 + 1, 1)
    span = slots * 190 + (slots - 1) * 170
    left = um(x) + parts.snap((w - span) / 2) - 80
    right = left + span + 160
    body = um(y)
    return (box(left, body - parts.RES_HEAD, right, body),
            box(left, body + um(length), right, body + um(length) + parts.RES_HEAD))


def head_plate(cell, li):
    """more contacts on a resistor head beside the part's own column, under a met1 plate"""
    center = li.center().x
    for area in (box(li.left, li.bottom, center - 275, li.top), box(center + 275, li.bottom, li.right, li.top)):
        if area.width() >= 170:
            parts.cuts(cell, "mcon", area, 170, 190)
    return rect(cell, "met1", grow(li, 60))


def resistor(cell, layout, x, y, width, length, lower, upper):
    """res_high_po with its body from y up; lower and upper name the top metal of each head's stack"""
    place(cell, parts.res_high_po(layout, width, length), x, y)
    heads = []
    for li, top in zip(head_li(x, y, width, length), (lower, upper)):
        plate = head_plate(cell, li)
        heads.append(via_stack(cell, plate, "met1", top) if top != "met1" else plate)
    return heads


def npc_fill(cell, x, y, count, width, length, pitch=6.0):
    """one npc over a row of resistors, whose own npc would leave gaps under the least space"""
    rect(cell, "npc", box(um(x) - 100, um(y) - parts.RES_HEAD - 100, um(x + (count - 1) * pitch + width) + 100,
                          um(y + length) + parts.RES_HEAD + 100))


def mim_array(cell, layout, x, y, columns, rows, side, gap=2.0):
    """equal mim units in a grid; returns the boxes that join their bottom and top plates"""
    unit = parts.mim(layout, side, side)
    for column in range(columns):
        for row in range(rows):
            place(cell, unit, x + column * (side + gap), y + row * (side + gap))
    plates = box(um(x), um(y), um(x + columns * side + (columns - 1) * gap), um(y + rows * side + (rows - 1) * gap))
    return grow(plates, parts.MIM_MARGIN), plates


def label_box(cell, layer, text, shape):
    rect(cell, layer, shape)
    parts.pin(cell, layer, text, shape)


def draw(layout):
    cell = layout.create_cell(NAME)

    def add(layer, x0, y0, x1, y1):
        return rect(cell, layer, box(um(x0), um(y0), um(x1), um(y1)))

    # supply decoupling: two rows of damped units to vss through rdamp, one row of plain units
    damp_plate, _ = mim_array(cell, layout, 0, 0, 4, 2, 50)
    vss_plate, _ = mim_array(cell, layout, 0, 112, 4, 1, 50)
    rect(cell, "met3", damp_plate)
    rect(cell, "met3", vss_plate)
    vdd = add("met4", 0, 0, 206, 162)
    for index in range(12):
        x = 67 + index * 6.0
        damp_head, vss_head = resistor(cell, layout, x, 105.16, 5.73, 1.0, "met3", "met3")
        rect(cell, "met3", box(damp_head.left, damp_plate.top - 100, damp_head.right, damp_head.top))
        rect(cell, "met3", box(vss_head.left, vss_head.bottom, vss_head.right, vss_plate.bottom + 100))
    npc_fill(cell, 67, 105.16, 12, 5.73, 1.0)

    # input dc block and cascode decoupling
    rfin_plate, gate_plates = mim_array(cell, layout, 0, 165.5, 2, 4, 25)
    rect(cell, "met3", rfin_plate)
    rect(cell, "met4", gate_plates)
    cascode_plate, cascode_plates = mim_array(cell, layout, 56, 164, 2, 2, 25)
    rect(cell, "met3", cascode_plate)
    rect(cell, "met3", box(cascode_plate.left, vss_plate.top - 100, cascode_plate.right, cascode_plate.bottom + 100))
    rect(cell, "met4", cascode_plates)

    # m1 and m2
    devices = place(cell, device_block(layout), 58, 218)
    gate_trunk = devices["gate"][0]
    rect(cell, "met4", box(gate_plates.right - 100, gate_trunk.bottom, gate_trunk.left + 100, gate_trunk.top))
    cascode_trunk = devices["cascode"][0]
    rect(cell, "met4", box(cascode_trunk.left, cascode_plates.top - 1000, cascode_trunk.right, cascode_trunk.top))
    top = um(272)
    cascode_pin = box(cascode_trunk.left, cascode_trunk.top - 100, cascode_trunk.right, top)
    source_trunk = devices["source"][0]
    source_pin = box(source_trunk.left, source_trunk.top - 100, source_trunk.right, top)
    tank_trunk = devices["tank"][0]
    tank_pin = box(tank_trunk.left, tank_trunk.top - 100, tank_trunk.right, top)
    for shape in (source_pin, tank_pin):
        rect(cell, "met3", shape)
        rect(cell, "met4", shape)
        via_stack(cell, box(shape.left, shape.bottom + 400, shape.right, shape.top), "met3", "met4")

    # tank: de-q to vdd, output coupling, series and shunt output resistors
    coupling = parts.mim(layout, 27.2, 27.2)
    coupling_pins = place(cell, coupling, 113, 244)
    tank_plate = coupling_pins["bottom"][0]
    rect(cell, "met3", box(tank_trunk.right - 100, um(245), tank_plate.left + 100, um(251)))
    vdd_head, tank_head = resistor(cell, layout, 113, 218.3, 5.73, 15.0, "met4", "met3")
    rect(cell, "met3", box(tank_head.left, tank_head.bottom, tank_head.right, tank_plate.bottom + 100))
    rect(cell, "met4", box(um(112.5), vdd.top - 100, um(119.2), vdd_head.top))
    out_heads = []
    for index in range(4):
        out_head, coupled_head = resistor(cell, layout, 121 + index * 6.0, 232.0, 5.73, 0.83, "met1", "met4")
        out_heads.append(out_head)
        rect(cell, "met4", box(coupled_head.left, coupled_head.bottom, coupled_head.right, coupling_pins["top"][0].bottom + 100))
    npc_fill(cell, 121, 232.0, 4, 5.73, 0.83)
    rout_vss, rout_out = resistor(cell, layout, 148, 226.71, 1.41, 3.13, "met3", "met1")
    rect(cell, "met3", box(rout_vss.left, vss_plate.top - 100, rout_vss.right, rout_vss.top))
    out_bar = box(out_heads[0].left, out_heads[0].bottom, rout_out.right, out_heads[0].top)
    via_stack(cell, out_bar, "met1", "met2")
    out_pin = box(out_bar.right - 100, out_bar.bottom, um(206), out_bar.top)

    # ports
    edge = um(206)
    label_box(cell, "met3", "rfin", box(rfin_plate.left, um(200), rfin_plate.left + 2000, um(210)))
    label_box(cell, "met4", "gate", box(gate_plates.left + 20000, gate_plates.top - 2000, gate_plates.left + 30000, gate_plates.top))
    label_box(cell, "met3", "source", source_pin)
    label_box(cell, "met3", "tank", tank_pin)
    label_box(cell, "met2", "out", out_pin)
    label_box(cell, "met4", "cascode", cascode_pin)
    label_box(cell, "met4", "vdd", box(edge - 2000, um(70), edge, um(80)))
    label_box(cell, "met3", "vss", box(edge - 2000, um(130), vss_plate.right, um(140)))
    return cell


if __name__ == "__main__":
    layout = parts.new_layout()
    draw(layout)
    layout.write(sys.argv[1])
