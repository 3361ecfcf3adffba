"""Types out M1's and M2's rows in lna_core.spice, one instance a finger, from each row's heading."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import fingers  # noqa: E402

CORE = ROOT / "spice" / "lna_core.spice"
ROWS = ("m1", "m2")


def typed(text):
    for name in ROWS:
        count, finger, length = fingers.heading(text, name)
        text = fingers.retype(text, name, count, finger, length)
    return text


if __name__ == "__main__":
    CORE.write_text(typed(CORE.read_text()))
