import argparse
import re
from pathlib import Path

import klayout.db as db

# the kit's routing layers by their tech LEF names: drawing, label and pin (gds layer, datatype)
METALS = {
    "li1": ((67, 20), (67, 5), (67, 16)),
    "met1": ((68, 20), (68, 5), (68, 16)),
    "met2": ((69, 20), (69, 5), (69, 16)),
    "met3": ((70, 20), (70, 5), (70, 16)),
    "met4": ((71, 20), (71, 5), (71, 16)),
    "met5": ((72, 20), (72, 5), (72, 16)),
}

# lna_top's pins; any other pin is INOUT and SIGNAL
DIRECTIONS = {
    "rfin": "INPUT", "iref": "INPUT", "out": "OUTPUT", "idac": "OUTPUT",
    "bias3": "INPUT", "bias2": "INPUT", "bias1": "INPUT", "bias0": "INPUT",
    "cap2": "INPUT", "cap1": "INPUT", "cap0": "INPUT",
}
USES = {"vdd": "POWER", "vss": "GROUND"}
USES.update(dict.fromkeys(("rfin", "gate", "source", "tank", "out", "cascode", "iref", "idac"), "ANALOG"))


class AbstractError(Exception):
    pass


def subckt_ports(path, cell):
    """ports of .subckt cell in a SPICE file, continuation lines joined"""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise AbstractError(f"{path} has no .subckt {cell}")


def labels(cell):
    """(text, metal, point) of every label in the cell itself, not in its children"""
    layout = cell.layout()
    found = []
    for metal, (_, label_layer, _) in METALS.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text_pos
                found.append((shape.text_string, metal, db.Point(position.x, position.y)))
    return found


def pin_region(cell, layer):
    """pin-purpose shapes drawn in the cell itself"""
    index = cell.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def abstract(cell, ports):
    """pins as {port: {metal: [polygon]}} and obstructions as {metal: [polygon]}, in dbu

    A port's pin is the metal under its label, or, where a pin-purpose shape lies under the
    label, that shape alone, with the rest of the metal left as obstruction.
    """
    layout = cell.layout()
    placed = [(text, metal, point) for text, metal, point in labels(cell) if text in ports]
    missing = [port for port in ports if port not in {text for text, _, _ in placed}]
    if missing:
        raise AbstractError(f"{cell.name} has no label for {', '.join(missing)}")

    pins = {port: {} for port in ports}
    obstructions = {}
    for metal, (drawing, _, pin_layer) in METALS.items():
        index = layout.find_layer(*drawing)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        landings = pin_region(cell, pin_layer)
        bare_landings = landings - region
        if not bare_landings.is_empty():
            raise AbstractError(f"a {metal} pin shape at {bare_landings.bbox()} is not on {metal}")
        here = [(text, point) for text, layer, point in placed if layer == metal]
        for shape in landings.each():
            if not any(shape.inside(point) for _, point in here):
                raise AbstractError(f"the {metal} pin shape at {shape.bbox()} holds no port's label")
        taken = set()
        for polygon in region.merged().each():
            owners = {text for text, point in here if polygon.inside(point)}
            taken |= owners
            if len(owners) > 1:
                raise AbstractError(f"{' and '.join(sorted(owners))} share one {metal} shape at {polygon.bbox()}")
            if not owners:
                obstructions.setdefault(metal, []).append(polygon)
                continue
            owner = owners.pop()
            point = next(point for text, point in here if text == owner)
            landing = db.Region([shape for shape in landings.each() if shape.inside(point)])
            if landing.is_empty():
                pins[owner].setdefault(metal, []).append(polygon)
                continue
            pins[owner].setdefault(metal, []).extend(landing.merged().each())
            obstructions.setdefault(metal, []).extend((db.Region(polygon) - landing).merged().each())
        bare = sorted({text for text, _ in here} - taken)
        if bare:
            raise AbstractError(f"the {metal} label of {', '.join(bare)} is on no {metal}")
    return pins, obstructions


def microns(value, dbu):
    nanometres = value * dbu * 1000
    if abs(nanometres - round(nanometres)) > 1e-6:
        raise AbstractError(f"{value} dbu is off the 1 nm grid of the tech LEF")
    return f"{round(nanometres) / 1000:.3f}"


def geometry(polygons, dbu, indent):
    lines = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(microns(value, dbu) for value in corners)} ;")
            else:
                points = " ".join(f"{microns(point.x, dbu)} {microns(point.y, dbu)}" for point in piece.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write_lef(cell, ports):
    dbu = cell.layout().dbu
    pins, obstructions = abstract(cell, ports)
    box = cell.bbox()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        # shapes keep the GDS's coordinates, and ORIGIN moves the bounding box's lower left onto the placement point
        f"  ORIGIN {microns(-box.left, dbu)} {microns(-box.bottom, dbu)} ;",
        f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;",
    ]

    for port in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {DIRECTIONS.get(port, 'INOUT')} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
            "    PORT",
        ]
        for metal, polygons in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += geometry(polygons, dbu, "        ")
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for metal, polygons in obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += geometry(polygons, dbu, "      ")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write the LEF abstract of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("spice", help="netlist whose .subckt gives the cell's ports")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="cell to abstract (default: the GDS's top cell)")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
    if cell is None:
        raise SystemExit(f"{arguments.gds} has no cell {arguments.cell}")
    try:
        text = write_lef(cell, subckt_ports(arguments.spice, cell.name))
    except AbstractError as error:
        raise SystemExit(f"{arguments.gds}: {error}")
    Path(arguments.lef).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.lef).write_text(text)


if __name__ == "__main__":
    main()
