import re

# 0.29 um contacted strips shared along a row: the drains on floor((n+1)/2) of them, the sources on floor((n+2)/2)
STRIP_UM = 0.29
MODEL = "sky130_fd_pr__nfet_01v8"


class FingerError(ValueError):
    pass


def junctions(finger, count):
    """ad, as, pd, ps of a row of count fingers of width finger, with its strips shared."""
    drains = (count + 1) // 2
    sources = (count + 2) // 2
    return {"ad": drains * finger * STRIP_UM, "as": sources * finger * STRIP_UM,
            "pd": 2 * drains * (finger + STRIP_UM), "ps": 2 * sources * (finger + STRIP_UM)}


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def shared_row(count, copy):
    """Slots of a row that holds copy fingers of another device in its middle.

    The row runs end dummy, the first half of the device, dummy, the copy, dummy, the rest of the
    device, end dummy, all on one diffusion, so that the copy's fingers see the stress of the
    device's inner fingers. Returns the device's slots, the copy's and the row's length in slots.
    """
    first = count // 2
    device = list(range(1, first + 1)) + list(range(first + copy + 3, count + copy + 3))
    inner = list(range(first + 2, first + copy + 2))
    return device, inner, count + copy + 4


def stress(slot, slots, length=0.15):
    """sa, sb and sd of the finger in the given slot of a row, for the kit's length-of-diffusion terms."""
    pitch = length + STRIP_UM
    return {"sa": STRIP_UM + slot * pitch, "sb": STRIP_UM + (slots - 1 - slot) * pitch, "sd": STRIP_UM}


def row(name, nodes, count, finger, length=0.15, slots=None):
    """One instance line a finger, each with its share of the row's junctions.

    slots, where given, is the (device slots, row length) of a shared row, and each finger then
    carries its sa, sb and sd.
    """
    share = {key: value / count for key, value in junctions(finger, count).items()}
    values = " ".join(f"{key}={number(value)}" for key, value in share.items())
    lines = []
    for index in range(1, count + 1):
        line = f"x{name}_{index} {nodes} {MODEL} w={number(finger)} l={number(length)} nf=1 {values}"
        if slots is not None:
            places, total = slots
            line += " " + " ".join(f"{key}={number(value)}"
                                   for key, value in stress(places[index - 1], total, length).items())
        lines.append(line)
    return lines


def _block(name):
    return re.compile(rf"^\* {name}: (\d+) fingers of ([\d.]+) by ([\d.]+) um(?: (around|within) (\d+) of (\w+))?,"
                      rf" typed by spice/fingers.py\n(?:x{name}_\d+ .*\n)*", re.M)


def _find(text, name):
    found = list(_block(name).finditer(text))
    if len(found) != 1:
        raise FingerError(f"{len(found)} rows named {name}, not one")
    return found[0]


def heading(text, name):
    """Finger count, width and length that the named row's heading gives."""
    match = _find(text, name)
    return int(match.group(1)), float(match.group(2)), float(match.group(3))


def read(text, name):
    """Finger count, width and length of the named row."""
    match = _find(text, name)
    count, finger, length = int(match.group(1)), float(match.group(2)), float(match.group(3))
    lines = match.group(0).splitlines()[1:]
    if len(lines) != count:
        raise FingerError(f"row {name} holds {len(lines)} fingers where its heading says {count}")
    return count, finger, length


def retype(text, name, count, finger, length=None):
    """text with the named row typed out again at count fingers of width finger, on the nodes it had."""
    match = _find(text, name)
    length = float(match.group(3)) if length is None else length
    lines = match.group(0).splitlines()[1:]
    if not lines:
        raise FingerError(f"row {name} has no finger to take its nodes from")
    first = lines[0].split()
    nodes = " ".join(first[1:5])
    shared, slots = "", None
    if match.group(4):
        other = int(match.group(5))
        shared = f" {match.group(4)} {other} of {match.group(6)}"
        if match.group(4) == "around":
            device, _, total = shared_row(count, other)
        else:
            _, device, total = shared_row(other, count)
        slots = (device, total)
    heading = f"* {name}: {count} fingers of {number(finger)} by {number(length)} um{shared}, typed by spice/fingers.py"
    lines = [heading] + row(name, nodes, count, finger, length, slots)
    return text[:match.start()] + "\n".join(lines) + "\n" + text[match.end():]
