"""Types out the finger rows of the cores and the bias, one instance a finger, from each row's heading."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import fingers  # noqa: E402

ROWS = {
    "lna_core.spice": ("m1", "m2"),
    "lna_diff_core.spice": ("m1_p", "m1_n", "m2_p", "m2_n"),
    "lna_diff_bias.spice": ("mb_p", "mb_n", "m2r_p", "m2r_n"),
}


def typed(text, names):
    for name in names:
        count, finger, length = fingers.heading(text, name)
        text = fingers.retype(text, name, count, finger, length)
    return text


if __name__ == "__main__":
    for file, names in ROWS.items():
        path = ROOT / "spice" / file
        if path.exists():
            path.write_text(typed(path.read_text(), names))
