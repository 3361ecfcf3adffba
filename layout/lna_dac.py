import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts as p

MIRROR = dict(width=2, length=1, fingers=1)
SWITCH = dict(width=1, length=0.15, fingers=1)
PULL = dict(width=0.35, length=150, segments=9)

# code that the pulls hold with the code pins open
DEFAULT_CODE = 8

# unit of each place, bottom row first: D diode, F fixed, digits the code bits
ARRAY = [
    "F3DF2D1FD3F",
    "3FDDDDDDDF2",
    "F3FDD0DDF3F",
    "2FDDDDDDDF3",
    "F3DF1D2FD3F",
]
COUNTS = {"D": 24, "F": 16, "0": 1, "1": 2, "2": 4, "3": 8}

# middle net, switch gate and switch drain of each group
GROUPS = {
    "D": ("diode_drain", "vdd", "iref"),
    "F": ("fixed_drain", "vdd", "idac"),
    "0": ("drain0", "bias0", "idac"),
    "1": ("drain1", "bias1", "idac"),
    "2": ("drain2", "bias2", "idac"),
    "3": ("drain3", "bias3", "idac"),
}

PORTS = ["idac", "bias3", "bias2", "bias1", "bias0", "vdd", "vss"]
INNER = ["diode_drain", "fixed_drain", "drain3", "drain2", "drain1"]

COLUMN_PITCH = 3200
ROW_PITCH = 8350
SWITCH_X = 1850
TRACKS = 5
TRACK_PITCH = 800
FIRST_TRACK = -1550
STUB_WIDTH = 320
BUS_WIDTH = {"met1": 320, "met3": 400}
TRUNK_WIDTH = 600
TRUNK_PITCH = 1200
IREF_TRUNK = 2000
LABEL_LENGTH = 1000
PULL_GAP = 1200
BAR_WIDTH = 400
BAR_PITCH = 1000

VIA1 = ("via", 150)
VIA2 = ("via2", 200)

# unit rails, relative to a row's origin
VSS_RAIL = (-1050, -760)
IREF_RAIL = (2190, 2480)
IREF_SHEET_TOP = 3000
CELL_RIGHT = 3000


def check_array():
    rows, columns = len(ARRAY), len(ARRAY[0])
    for group, count in COUNTS.items():
        places = [(c, r) for r, row in enumerate(ARRAY) for c, unit in enumerate(row) if unit == group]
        assert len(places) == count, group
        assert 2 * sum(c for c, _ in places) == count * (columns - 1), group
        assert 2 * sum(r for _, r in places) == count * (rows - 1), group


def cut(cell, name, size, x, y):
    half = size // 2
    return p.rect(cell, name, db.Box(x - half, y - half, x + half, y + half))


def devices(layout, cell):
    """mirror at the origin, switch beside it, implants filled over the whole pitch"""
    mirror = p.place(cell, p.nmos(layout, **MIRROR, source_to_body=True), 0, 0)
    switch = p.place(cell, p.nmos(layout, **SWITCH), SWITCH_X, 0)

    # implants run across the pitch so that neighbouring cells merge
    p.rect(cell, "nsdm", db.Box(-125, -125, COLUMN_PITCH - 125, 2125))
    p.rect(cell, "psdm", db.Box(-125, -1235, COLUMN_PITCH - 125, -575))

    # mirror drain to switch source
    drain, source = mirror["drain"][0], switch["source"][0]
    bridge = p.rect(cell, "met1", db.Box(drain.left, 300, source.right, 700))

    # switch gate bar lengthened for its via, drain strip carried out to the right
    gate = switch["gate"][0]
    gate_bar = p.rect(cell, "met1", db.Box(gate.left, gate.bottom, gate.right, 1700))
    out = switch["drain"][0]
    outlet = p.rect(cell, "met1", db.Box(out.left, out.bottom, CELL_RIGHT, out.top))
    return mirror, switch, bridge, gate_bar, outlet


def unit_cell(layout):
    cell = layout.create_cell("dac_unit")
    mirror, _, _, gate_bar, _ = devices(layout, cell)

    pads = {}
    spots = {"middle": (1600, 500), "gate": (gate_bar.center().x, 1445), "drain": (2840, 500)}
    for name, (x, y) in spots.items():
        cut(cell, *VIA1, x, y)
        half = STUB_WIDTH // 2
        pads[name] = [p.rect(cell, "met2", db.Box(x - half, y - half, x + half, y + half))]
    pads["iref"] = mirror["gate"]
    return p.Part(cell, pads)


def dummy_cell(layout):
    """the same devices with every terminal on vss"""
    cell = layout.create_cell("dac_dummy")
    mirror, _, _, gate_bar, outlet = devices(layout, cell)

    source, drain, gate = mirror["source"][0], mirror["drain"][0], mirror["gate"][0]
    p.rect(cell, "met1", db.Box(source.left, gate.bottom, gate.right, gate.top))
    p.rect(cell, "met1", db.Box(source.left, source.top - 100, source.right, gate.bottom + 100))
    p.rect(cell, "met1", db.Box(drain.left, VSS_RAIL[0], drain.right, drain.bottom + 100))

    p.rect(cell, "met1", db.Box(gate_bar.left, 1400, outlet.right, gate_bar.top))
    p.rect(cell, "met1", db.Box(outlet.right - 300, VSS_RAIL[0], outlet.right, gate_bar.top))
    return p.Part(cell, {})


def draw(layout):
    check_array()
    top = layout.create_cell("lna_dac")
    unit = unit_cell(layout)
    dummy = dummy_cell(layout)

    units_high, units_wide = len(ARRAY), len(ARRAY[0])
    rows, columns = units_high + 2, units_wide + 2
    array_right = (columns - 1) * COLUMN_PITCH + CELL_RIGHT
    bottom = unit.box.bottom - 500

    # trunks: iref alone on the left, ports and then the inner nets on the right
    iref_trunk = db.Box(-400 - IREF_TRUNK, bottom, -400, 0)
    trunk_x = {}
    x = array_right + 1000
    for net in PORTS + INNER:
        trunk_x[net] = (x, x + TRUNK_WIDTH)
        x += TRUNK_PITCH
    reach = {net: [] for net in PORTS + INNER}

    # cells and row rails
    units = {}
    for row in range(rows):
        y = row * ROW_PITCH
        for column in range(columns):
            inside = 1 <= row <= units_high and 1 <= column <= units_wide
            placed = p.place(top, unit if inside else dummy, column * COLUMN_PITCH, y)
            if inside:
                units[(row, column)] = placed

        left, right = trunk_x["vss"]
        rail = p.rect(top, "met1", db.Box(30, y + VSS_RAIL[0], right, y + VSS_RAIL[1]))
        p.cuts(top, "via", db.Box(left + 85, rail.bottom + 70, right - 85, rail.top - 70), 150, 170)
        reach["vss"].append(rail)

    # iref: gate rail of each unit row in met1, doubled in met2 and carried to the left trunk
    for row in range(1, units_high + 1):
        y = row * ROW_PITCH
        first = units[(row, 1)]["iref"][0]
        rail = db.Box(first.left, y + IREF_RAIL[0], units_wide * COLUMN_PITCH + CELL_RIGHT, y + IREF_RAIL[1])
        p.via_stack(top, rail, "met1", "met2")
        p.rect(top, "met2", db.Box(iref_trunk.left, y + IREF_RAIL[0], rail.right, y + IREF_SHEET_TOP))
        iref_trunk.top = y + IREF_SHEET_TOP
    p.rect(top, "met2", iref_trunk)

    # code, supply and middle buses in the channel under each unit row, met3 and met1 sharing a track
    for row in range(1, units_high + 1):
        y = row * ROW_PITCH
        line = ARRAY[row - 1]
        nets = []
        for group in line:
            middle, gate, drain = GROUPS[group]
            wanted = [gate] + ([middle] if COUNTS[group] > 1 else []) + ([drain] if drain != "iref" else [])
            nets += [net for net in wanted if net not in nets]
        assert len(nets) <= 2 * TRACKS, line
        place_of = {}
        for index, net in enumerate(nets):
            center = y + FIRST_TRACK - (index // 2) * TRACK_PITCH
            place_of[net] = ("met3" if index % 2 == 0 else "met1", center)

        stubs = {net: [] for net in nets}
        for column, group in enumerate(line, start=1):
            placed = units[(row, column)]
            middle, gate, drain = GROUPS[group]
            ends = [("gate", gate)]

            # a lone unit's middle node needs no bus
            if COUNTS[group] > 1:
                ends.append(("middle", middle))

            # diode switches return to the iref sheet of their own row
            if drain == "iref":
                pad = placed["drain"][0]
                p.rect(top, "met2", db.Box(pad.left, pad.bottom, pad.right, y + IREF_RAIL[0] + 100))
            else:
                ends.append(("drain", drain))
            for pin, net in ends:
                pad = placed[pin][0]
                metal, center = place_of[net]
                half = BUS_WIDTH[metal] // 2
                p.rect(top, "met2", db.Box(pad.left, center - half, pad.right, pad.top))
                cut(top, *(VIA2 if metal == "met3" else VIA1), pad.center().x, center)
                stubs[net].append(pad.left)

        for net in nets:
            metal, center = place_of[net]
            half = BUS_WIDTH[metal] // 2
            left, right = trunk_x[net]
            bus = p.rect(top, metal, db.Box(min(stubs[net]) - 100, center - half, right, center + half))
            cut(top, *(VIA2 if metal == "met3" else VIA1), (left + right) // 2, center)
            reach[net].append(bus)

    # code pulls in a row above the array, bit 3 on the left, ending over the array's right edge
    pull = p.res_high_po(layout, **PULL)
    pull_box = pull.box
    bits = (3, 2, 1, 0)
    array_top = (rows - 1) * ROW_PITCH + unit.box.top
    pitch = pull_box.width() + PULL_GAP
    first_x = array_right - len(bits) * pitch + PULL_GAP - pull_box.left
    pulls_y = array_top + 1000 + len(bits) * BAR_PITCH - pull_box.bottom
    ends = []
    for number, bit in enumerate(bits):
        placed = p.place(top, pull, first_x + number * pitch, pulls_y)
        ends.append((bit, placed["end1"][0], placed["end2"][0]))

    # code ends drop to bars that step up from left to right, so that no drop crosses a bar
    for number, (bit, end1, _) in enumerate(ends):
        low = array_top + 1000 + number * BAR_PITCH
        net = f"bias{bit}"
        left, right = trunk_x[net]
        p.rect(top, "met1", db.Box(end1.left, low, end1.right, end1.bottom + 300))
        bar = p.rect(top, "met1", db.Box(end1.left, low, right, low + BAR_WIDTH))
        p.via_stack(top, db.Box(left, low, right, low + BAR_WIDTH), "met1", "met2")
        reach[net].append(bar)

    # supply ends rise to a vss bar and a vdd bar above it, so the pull-ups must sit left of the pull-downs
    ups = [end2 for bit, _, end2 in ends if DEFAULT_CODE >> bit & 1]
    downs = [end2 for bit, _, end2 in ends if not DEFAULT_CODE >> bit & 1]
    assert all(up.right < down.left for up in ups for down in downs)
    supply_low = max(end2.top for _, _, end2 in ends) + 500
    for net, group, low in (("vss", downs, supply_low), ("vdd", ups, supply_low + BAR_PITCH)):
        left, right = trunk_x[net]
        for end2 in group:
            p.rect(top, "met1", db.Box(end2.left, end2.top - 300, end2.right, low + BAR_WIDTH))
        bar = p.rect(top, "met1", db.Box(min(end2.left for end2 in group), low, right, low + BAR_WIDTH))
        p.via_stack(top, db.Box(left, low, right, low + BAR_WIDTH), "met1", "met2")
        reach[net].append(bar)

    # trunks
    for net, (left, right) in trunk_x.items():
        low = bottom if net in PORTS else min(b.bottom for b in reach[net])
        high = max(b.top for b in reach[net])
        p.rect(top, "met2", db.Box(left, low, right, high))
        if net in PORTS:
            p.pin(top, "met2", net, db.Box(left, bottom, right, bottom + LABEL_LENGTH))
    p.pin(top, "met2", "iref", db.Box(iref_trunk.left, bottom, iref_trunk.right, bottom + LABEL_LENGTH))

    return p.to_origin(top)


if __name__ == "__main__":
    layout = p.new_layout()
    draw(layout)
    layout.write(sys.argv[1])
