"""The transistors' compression and two-tone runs beside the model's, at three corners (make two-tone)."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/two_tone.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

COLUMNS = [
    ("codes (cap, bias)", None),
    ("small-signal gain, transistors (dB)", "transistor_gain_db"),
    ("small-signal gain, model (dB)", "model_gain_db"),
    ("input 1 dB compression, transistors (dBm)", "transistor_p1db_dbm"),
    ("input 1 dB compression, model (dBm)", "model_p1db_dbm"),
    ("two-tone level per tone (dBm)", "two_tone_dbm"),
    ("worse IM3 at out, transistors (dBV)", "transistor_im3_dbv"),
    ("worse IM3 at out, model (dBV)", "model_im3_dbv"),
    ("IIP3, transistors (dBm)", "transistor_iip3_dbm"),
    ("IIP3, model (dBm)", "iip3_dbm"),
    ("model IM3 slope (dB/dB)", "im3_slope"),
]


def simulate(corner, folder):
    out = folder / corner
    result = subprocess.run(["signoff", "sim", CONFIG, "two_tone", "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    log = out / "spec" / "two_tone" / corner / "command.log"
    figures = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
    status = "ran" if result.returncode == 0 else f"exit {result.returncode}"
    tail = (result.stdout + result.stderr).strip().splitlines()[-2:]
    return corner, status, figures, tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "two_tone")
    parser.add_argument("--output", type=Path, default=ROOT / "runs" / "two_tone.txt")
    args = parser.parse_args(argv)

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        results = list(pool.map(lambda corner: simulate(corner, args.folder), CORNERS))

    lines = [f"# python3 benches/two_tone.py (make two-tone), {CONFIG}: the model bench with --transistors,",
             "# transistors on the extracted lna_top with lna_bias on its schematic, model from the same codes", ""]
    lines.append("| figure | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    missing = 0
    for title, name in COLUMNS:
        cells = []
        for _, _, figures, _ in results:
            if name is None:
                cells.append(f"{figures.get('cap_code', '?')}, {figures.get('bias_code', '?')}")
                continue
            value = figures.get(name)
            missing += value is None
            cells.append(value if value is not None else "not printed")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    lines.append("")
    for corner, status, figures, tail in results:
        lines.append(f"{corner}: {status}, {len(figures)} figures")
        if status != "ran":
            lines += [f"    {line}" for line in tail]
    lines.append(f"{missing} figures not printed")
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if missing == 0 and all(status == "ran" for _, status, _, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
