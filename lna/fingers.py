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


def row(name, nodes, count, finger, length=0.15):
    """One instance line a finger, each with its share of the row's junctions."""
    share = {key: value / count for key, value in junctions(finger, count).items()}
    values = " ".join(f"{key}={number(value)}" for key, value in share.items())
    return [f"x{name}_{index} {nodes} {MODEL} w={number(finger)} l={number(length)} nf=1 {values}"
            for index in range(1, count + 1)]


def _block(name):
    return re.compile(rf"^\* {name}: (\d+) fingers of ([\d.]+) by ([\d.]+) um, typed by spice/fingers.py\n"
                      rf"(?:x{name}_\d+ .*\n)*", re.M)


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
    heading = f"* {name}: {count} fingers of {number(finger)} by {number(length)} um, typed by spice/fingers.py"
    lines = [heading] + row(name, nodes, count, finger, length)
    return text[:match.start()] + "\n".join(lines) + "\n" + text[match.end():]
