"""Shortest benches at the crossings of the specification's ranges (make crossings)."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# the block each bench stands for
BENCHES = {
    "mirror": "lna_bias and lna_dac",
    "bank": "lna_bank with the core",
    "function": "lna_core, whole circuit at its default codes",
}


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(bench, corner, folder):
    out = folder / f"{corner}_{bench}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    figures = [line for line in log.splitlines() if re.match(rf"{bench} {corner}( \S+)?:", line)]
    rows = [line for line in log.splitlines() if line.startswith("row ")]
    status = "ran" if result.returncode == 0 else f"exit {result.returncode}"
    if not figures:
        rows += [f"no figures printed: {line}" for line in log.splitlines()[-3:]]
    return bench, corner, status, figures + rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--output", type=Path, default=ROOT / "runs" / "crossings.txt")
    args = parser.parse_args(argv)

    jobs = [(bench, corner) for corner in crossing_corners() for bench in BENCHES]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: simulate(*job, args.folder), jobs))

    lines = [f"# python3 benches/crossings.py (make crossings), {CONFIG}, extracted lna_top with lna_bias on its schematic, nominal samples only", ""]
    missed = 0
    for bench, corner, status, rows in results:
        lines.append(f"{corner} {bench} ({BENCHES[bench]}): {status}")
        for row in rows:
            missed += row.startswith(("row ", "no figures")) and not re.match(r"row \S+, met", row)
            lines.append(f"    {row}")
    lines.append("")
    lines.append(f"{missed} lines not met")
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
