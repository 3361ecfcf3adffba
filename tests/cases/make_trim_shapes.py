"""Writes the trim's table of part shapes from bank bench runs, or differential runs, at the corners and crossings."""
import argparse
import csv
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parent.parent
sys.path.insert(0, str(PROJECT))

from lna import spice, trim  # noqa: E402
from lna.bench import DiffBench, code_alters, deck  # noqa: E402
from lna.spice import figures  # noqa: E402

CODES = range(8)

# skewed process against the passives at the other ends of supply and temperature, beside those of
# benches/crossings.toml
EXTREMES = [
    {"name": "fs_162_m40_rlch", "process": "fs", "vdd": 1.62, "temp": -40, "res": "low", "cap": "high"},
    {"name": "fs_198_m40_rlch", "process": "fs", "vdd": 1.98, "temp": -40, "res": "low", "cap": "high"},
    {"name": "sf_198_t85_rhcl", "process": "sf", "vdd": 1.98, "temp": 85, "res": "high", "cap": "low"},
]

# the tester's own condition, 27 C and 1.8 V, with the process and passives of the lock's other corners
ROOM = [
    {"name": "ss_room", "process": "ss", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    {"name": "ff_room", "process": "ff", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low"},
]

# the curves are kept every 20 MHz, where a cubic spline holds them within 1e-5 dB
CURVE_STEP = 2

# differential runs, the whole macro through the bench balun at bias code 8
DIFF_CELLS = ("lna_diff_core", "lna_diff_bank", "lna_diff_bias", "lna_dac")
DIFF_DRIVERS = ("benches/drivers.spice", "benches/codes.spice")

# 1 MHz steps, so that a parabola through the top three holds each peak well within 0.1 MHz, kept
# every 20 MHz as in the bank bench's table
DIFF_SWEEP = "ac lin 1101 1.9g 3.0g"
DIFF_CURVE_STEP = 20

FIELDS = ["design", "condition", "process", "vdd", "temp", "res", "cap", "code", "peak_ghz", "peak_db",
          "level_db", "tank_ghz", "tank_q", "input_ghz", "input_q", "shape_peak_ghz", "residual_db"]


class ShapeError(RuntimeError):
    pass


def conditions(root, limits="lna.limits.toml"):
    with open(root / "signoff" / limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    with open(root / "benches" / "crossings.toml", "rb") as handle:
        crossings = tomllib.load(handle)["corner"]
    extra, seen = [], set()
    for corner in crossings + EXTREMES + ROOM:
        place = tuple(corner.get(key, "nom") for key in ("process", "vdd", "temp", "res", "cap"))
        if place not in seen:
            seen.add(place)
            extra.append(corner)
    return corners, extra


def configuration(extra):
    lines = ['include = "signoff/lna.toml"']
    for corner in extra:
        lines += ["", "[[corner]]"]
        for key, value in corner.items():
            lines.append(f"{key} = {value!r}" if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines).replace("'", '"') + "\n"


def simulate(root, config, corner, work):
    result = subprocess.run(["signoff", "sim", str(config), "bank", "--corner", corner, "--samples", "0",
                             "--out", str(work / corner)], cwd=root, capture_output=True, text=True)
    (work / f"{corner}.log").write_text(result.stdout + result.stderr)

    # a missed row exits non-zero too, and the reach is missed at some crossings, so the log decides
    return printed(work, corner)


def printed(work, corner):
    """Figures that the bank bench printed at corner, from its ngspice log."""
    path = work / corner / "spec" / "bank" / corner / "run.log"
    if not path.exists():
        tail = (work / f"{corner}.log").read_text().splitlines()[-3:]
        raise ShapeError(f"bank bench at {corner} left no log: {tail}")
    found = figures(path.read_text())
    missing = [code for code in CODES if f"peak_ghz_{code}" not in found]
    if missing:
        raise ShapeError(f"{path} prints no peak for codes {missing}")
    return found


def curve(work, corner, code):
    path = work / corner / "spec" / "bank" / corner / f"bank_code_{code}.txt"
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] < 3 or table.shape[0] < 100:
        raise ShapeError(f"{path} holds no curve of v(out)")
    return table[:, 0], 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))


def header(corner):
    """Model header at any condition, as lna.spice.header writes it for the lock's corners."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == cap == "nom" else f"res_{res}__cap_{cap}"
    process = corner["process"]
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                  "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {spice.COMBINED / name}" for name in includes]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def check_headers(corners):
    """Raise when the header above and lna.spice.header differ at a corner of the lock."""
    for corner in corners:
        if header(corner) != spice.header(corner["name"]):
            raise ShapeError(f"the header written here differs from lna.spice.header at {corner['name']}")


def differential_deck(root, corner):
    """Deck of the differential macro sweeping every cap code at bias code 8, on the cells' schematics."""
    def read(name):
        return (root / name).read_text()

    netlist = "".join(read(f"spice/{cell}.spice") for cell in DIFF_CELLS)
    body = read(DiffBench.BODY) + "".join(read(name) for name in DIFF_DRIVERS)
    control = []
    for code in CODES:
        control += [code_alters(code, trim.START_BIAS), DIFF_SWEEP, DiffBench.OUTPUT,
                    f"wrdata diff_code_{code}.txt output"]
    return deck(header(corner), body, "\n".join(control), netlist=netlist, read=read, files=DiffBench.FILES)


def simulate_differential(root, corner, work):
    spice.run(differential_deck(root, corner), work / corner["name"], "sweep")


def differential_curve(work, corner, code):
    path = work / corner / f"diff_code_{code}.txt"
    if not path.exists():
        raise ShapeError(f"the differential run at {corner} left no {path.name}")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] < 3 or table.shape[0] != 1101:
        raise ShapeError(f"{path} holds no 1101-point curve of v(out_p) - v(out_n)")
    return table[:, 0], 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))


def fit(freq, gain_db, peak_hz, previous=None, tilt=trim.TILT, sharp_tank=False):
    """The trim's shape with the input's Q free, by least squares in dB over the whole curve.

    The tank and the input can trade places in a fit of one curve, so each code starts from the
    code before it with the tank moved by the step between their peaks, which keeps the input in place.
    The differential curves fit about as well with the two swapped from the first code on, so with
    sharp_tank the first code starts from a sharp tank near its peak, and a tank broader than the input
    is an error, because the sweep of part shapes moves the input alone.
    """
    def residual(params):
        return trim.shape_db(freq, *params, tilt=tilt) - gain_db

    if previous is None:
        starts = [[gain_db.max() + 3, peak_hz + offset, 3.0, 2.5e9, 1.9] for offset in (0.1e9, 0.25e9, 0.4e9)]
        if sharp_tank:
            starts = [[gain_db.max() - 2, peak_hz + offset, 5.0, 2.7e9, 1.3] for offset in (0.01e9, 0.03e9, 0.1e9)]
    else:
        level, tank, tank_q, source, source_q, previous_peak = previous
        starts = [[level, tank * peak_hz / previous_peak, tank_q, source, source_q]]
    best = None
    for start in starts:
        found = least_squares(residual, start, x_scale=[1, 1e8, 1, 1e8, 1],
                              bounds=([-np.inf, 1.5e9, 0.5, 1.5e9, 0.5], [np.inf, 4e9, 20, 4e9, 10]))
        if best is None or found.cost < best.cost:
            best = found
    shape_peak = trim.shape_peak(*best.x, tilt=tilt)
    if not np.isfinite(shape_peak):
        raise ShapeError(f"the shape fitted to the curve peaking at {peak_hz / 1e9:.4f} GHz has no peak")
    if sharp_tank and not best.x[2] > best.x[4]:
        raise ShapeError(f"the shape fitted to the curve peaking at {peak_hz / 1e9:.4f} GHz has a tank Q of "
                         f"{best.x[2]:.2f}, under the input's {best.x[4]:.2f}")
    return [*best.x, shape_peak, np.abs(best.fun).max()]


def commit(root, paths=("spice", "layout", "benches/bank.sp", ":(glob)benches/*.spice", "signoff")):
    """The root's commit, and whether its circuits, layouts or benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths], cwd=root,
                           capture_output=True, text=True)
    if head.returncode != 0:
        raise ShapeError(f"{root} is not a git checkout")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the trim's part shapes from the bank bench")
    parser.add_argument("--root", type=Path, default=PROJECT, help="project root whose design is run")
    parser.add_argument("--differential", action="store_true",
                        help="the differential macro through the bench balun, with the trim's differential profile")
    parser.add_argument("--name", help="name of the design in the table's file names, design or diff by default")
    parser.add_argument("--note", default="", help="what the design is, for the tables' heading")
    parser.add_argument("--work", type=Path, help="folder for the runs, a temporary one by default")
    parser.add_argument("--reuse", action="store_true", help="read the runs and their logs already in --work")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    args.name = args.name or ("diff" if args.differential else "design")
    if args.work is None:
        with tempfile.TemporaryDirectory() as work:
            return write(args, Path(work))
    args.work.mkdir(parents=True, exist_ok=True)
    return write(args, args.work.resolve())


def write(args, work):
    if args.differential:
        return write_differential(args, work)
    root = args.root.resolve()
    corners, extra = conditions(root)
    config = work / "trim_shapes.toml"
    config.write_text(configuration(extra))
    every = corners + extra

    # two bank runs at a time, and the commit that they ran kept beside them for a later --reuse
    stamp = work / "commit.txt"
    if args.reuse:
        found = [printed(work, corner["name"]) for corner in every]
        version = stamp.read_text().strip()
    else:
        version = commit(root)
        with ThreadPoolExecutor(args.workers) as pool:
            found = list(pool.map(lambda corner: simulate(root, config, corner["name"], work), every))
        stamp.write_text(version + "\n")

    def read(corner, code):
        freq, gain_db = curve(work, corner["name"], code)
        peak_hz = trim.curve_peak(freq, gain_db)
        printout = found[every.index(corner)]
        if abs(peak_hz - 1e9 * printout[f"peak_ghz_{code}"]) > 1e6:
            raise ShapeError(f"{corner['name']} code {code}: the curve peaks at {peak_hz / 1e9:.4f} GHz, the "
                             f"bank bench printed {printout[f'peak_ghz_{code}']:.4f} GHz")
        return freq, gain_db, peak_hz

    heading = [f"# generated by tests/cases/make_trim_shapes.py --name {args.name} from bank bench runs "
               f"(signoff sim, extracted lna_top with lna_bias on its schematic) of {version}",
               "# " + (args.note or "the design of this project")]
    return tabulate(args.name, every, read, trim.TILT, False, CURVE_STEP, heading,
                    ("|v(out)|", "half the source's open-circuit voltage, bias code 8, at the bank bench's corner"))


def write_differential(args, work):
    root = args.root.resolve()
    corners, extra = conditions(root, "lna_diff.limits.toml")
    check_headers(corners)
    every = corners + extra

    # the commit that the runs ran kept beside them for a later --reuse
    stamp = work / "commit.txt"
    if args.reuse:
        version = stamp.read_text().strip()
    else:
        version = commit(root, ("spice", ":(glob)benches/*.spice", "lna/bench.py"))
        with ThreadPoolExecutor(args.workers) as pool:
            list(pool.map(lambda corner: simulate_differential(root, corner, work), every))
        stamp.write_text(version + "\n")

    def read(corner, code):
        freq, gain_db = differential_curve(work, corner["name"], code)
        return freq, gain_db, trim.curve_peak(freq, gain_db)

    command = "tests/cases/make_trim_shapes.py --differential" + ("" if args.name == "diff" else f" --name {args.name}")
    heading = [f"# generated by {command} from differential runs (ngspice, the whole lna_diff macro on its "
               f"schematic through the bench balun, each condition at its own supply and temperature) of {version}",
               "# " + (args.note or "the differential macro of this project")]
    return tabulate(args.name, every, read, trim.DIFFERENTIAL.tilt, True, DIFF_CURVE_STEP, heading,
                    ("|v(out_p) - v(out_n)|", "the source's available voltage, bias code 8, at the condition"))


def tabulate(name, every, read, tilt, sharp_tank, step, heading, reading):
    """Write the shapes and curves tables from each condition's curves, read(corner, code) giving each."""
    shapes, curves = [], []
    for corner in every:
        previous = None
        for code in CODES:
            freq, gain_db, peak_hz = read(corner, code)
            found = fit(freq, gain_db, peak_hz, previous, tilt, sharp_tank)
            level, tank, tank_q, source, source_q, shape_peak, residual = found
            previous = level, tank, tank_q, source, source_q, peak_hz
            shapes.append([name, corner["name"], corner["process"], corner["vdd"], corner["temp"],
                           corner.get("res", "nom"), corner.get("cap", "nom"), code,
                           f"{peak_hz / 1e9:.5f}", f"{gain_db.max():.3f}", f"{level:.4f}", f"{tank / 1e9:.5f}",
                           f"{tank_q:.4f}", f"{source / 1e9:.5f}", f"{source_q:.4f}", f"{shape_peak / 1e9:.5f}",
                           f"{residual:.4f}"])
            curves.append([name, corner["name"], code] + [f"{value:.4f}" for value in gain_db[::step]])
        grid = freq[::step]

    shape_path = HERE / f"trim_shapes_{name}.csv"
    with open(shape_path, "w", newline="") as handle:
        handle.write("\n".join(heading + [f"# shape tilt {tilt:g}, input Q free, fitted to {reading[0]} "
                                          "from 1.9 to 3.0 GHz"]) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        writer.writerows(shapes)
    curve_path = HERE / f"trim_curves_{name}.csv"
    with open(curve_path, "w", newline="") as handle:
        handle.write("\n".join(heading + [f"# {reading[0]} in dB against {reading[1]}"]) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["design", "condition", "code"] + [f"{value / 1e9:.2f}" for value in grid])
        writer.writerows(curves)
    print(f"wrote {shape_path.name} and {curve_path.name}, {len(shapes)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
