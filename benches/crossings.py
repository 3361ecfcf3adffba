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
DIFF_BENCHES = {
    "mirror": "lna_diff_bias and lna_dac",
    "bank": "lna_diff_bank with the core",
    "function": "lna_diff_core, whole circuit at its default codes",
}


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def differential_config(folder):
    """The crossings of benches/crossings.toml on signoff/lna_diff.toml, written into folder."""
    text = (ROOT / CONFIG).read_text()
    single = 'include = "signoff/lna.toml"'
    if text.count(single) != 1:
        raise SystemExit(f"{CONFIG} does not include signoff/lna.toml once")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "diff_crossings.toml"
    path.write_text(text.replace(single, 'include = "signoff/lna_diff.toml"'))
    return str(path.relative_to(ROOT))


def simulate(config, bench, corner, folder):
    out = folder / f"{corner}_{bench}"
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)],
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
    parser.add_argument("--output", type=Path)
    parser.add_argument("--differential", action="store_true", help="the differential blocks on signoff/lna_diff.toml")
    args = parser.parse_args(argv)

    if args.differential:
        config, benches = differential_config(args.folder), DIFF_BENCHES
        output = args.output or ROOT / "runs" / "crossings_diff.txt"
        title = (f"# python3 benches/crossings.py --differential (make crossings-diff), {CONFIG} on "
                 "signoff/lna_diff.toml, schematic with estimated wire loads, nominal samples only")
    else:
        config, benches = CONFIG, BENCHES
        output = args.output or ROOT / "runs" / "crossings.txt"
        title = (f"# python3 benches/crossings.py (make crossings), {CONFIG}, extracted lna_top with lna_bias "
                 "on its schematic, nominal samples only")
    folder = args.folder / "diff" if args.differential else args.folder

    jobs = [(bench, corner) for corner in crossing_corners() for bench in benches]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: simulate(config, *job, folder), jobs))

    lines = [title, ""]
    missed = 0
    for bench, corner, status, rows in results:
        lines.append(f"{corner} {bench} ({benches[bench]}): {status}")
        for row in rows:
            missed += row.startswith(("row ", "no figures")) and not re.match(r"row \S+, met", row)
            lines.append(f"    {row}")
    lines.append("")
    lines.append(f"{missed} lines not met")
    output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
