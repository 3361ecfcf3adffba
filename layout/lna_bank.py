import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts as p

UNIT = 7.05
FIXED = 10.73
SWITCH = dict(width=7.05, length=0.15, fingers=4)
PULL = dict(width=0.35, length=150, segments=9)

# branch of each unit from left to right, None for a dummy
ROW = [None, 2, 1, 2, 0, 2, 1, 2, None]
BRANCHES = (2, 1, 0)

# code that the pulls hold with the code pins open, and the branch of each code pull from left to right
DEFAULT_CODE = 3
CODE_PULLS = (0, 2, 1)

BUS_WIDTH = 500
BUS_PITCH = 1000
TAB_WIDTH = 1500
STRAP_WIDTH = 800
SIDE_WIDTH = 1200
BRIDGE_WIDTH = 4000
PULL_GAP = 1200


def draw(layout):
    top = layout.create_cell("lna_bank")
    unit = p.mim(layout, UNIT, UNIT)
    fixed = p.mim(layout, FIXED, FIXED)
    switch = p.nmos(layout, **SWITCH, source_to_body=True)
    pull = p.res_high_po(layout, **PULL)

    unit_pitch = p.um(UNIT) + 2 * p.MIM_MARGIN + p.MIM_GAP
    centers = [index * unit_pitch + p.um(UNIT) // 2 for index in range(len(ROW))]
    gaps = [center + unit_pitch // 2 for center in centers[:-1]]
    units_y = 4500

    # switch row, mirrored so that the tap faces the units and the gate faces the buses below
    switch_box = switch.box
    switches = {}
    for index, branch in enumerate(ROW):
        if branch is not None:
            x = centers[index] - (switch_box.left + switch_box.right) // 2
            switches[index] = p.place(top, switch, x, switch_box.bottom, mirror=True)

    # unit array
    plates, tops = [], []
    for index in range(len(ROW)):
        placed = p.place(top, unit, index * unit_pitch, units_y)
        tops.append(placed["top"][0])
        plates.append(placed["bottom"][0])

    # dummies have their bottom plate on the tank through via3 at the outer side
    first, last = tops[0], tops[-1]
    p.via_stack(top, db.Box(first.left - 1000, first.bottom, first.left - p.MIM_MARGIN, first.top), "met3", "met4")
    p.via_stack(top, db.Box(last.right + p.MIM_MARGIN, last.bottom, last.right + 1000, last.top), "met3", "met4")
    row_sheet = db.Box(first.left - 1000, first.bottom, last.right + 1000, first.top)
    left_edge, right_edge = row_sheet.left - 2000, row_sheet.right + 2000

    # fixed part above the array on one bottom plate, with a band along its lower edge for the vss straps
    band = db.Box(gaps[0] - 600, plates[0].top + p.MIM_GAP, gaps[-1] + 600, plates[0].top + p.MIM_GAP + 1000)
    fixed_pitch = p.um(FIXED) + 1000
    fixed_width = 4 * fixed_pitch - 1000
    fixed_x = (first.left + last.right - fixed_width) // 2
    fixed_y = band.top
    fixed_tops = [p.place(top, fixed, fixed_x + index * fixed_pitch, fixed_y)["top"][0] for index in range(4)]
    fixed_span = db.Box(fixed_x, fixed_y, fixed_x + fixed_width, fixed_y + p.um(FIXED))
    p.rect(top, "met3", p.grow(fixed_span, p.MIM_MARGIN))
    p.rect(top, "met3", band)

    # tank sheet over the array and a wide bridge to each fixed plate
    p.rect(top, "met4", row_sheet)
    for plate in fixed_tops:
        middle = plate.center().x
        p.rect(top, "met4", db.Box(middle - BRIDGE_WIDTH // 2, row_sheet.top, middle + BRIDGE_WIDTH // 2, fixed_span.bottom))
    p.pin(top, "met4", "tank", row_sheet)

    # vss rail over the switch taps, in met1 and met2
    rail_bottom = min(placed["body"][0].bottom for placed in switches.values())
    rail = db.Box(left_edge, rail_bottom, right_edge, units_y - 300)
    p.via_stack(top, rail, "met1", "met2")
    p.pin(top, "met2", "vss", db.Box(gaps[3] - 1000, rail.bottom, gaps[3] + 1000, rail.top))

    # straps between the units return the fixed part's current to the rail, because a long thin path would spoil the tank's q
    for gap in gaps:
        strap = db.Box(gap - STRAP_WIDTH // 2, rail.top, gap + STRAP_WIDTH // 2, band.top - 200)
        p.via_stack(top, strap, "met1", "met2")
        p.via_stack(top, db.Box(strap.left, band.bottom, strap.right, strap.top), "met2", "met3")

    # plate and code buses below the switch row
    gate_bottom = min(placed["gate"][0].bottom for placed in switches.values())
    plate_bus_y, code_bus_y = {}, {}
    y = gate_bottom - 1000
    for branch in BRANCHES:
        plate_bus_y[branch] = (y - BUS_WIDTH, y)
        y -= BUS_PITCH
    y -= 500
    for branch in BRANCHES:
        code_bus_y[branch] = (y - BUS_WIDTH, y)
        y -= BUS_PITCH
    channel_bottom = y

    # each unit's bottom plate runs down over its own switch to the bus of its branch
    plate_reach = {branch: [] for branch in BRANCHES}
    for index, branch in enumerate(ROW):
        if branch is None:
            continue
        center = centers[index]
        low, high = plate_bus_y[branch]
        tab = p.rect(top, "met3", db.Box(center - TAB_WIDTH // 2, low, center + TAB_WIDTH // 2, plates[index].bottom))
        p.via_stack(top, db.Box(tab.left, low, tab.right, high), "met2", "met3")
        plate_reach[branch].append(tab)

        placed = switches[index]
        drain_top = min(strip.top for strip in placed["drain"])
        bar = p.tie(top, placed["drain"], "met1", "met2", drain_top - 4000, drain_top - 3000)
        p.via_stack(top, bar, "met2", "met3")

        gate = placed["gate"][0]
        low, high = code_bus_y[branch]
        p.rect(top, "met1", db.Box(center - 250, low, center + 250, gate.top))
        p.via_stack(top, db.Box(center - 250, low, center + 250, high), "met1", "met2")

    # pull-ups and pull-downs, each with its bus end straight below a lane between units
    pull_box = pull.box
    end2_offset = pull.pins["end2"][0].center().x
    first_lane = (len(gaps) - 2 * len(BRANCHES)) // 2
    pulls_y = channel_bottom - 2500 - pull_box.top

    vss_low = db.Box(left_edge, pulls_y + pull_box.bottom - 2500, right_edge, pulls_y + pull_box.bottom - 1500)
    vdd_rail = db.Box(left_edge, vss_low.bottom - 1500, right_edge, vss_low.bottom - 500)
    p.rect(top, "met1", vss_low)
    p.rect(top, "met2", vdd_rail)
    p.pin(top, "met2", "vdd", db.Box(left_edge, vdd_rail.bottom, left_edge + 1000, vdd_rail.top))

    # plate pulls under the middle lanes, code pulls under the outer lanes and one more beyond the last
    pulls = [(plate_bus_y[branch], role, plate_reach[branch]) for branch in BRANCHES for role in ("up", "down")]
    lanes = gaps[first_lane:first_lane + len(pulls)]
    code_reach = {branch: [] for branch in BRANCHES}
    for branch in CODE_PULLS:
        role = "up" if DEFAULT_CODE >> branch & 1 else "down"
        pulls.append((code_bus_y[branch], role, code_reach[branch]))
    lanes += [gaps[0], gaps[-1], gaps[-1] + pull_box.width() + PULL_GAP]

    for lane, (band, role, reach) in zip(lanes, pulls):
        placed = p.place(top, pull, lane - end2_offset, pulls_y)
        end1, end2 = placed["end1"][0], placed["end2"][0]

        low, high = band
        riser = p.rect(top, "met1", db.Box(end2.left, end2.top - 300, end2.right, high))
        p.via_stack(top, db.Box(riser.left, low, riser.right, high), "met1", "met2")
        reach.append(riser)

        if role == "down":
            p.rect(top, "met1", db.Box(end1.left, vss_low.top - 300, end1.right, end1.bottom + 300))
        else:
            p.via_stack(top, end1, "met1", "met2")
            p.rect(top, "met2", db.Box(end1.left, vdd_rail.top - 300, end1.right, end1.bottom + 300))

    for branch in BRANCHES:
        low, high = plate_bus_y[branch]
        reach = plate_reach[branch]
        p.rect(top, "met2", db.Box(min(b.left for b in reach), low, max(b.right for b in reach), high))

    # code buses run to the left edge for their ports
    for branch in BRANCHES:
        low, high = code_bus_y[branch]
        right = max(centers[index] for index, b in enumerate(ROW) if b == branch) + 250
        right = max([right] + [riser.right for riser in code_reach[branch]])
        p.rect(top, "met2", db.Box(left_edge, low, right, high))
        p.pin(top, "met2", f"cap{branch}", db.Box(left_edge, low, left_edge + 1000, high))

    # pull-down returns reach the rail up both sides
    p.rect(top, "met1", db.Box(left_edge, vss_low.bottom, left_edge + SIDE_WIDTH, rail.top))
    p.rect(top, "met1", db.Box(right_edge - SIDE_WIDTH, vss_low.bottom, right_edge, rail.top))

    return p.to_origin(top)


if __name__ == "__main__":
    layout = p.new_layout()
    draw(layout)
    layout.write(sys.argv[1])
