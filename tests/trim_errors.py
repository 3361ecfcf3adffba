import argparse
import csv
import itertools
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from lna import trim  # noqa: E402

# the sweep judges the cap search, so the bias deadband is wide enough to keep code 8
FLOOR_DB = 0.0
CEILING_DB = 40.0
BIAS_SLOPE_DB = 0.1

DESIGNS = {
    "design": "this design",
    "diff": "the differential macro",
}

# designs read with a profile other than the single-ended one
PROFILES = {
    "diff": trim.DIFFERENTIAL,
}
TOLERANCES = (0.02, 0.05, 0.1, 0.2)
INPUT_SHIFTS = (-0.05, 0.0, 0.05)

# Ld's tolerance of +-3 % moves the whole response by +-1.5 %, which the bank is built to reach
# beyond the corners and crossings
TANK_SHIFTS = tuple(np.linspace(-0.015, 0.015, 13))
GOOD_WITHIN = 30e6
REFUSED_AIM = 0.01

# error sets
ERROR_SETS = ("fixed", "tilt", "ripple", "random")
RIPPLE_PERIODS = (0.5e9, 0.8e9)
RIPPLE_PHASES = (0, 90, 180, 270)
RANDOM_DRAWS = 4
COMMON_DB = 3.0
LISTED = 5


class ErrorSetError(RuntimeError):
    pass


@dataclass
class Shape:
    design: str
    condition: str
    params: np.ndarray
    profile: trim.Profile = None

    def shifted(self, cap, tank_shift=0.0, input_shift=0.0):
        """One code's shape with every resonance scaled by the tank's shift and the input's by its own too."""
        level, tank, tank_q, source, source_q = self.params[cap]
        return level, tank * (1 + tank_shift), tank_q, source * (1 + tank_shift) * (1 + input_shift), source_q

    @property
    def tilt(self):
        return (self.profile or trim.single_ended()).tilt

    def peak_hz(self, cap, tank_shift=0.0, input_shift=0.0):
        limits = (self.profile or trim.single_ended()).peak_limits
        return trim.shape_peak(*self.shifted(cap, tank_shift, input_shift), tilt=self.tilt, limits=limits)


def shapes(design):
    """Part shapes of one design from its table, eight codes to a condition."""
    path = CASES / f"trim_shapes_{design}.csv"
    if not path.exists():
        raise ErrorSetError(f"no table of part shapes {path.name}; run tests/cases/make_trim_shapes.py")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    found = {}
    for row in rows:
        found.setdefault(row["condition"], {})[int(row["code"])] = [
            float(row["level_db"]), 1e9 * float(row["tank_ghz"]), float(row["tank_q"]),
            1e9 * float(row["input_ghz"]), float(row["input_q"])]
    table = []
    for condition, codes in found.items():
        if sorted(codes) != list(range(8)):
            raise ErrorSetError(f"{path.name}: {condition} holds codes {sorted(codes)}, not 0 to 7")
        table.append(Shape(design, condition, np.array([codes[cap] for cap in range(8)]), PROFILES.get(design)))
    if not table:
        raise ErrorSetError(f"{path.name} holds no shapes")
    return table


@dataclass
class Part:
    index: int
    shape: Shape
    tank_shift: float
    input_shift: float

    def response(self, cap, bias, freqs):
        gain_db = trim.shape_db(freqs, *self.shape.shifted(cap, self.tank_shift, self.input_shift),
                                tilt=self.shape.tilt)
        return 10 ** ((gain_db + BIAS_SLOPE_DB * (bias - trim.START_BIAS)) / 20)

    @cached_property
    def peaks(self):
        return np.array([self.shape.peak_hz(cap, self.tank_shift, self.input_shift) for cap in range(8)])

    @property
    def best(self):
        return int(np.argmin(np.abs(self.peaks - trim.CENTRE)))

    @property
    def good(self):
        return abs(self.peaks[self.best] - trim.CENTRE) <= GOOD_WITHIN

    def name(self):
        return (f"{self.shape.design} {self.shape.condition}, tank {100 * self.tank_shift:+.2f} %, "
                f"input {100 * self.input_shift:+.0f} %")


def parts(design):
    swept = []
    for shape in shapes(design):
        for input_shift in INPUT_SHIFTS:
            for tank_shift in TANK_SHIFTS:
                swept.append(Part(len(swept), shape, float(tank_shift), input_shift))
    return swept


@dataclass
class Case:
    part: Part
    errors: str
    cap: int
    ok: bool
    peak_hz: float
    points: int
    peak_range: tuple
    reason: str

    @property
    def true_hz(self):
        return self.part.peaks[self.cap]

    def describe(self):
        low, high = self.peak_range
        return (f"{self.part.name()}, errors {self.errors}: cap {self.cap} "
                f"({'passed' if self.ok else 'refused'}), fitted {self.peak_hz / 1e9:.4f} GHz "
                f"(range {low / 1e9:.4f} to {high / 1e9:.4f}), true {self.true_hz / 1e9:.4f} GHz, best cap "
                f"{self.part.best} at {self.part.peaks[self.part.best] / 1e9:.4f} GHz")


@dataclass
class Counts:
    name: str
    cases: list = field(default_factory=list)

    @property
    def out_of_band(self):
        return [case for case in self.cases if case.ok and not in_band(case.true_hz)]

    @property
    def good(self):
        return [case for case in self.cases if case.part.good]

    @property
    def refused(self):
        return [case for case in self.good if not case.ok]

    @property
    def far(self):
        return [case for case in self.cases if abs(case.cap - case.part.best) >= 2]

    @property
    def most_points(self):
        return max(case.points for case in self.cases)

    def refused_share(self):
        return len(self.refused) / max(1, len(self.good))

    def line(self):
        return (f"{self.name:<8}{len(self.cases):>7}{len(self.good):>7}{len(self.out_of_band):>20}"
                f"{len(self.refused):>20}{100 * self.refused_share():>9.2f}{len(self.far):>23}{self.most_points:>13}")


def in_band(frequency):
    return trim.BAND[0] <= frequency <= trim.BAND[1]


# errors, each a function of the reading's frequency and its place in the order of reading

def fixed_patterns(tolerance_db, frequencies=trim.FIT_FREQUENCIES):
    """Every pattern of plus or minus half the tolerance over the fit frequencies.

    The bias reading at 2.44 GHz, where it is not a fit frequency, reads without error, because the
    sweep holds the bias at code 8.
    """
    half = tolerance_db / 2
    patterns = []
    for signs in itertools.product((-1, 1), repeat=len(frequencies)):
        table = {trim.CENTRE: 0.0} | dict(zip(frequencies, np.array(signs) * half))
        label = "(" + ", ".join("+" if sign > 0 else "-" for sign in signs) + ")"
        patterns.append((label, _lookup(table)))
    return patterns


def _lookup(table):
    def error_db(freq, order):
        try:
            return table[freq]
        except KeyError:
            raise ErrorSetError(f"reading at {freq / 1e9:.4f} GHz is outside the fixed patterns over "
                                f"{', '.join(f'{known / 1e9:.2f}' for known in table)} GHz") from None
    return error_db


def tilts(tolerance_db):
    """Half the tolerance low at 1.9 GHz rising to half high at 3.0 GHz, and the reverse."""
    half = tolerance_db / 2
    span = (trim.FIT_FREQUENCIES[0], trim.FIT_FREQUENCIES[-1])

    def tilt(sign):
        def error_db(freq, order):
            position = 2 * (freq - span[0]) / (span[1] - span[0]) - 1
            return sign * half * float(np.clip(position, -1, 1))
        return error_db
    return [("tilt up", tilt(1)), ("tilt down", tilt(-1))]


def ripples(tolerance_db):
    """A sine of half the tolerance across frequency, at each period and phase."""
    half = tolerance_db / 2

    def ripple(period, phase):
        def error_db(freq, order):
            return half * math.sin(2 * math.pi * (freq - trim.FIT_FREQUENCIES[0]) / period + math.radians(phase))
        return error_db
    return [(f"ripple {period / 1e9:g} GHz at {phase} degrees", ripple(period, phase))
            for period in RIPPLE_PERIODS for phase in RIPPLE_PHASES]


def random_errors(part_index, draw, tolerance_db):
    """A common error within COMMON_DB and each reading uniform within half the tolerance of it, seeded."""
    generator = np.random.default_rng([part_index, draw])
    common = generator.uniform(-COMMON_DB, COMMON_DB)
    spread = generator.uniform(-tolerance_db / 2, tolerance_db / 2, 64)

    def error_db(freq, order):
        if order >= spread.size:
            raise ErrorSetError(f"random errors hold {spread.size} readings, not {order + 1}")
        return float(common + spread[order])
    return error_db


def errors(error_set, part, tolerance_db):
    if error_set == "fixed":
        return fixed_patterns(tolerance_db, (part.shape.profile or trim.single_ended()).frequencies)
    if error_set == "tilt":
        return tilts(tolerance_db)
    if error_set == "ripple":
        return ripples(tolerance_db)
    if error_set == "random":
        return [(f"random draw {draw}", random_errors(part.index, draw, tolerance_db)) for draw in range(RANDOM_DRAWS)]
    raise ErrorSetError(f"no error set named {error_set!r}")


def run(procedure, part, label, error_db):
    taken = []

    def measure(cap, bias, freqs):
        values = []
        for freq in freqs:
            values.append(error_db(freq, len(taken)))
            taken.append(freq)
        return part.response(cap, bias, freqs) * 10 ** (np.array(values) / 20)

    profile = part.shape.profile
    result = procedure.trim(measure, FLOOR_DB, CEILING_DB, **({} if profile is None else {"profile": profile}))
    return Case(part, label, result.cap, result.ok, result.peak_hz, result.points,
                getattr(result, "peak_range", (math.nan, math.nan)), result.reason)


def count(procedure, swept, error_set, tolerance_db):
    """Every swept part under every error of one set."""
    if error_set not in ERROR_SETS:
        raise ErrorSetError(f"no error set named {error_set!r}")
    counts = Counts(error_set)
    for part in swept:
        for label, error_db in errors(error_set, part, tolerance_db):
            counts.cases.append(run(procedure, part, label, error_db))
    return counts


def _count_job(job):
    design, error_set, tolerance_db, indices = job
    swept = parts(design)
    counts = count(trim, [swept[index] for index in indices], error_set, tolerance_db)
    return counts.cases


def sweep(design, tolerance_db, workers=1):
    """Counts of every error set over a design's parts, split over workers processes."""
    total = len(parts(design))
    chunks = [list(range(start, total, workers)) for start in range(workers)]
    found = []
    for error_set in ERROR_SETS:
        jobs = [(design, error_set, tolerance_db, chunk) for chunk in chunks]
        if workers > 1:
            with ProcessPoolExecutor(workers) as pool:
                cases = [case for result in pool.map(_count_job, jobs) for case in result]
        else:
            cases = _count_job(jobs[0])
        found.append(Counts(error_set, cases))
    return found


def version():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()

    last = git("log", "-1", "--format=%h", "--", "lna/trim.py")
    changed = git("status", "--porcelain", "--", "lna/trim.py")
    return f"lna/trim.py at commit {last}" + (" with uncommitted changes" if changed else "")


def distance(frequency):
    return max(trim.BAND[0] - frequency, frequency - trim.BAND[1], 0.0)


def report(design, tolerance_db, found):
    swept = parts(design)
    conditions = sorted({part.shape.condition for part in swept})
    profile = PROFILES.get(design)
    lines = [
        f"## {design} at {tolerance_db:g} dB",
        *([] if profile is None else [describe(profile)]),
        f"parts: {len(swept)}, {DESIGNS[design]}, from tests/cases/trim_shapes_{design}.csv at "
        f"{len(conditions)} corners and crossings, each scaled in frequency in {len(TANK_SHIFTS)} steps from "
        f"{100 * TANK_SHIFTS[0]:+.1f} to {100 * TANK_SHIFTS[-1]:+.1f} % and its input moved by "
        f"{', '.join(f'{100 * shift:+.0f}' for shift in INPUT_SHIFTS)} %",
        "",
        f"{'set':<8}{'cases':>7}{'good':>7}{'passed out of band':>20}{'good parts refused':>20}{'%':>9}"
        f"{'two or more codes off':>23}{'most points':>13}",
    ]
    lines += [counts.line() for counts in found]
    total = Counts("all", [case for counts in found for case in counts.cases])
    lines.append(total.line())

    # misses of the aim
    for counts in found:
        listed = [("passed out of band", counts.out_of_band, lambda case: -distance(case.true_hz)),
                  ("two or more codes off", counts.far, lambda case: -abs(case.cap - case.part.best))]
        if counts.refused_share() > REFUSED_AIM:
            listed.append(("good parts refused", counts.refused,
                           lambda case: abs(case.part.peaks[case.part.best] - trim.CENTRE)))
        for title, cases, key in listed:
            if cases:
                lines.append(f"{counts.name}, {title}, {len(cases)} cases, first {min(LISTED, len(cases))}:")
                lines += ["    " + case.describe() for case in sorted(cases, key=key)[:LISTED]]
    lines.append(summary(design, tolerance_db, found))
    return "\n".join(lines) + "\n"


def describe(profile):
    return (f"profile: {profile.name}, tilt {profile.tilt:g}, fit allowance {profile.fit_allowance[0] / 1e6:g} MHz "
            f"under and {profile.fit_allowance[1] / 1e6:g} MHz over, tank Q {profile.tank_q_limits[0]:g} to "
            f"{profile.tank_q_limits[1]:g}, input Q {profile.input_q_limits[0]:g} to {profile.input_q_limits[1]:g}, "
            f"readings at {', '.join(f'{freq / 1e9:.2f}' for freq in profile.frequencies)} GHz")


def summary(design, tolerance_db, found):
    """The line that doc/plots.py reads, with the counts over every error set."""
    total = Counts("all", [case for counts in found for case in counts.cases])
    return (f"summary {design} {tolerance_db:g} cases {len(total.cases)} good {len(total.good)} "
            f"out_of_band {len(total.out_of_band)} refused {len(total.refused)} far {len(total.far)} "
            f"points {total.most_points}")


def main():
    parser = argparse.ArgumentParser(description="the trim over the swept part shapes under reading errors")
    parser.add_argument("--design", choices=sorted(DESIGNS), action="append",
                        help="table of part shapes, design (the single-ended macro) when not given")
    parser.add_argument("--tolerance", type=float, action="append",
                        help=f"spread of the readings in dB, {', '.join(map(str, TOLERANCES))} when not given")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--output", type=Path, help="file for the report, printed when not given")
    arguments = parser.parse_args()
    designs = arguments.design or ["design"]
    tolerances = arguments.tolerance or list(TOLERANCES)

    command = "python tests/trim_errors.py" + "".join(f" --design {design}" for design in arguments.design or []) \
        + "".join(f" --tolerance {tolerance:g}" for tolerance in arguments.tolerance or [])
    heading = [
        f"# generated by {command}",
        f"procedure: {version()}, built for {trim.TOLERANCE_DB:g} dB between readings, "
        f"{len(trim.FIT_FREQUENCIES)} readings a fit at "
        f"{', '.join(f'{freq / 1e9:.2f}' for freq in trim.FIT_FREQUENCIES)} GHz, at most {trim.MOST_FITS} fits",
        f"errors at a tolerance T: fixed is every pattern of +-T/2 over the fit frequencies; tilt runs from -T/2 at "
        f"1.9 GHz to +T/2 at 3.0 GHz, both ways; ripple is a sine of amplitude T/2 across frequency with periods "
        f"{', '.join(f'{period / 1e9:g}' for period in RIPPLE_PERIODS)} GHz at phases "
        f"{', '.join(map(str, RIPPLE_PHASES))} degrees; random is {RANDOM_DRAWS} draws a part, a common error "
        f"uniform within +-{COMMON_DB:g} dB and each reading uniform within +-T/2 of it, seeded by part and draw",
        f"a good part has a code whose true peak lies within {GOOD_WITHIN / 1e6:g} MHz of 2.44 GHz, and the aim is "
        f"no part passed out of band and at most {100 * REFUSED_AIM:g} % of good parts refused; two or more codes "
        "off counts every case that ends two or more codes from the code whose true peak is nearest 2.44 GHz",
        "",
    ]
    blocks = []
    for tolerance_db in tolerances:
        for design in designs:
            blocks.append(report(design, tolerance_db, sweep(design, tolerance_db, arguments.workers)))
            print(blocks[-1], flush=True)
    text = "\n".join(heading) + "\n" + "\n".join(blocks)
    if arguments.output:
        arguments.output.write_text(text)


if __name__ == "__main__":
    main()
