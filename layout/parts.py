import klayout.db as db

# gds layer and datatype, as in the kit's klayout layer properties
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut, size, spacing, enclosure below, enclosure above (dbu)
VIAS = {
    "li": ("mcon", 170, 190, 0, 60),
    "met1": ("via", 150, 170, 85, 85),
    "met2": ("via2", 200, 200, 85, 85),
    "met3": ("via3", 200, 200, 90, 90),
    "met4": ("via4", 800, 800, 190, 310),
}

# least area (dbu^2) and width (dbu) of each metal
MIN_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000, "met5": 4000000}
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}

DBU = 0.001
GRID = 5

# MIM rules: met3 around capm, capm around via3, bottom plate to any other met3
MIM_MARGIN = 140
MIM_VIA_INSET = 140
MIM_GAP = 1200

# res_high_po head: contact slot and its poly surround
RES_SLOT = (190, 2000)
RES_HEAD = 2160
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def um(value):
    return int(round(value / DBU))


def snap(value):
    return int(round(value / GRID)) * GRID


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, shape):
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def wire(cell, name, points, width):
    """manhattan path through points (dbu), square ends half a width long"""
    half = width // 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        shape = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        boxes.append(rect(cell, name, shape))
    return boxes


def label(cell, name, text, x, y):
    number, datatype = LABELS[name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))


def pin(cell, name, text, shape):
    """label at the middle of a metal shape of the top cell"""
    center = shape.center()
    label(cell, name, text, center.x, center.y)


def landing(cell, name, shape):
    """pin-purpose copy of a labelled shape, which the abstract takes as the whole pin"""
    number, datatype = PINS[name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(shape)


def grow(shape, dx, dy=None):
    return shape.enlarged(dx, dx if dy is None else dy)


def _spread(low, high, size, pitch):
    """origins of as many cuts as fit in [low, high], centred on the grid"""
    count = max((high - low - size) // pitch + 1, 0)
    if count == 0:
        return []
    start = snap(low + (high - low - (count - 1) * pitch - size) / 2)
    return [start + index * pitch for index in range(count)]


def cut_boxes(area, size, space):
    """as many square cuts as fit inside area, centred"""
    pitch = size + space
    xs = _spread(area.left, area.right, size, pitch)
    ys = _spread(area.bottom, area.top, size, pitch)
    return [db.Box(x, y, x + size, y + size) for x in xs for y in ys]


def cuts(cell, name, area, size, space):
    """array of square cuts inside area; returns their bounding box or None"""
    boxes = cut_boxes(area, size, space)
    for shape in boxes:
        rect(cell, name, shape)
    return _bounds(boxes)


def _bounds(boxes):
    if not boxes:
        return None
    total = db.Box()
    for shape in boxes:
        total += shape
    return total


class Sketch:
    """shapes of a part, drawn only when its cell is new"""

    def __init__(self):
        self.shapes = []

    def add(self, name, shape):
        self.shapes.append((name, shape))
        return shape

    def cuts(self, name, area, size, space):
        boxes = cut_boxes(area, size, space)
        for shape in boxes:
            self.add(name, shape)
        return _bounds(boxes)

    def draw(self, cell, fresh):
        if fresh:
            for name, shape in self.shapes:
                rect(cell, name, shape)


def _area_fixed(shape, name):
    """stretch a shape along its longer side until it meets the metal's least area and width"""
    least = MIN_WIDTH[name]
    if shape.width() < least:
        shape = grow(shape, snap((least - shape.width()) / 2 + GRID / 2), 0)
    if shape.height() < least:
        shape = grow(shape, 0, snap((least - shape.height()) / 2 + GRID / 2))
    if shape.area() < MIN_AREA[name]:
        if shape.width() >= shape.height():
            extra = MIN_AREA[name] / shape.height() - shape.width()
            shape = grow(shape, snap(extra / 2 + GRID), 0)
        else:
            extra = MIN_AREA[name] / shape.width() - shape.height()
            shape = grow(shape, 0, snap(extra / 2 + GRID))
    return shape


def via_stack(cell, area, bottom, top):
    """metal on every level from bottom to top over area, joined by via arrays; returns the top metal box"""
    low, high = METALS.index(bottom), METALS.index(top)
    metal = {name: area for name in METALS[low:high + 1]}
    for name in METALS[low:high]:
        cut, size, space, below, above = VIAS[name]
        inset = max(below, above)
        inner = grow(area, -inset)
        center = area.center()
        if inner.width() < size:
            left = snap(center.x - size / 2)
            inner = db.Box(left, inner.bottom, left + size, inner.top)
        if inner.height() < size:
            bottom_edge = snap(center.y - size / 2)
            inner = db.Box(inner.left, bottom_edge, inner.right, bottom_edge + size)
        placed = cuts(cell, cut, inner, size, space)
        upper = METALS[METALS.index(name) + 1]
        metal[name] = metal[name] + grow(placed, inset)
        metal[upper] = metal[upper] + grow(placed, inset)
    for name, shape in metal.items():
        rect(cell, name, _area_fixed(shape, name))
    return metal[top]


def tie(cell, strips, bottom, top, low, high, horizontal=True):
    """bar on top across parallel strips on bottom, with vias where each strip crosses the band low..high"""
    for strip in strips:
        if horizontal:
            crossing = db.Box(strip.left, low, strip.right, high)
        else:
            crossing = db.Box(low, strip.bottom, high, strip.top)
        via_stack(cell, crossing, bottom, top)
    if horizontal:
        bar = db.Box(min(s.left for s in strips), low, max(s.right for s in strips), high)
    else:
        bar = db.Box(low, min(s.bottom for s in strips), high, max(s.top for s in strips))
    return rect(cell, top, bar)


class Part:
    """a drawn cell and the metal of its terminals, in the cell's own dbu"""

    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins

    @property
    def box(self):
        return self.cell.bbox()


def to_origin(cell):
    """Moves a finished cell so that its lower left corner sits at the origin."""
    corner = cell.bbox()
    cell.transform(db.Trans(-corner.left, -corner.bottom))
    return cell


def place(parent, part, x, y, rotation=0, mirror=False):
    """instance of part with its origin at (x, y) dbu; returns its pins in the parent's dbu"""
    trans = db.Trans(rotation, mirror, x, y)
    parent.insert(db.CellInstArray(part.cell.cell_index(), trans))
    placed = {name: [trans * shape for shape in shapes] for name, shapes in part.pins.items()}
    placed["box"] = [trans * part.box]
    return placed


def _new_cell(layout, name):
    if layout.has_cell(name):
        return layout.cell(name), False
    return layout.create_cell(name), True


def _tag(value):
    return f"{value:g}".replace(".", "p")


def mos(layout, kind, width, length, fingers, dummies=0, source_to_body=False):
    """multi-finger nfet_01v8 or pfet_01v8 (kind "n" or "p"), width and length of one finger in um.

    Fingers are vertical and start with a source, so an even count has sources at both ends.
    Gates are strapped in poly above the diffusion and the tap runs below it.
    Dummy fingers and their outer strips are tied to the tap.
    Pins (met1): source and drain strips, gate bar, body bar.
    """
    name = f"{kind}fet_w{_tag(width)}_l{_tag(length)}_f{fingers}_d{dummies}" + "_tied" * source_to_body
    cell, fresh = _new_cell(layout, name)
    sketch = Sketch()
    add = sketch.add

    w, l, strip = um(width), um(length), 290
    pitch = strip + l
    gates = fingers + 2 * dummies
    right = (gates + 1) * strip + gates * l
    diffusion = add("diff", db.Box(0, 0, right, w))
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    add(implant, grow(diffusion, 125))

    # source and drain strips
    sources, drains, outer = [], [], []
    contact_rows = _spread(60, w - 60, 170, 340)
    mcon_rows = _spread(60, w - 60, 170, 360)
    for index in range(gates + 1):
        center = index * pitch + strip // 2
        for y in contact_rows:
            add("licon", db.Box(center - 85, y, center + 85, y + 170))
        li_low = contact_rows[0] - 80
        add("li", db.Box(center - 85, li_low, center + 85, contact_rows[-1] + 170 + 80))
        if not dummies <= index <= dummies + fingers:
            outer.append((center, li_low))
            continue
        for y in mcon_rows:
            add("mcon", db.Box(center - 85, y, center + 85, y + 170))
        metal = add("met1", db.Box(center - 115, mcon_rows[0] - 60, center + 115, mcon_rows[-1] + 170 + 60))
        (sources if (index - dummies) % 2 == 0 else drains).append(metal)

    # gate fingers and strap
    first, last = dummies, dummies + fingers - 1
    for gate in range(gates):
        x = strip + gate * pitch
        active = first <= gate <= last
        add("poly", db.Box(x, -130 if active else -500, x + l, w + 170 if active else w + 130))
    strap_left = strip + first * pitch
    strap_right = strip + last * pitch + l
    middle = (strap_left + strap_right) // 2
    strap_left, strap_right = min(strap_left, middle - 165), max(strap_right, middle + 165)
    add("poly", db.Box(strap_left, w + 170, strap_right, w + 500))
    contacts = sketch.cuts("licon", db.Box(strap_left + 80, w + 250, strap_right - 80, w + 420), 170, 170)
    add("npc", grow(contacts, 100))
    gate_li = add("li", db.Box(contacts.left - 100, w + 250, contacts.right + 100, w + 420))
    gate_mcons = sketch.cuts("mcon", gate_li, 170, 190)
    gate_metal = add("met1", db.Box(gate_mcons.left - 60, w + 190, gate_mcons.right + 60, w + 480))

    # body tap
    tap_box = add("tap", db.Box(0, -1110, right, -700))
    add(tap_implant, grow(tap_box, 125))
    tap_contacts = sketch.cuts("licon", db.Box(120, -990, right - 120, -820), 170, 170)
    tap_li = add("li", db.Box(tap_contacts.left - 80, -990, tap_contacts.right + 80, -820))
    tap_mcons = sketch.cuts("mcon", tap_li, 170, 190)
    body_metal = add("met1", db.Box(tap_mcons.left - 60, -1050, tap_mcons.right + 60, -760))

    # dummies tied to the tap in li
    sides = [range(0, dummies), range(last + 1, gates)] if dummies else []
    for side in sides:
        centers = [strip + gate * pitch + l // 2 for gate in side]
        pad = add("poly", db.Box(min(centers) - 135, -500, max(centers) + 135, -170))
        pad_contacts = sketch.cuts("licon", db.Box(pad.left + 50, -420, pad.right - 50, -250), 170, 170)
        add("npc", grow(pad_contacts, 100))
        add("li", db.Box(pad_contacts.left - 80, tap_li.bottom, pad_contacts.right + 80, -250))
    for center, li_low in outer:
        add("li", db.Box(center - 85, tap_li.bottom, center + 85, li_low + 170))

    if source_to_body:
        sources = [add("met1", db.Box(s.left, body_metal.bottom, s.right, s.top)) for s in sources]

    if kind == "p":
        add("nwell", db.Box(-180, tap_box.bottom - 180, right + 180, w + 180))

    sketch.draw(cell, fresh)
    return Part(cell, {"source": sources, "drain": drains, "gate": [gate_metal], "body": [body_metal]})


def nmos(layout, width, length, fingers, dummies=0, source_to_body=False):
    return mos(layout, "n", width, length, fingers, dummies, source_to_body)


def pmos(layout, width, length, fingers, dummies=0, source_to_body=False):
    return mos(layout, "p", width, length, fingers, dummies, source_to_body)


def mim(layout, width, length):
    """cap_mim_m3_1 of width x length um: top plate on met4 (pin "top"), bottom plate on met3 (pin "bottom")"""
    cell, fresh = _new_cell(layout, f"mim_w{_tag(width)}_l{_tag(length)}")
    sketch = Sketch()
    plate = sketch.add("capm", db.Box(0, 0, um(width), um(length)))
    bottom = sketch.add("met3", grow(plate, MIM_MARGIN))
    sketch.cuts("via3", grow(plate, -MIM_VIA_INSET), 200, 200)
    sketch.add("met4", plate)
    sketch.draw(cell, fresh)
    return Part(cell, {"top": [plate], "bottom": [bottom]})


def res_high_po(layout, width, length, segments=1, gap=0.4):
    """res_high_po of one of the kit's widths and a total body length in um, folded into segments.

    Segments stand side by side and are joined head to head in li. Magic extracts each body as
    its drawn length, so the segments add up to length, but each segment brings its own head
    resistance into the extracted netlist.
    Pins (met1): "end1" on the first segment's lower head, "end2" on the last segment's free head.
    """
    if not any(abs(width - allowed) < 1e-6 for allowed in RES_WIDTHS):
        raise ValueError(f"res_high_po width {width} um is not one of the kit's {RES_WIDTHS}")
    cell, fresh = _new_cell(layout, f"rhigh_w{_tag(width)}_l{_tag(length)}_s{segments}")
    sketch = Sketch()
    add = sketch.add

    w, pitch = um(width), um(width) + um(gap)
    total = um(length)
    body = snap(total / segments)
    bodies = [body] * (segments - 1) + [total - body * (segments - 1)]
    slot_width, slot_length = RES_SLOT
    slots = max((w - 160 - slot_width) // (slot_width + 170) + 1, 1)
    slot_span = slots * slot_width + (slots - 1) * 170
    heads = []
    for index, height in enumerate(bodies):
        x = index * pitch
        add("poly", db.Box(x, -RES_HEAD, x + w, height + RES_HEAD))
        add("polyres", db.Box(x, 0, x + w, height))
        ends = []
        for low in (-RES_HEAD, height):
            slot_left = x + snap((w - slot_span) / 2)
            for slot in range(slots):
                left = slot_left + slot * (slot_width + 170)
                add("licon", db.Box(left, low + 80, left + slot_width, low + 80 + slot_length))
            ends.append(add("li", db.Box(slot_left - 80, low, slot_left + slot_span + 80, low + RES_HEAD)))
        heads.append(ends)

    # fold: heads joined in pairs, alternately at the top and the bottom
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        mine, other = heads[index][end], heads[index + 1][end]
        add("li", db.Box(mine.left, max(mine.bottom, other.bottom), other.right, min(mine.top, other.top)))

    # markers
    span = db.Box(0, -RES_HEAD, (segments - 1) * pitch + w, max(bodies) + RES_HEAD)
    add("npc", grow(span, 100))
    marker = grow(span, max(200, snap((1270 - span.width()) / 2 + GRID)), 200)
    add("rpm", marker)
    add("psdm", marker)

    # met1 terminals
    free = heads[-1][1] if segments % 2 == 1 else heads[-1][0]
    pins = []
    for head in (heads[0][0], free):
        center = head.center().x
        rows = _spread(head.bottom, head.top, 170, 360)
        for y in rows:
            add("mcon", db.Box(center - 85, y, center + 85, y + 170))
        pins.append(add("met1", db.Box(center - 145, rows[0] - 60, center + 145, rows[-1] + 170 + 60)))

    sketch.draw(cell, fresh)
    return Part(cell, {"end1": [pins[0]], "end2": [pins[1]]})
