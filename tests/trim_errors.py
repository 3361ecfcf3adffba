import argparse
import itertools
import math
import subprocess
import sys
import types
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import trim  # noqa: E402
from test_trim import (CEILING_DB, EXTRACTED, EXTRACTED_INPUT, EXTRACTED_TANK, FLOOR_DB,  # noqa: E402
                       TankPart, extracted_part)

# swept parts
# A unit of 0.043 moves the design tank's resonance 54.2 MHz from cap 2 to 3 and 50.8 MHz from
# cap 3 to 4, about 53 MHz a code near 2.44 GHz. The gain peak, pulled by the input, moves about
# 45 MHz. The extracted shape's tank and input shift from their places at tt.
UNIT = 0.043
TANK_SHIFTS = tuple(round(-0.065 + 0.0025 * step, 4) for step in range(59))
INPUT_SHIFTS = (-0.02, 0.0, 0.02)
SHAPES = {
    "design": lambda tank_shift, input_shift: TankPart(tank_shift, input_shift, unit=UNIT),
    "extracted": extracted_part,
}
SHAPE_NOTES = {
    "design": f"design shape (tank Q 3.5, input Q 1.6, unit {UNIT}, about 53 MHz a code), tank and input "
              "shifted from 2.44 GHz",
    "extracted": f"extracted shape (tank Q {EXTRACTED['tank_q']}, input Q {EXTRACTED['input_q']}, unit "
                 f"{EXTRACTED['unit']}), tank and input shifted from their places at tt, "
                 f"{100 * EXTRACTED_TANK:+.2f} % and {100 * EXTRACTED_INPUT:+.1f} % from 2.44 GHz",
}

# error sets
ERROR_SETS = ("fixed", "tilt", "random")
TILT_SPAN = 100e6
RANDOM_DRAWS = 6
LISTED = 5


class ErrorSetError(RuntimeError):
    pass


@dataclass
class Part:
    index: int
    shape: str
    tank_shift: float
    input_shift: float
    peaks: np.ndarray

    @property
    def best(self):
        return int(np.argmin(np.abs(self.peaks - trim.CENTRE)))

    @property
    def good(self):
        return in_band(self.peaks[self.best])

    def model(self):
        return SHAPES[self.shape](self.tank_shift, self.input_shift)

    def name(self):
        return f"tank {100 * self.tank_shift:+.2f} %, input {100 * self.input_shift:+.0f} %"


@dataclass
class Case:
    part: Part
    errors: str
    cap: int
    ok: bool
    peak_hz: float
    points: int
    peak_range: tuple

    @property
    def true_hz(self):
        return self.part.peaks[self.cap]

    def describe(self):
        return (f"{self.part.name()}, errors {self.errors}: cap {self.cap} "
                f"({'passed' if self.ok else 'refused'}), fitted {self.peak_hz / 1e9:.4f} GHz, "
                f"true {self.true_hz / 1e9:.4f} GHz, best cap {self.part.best} at "
                f"{self.part.peaks[self.part.best] / 1e9:.4f} GHz")


@dataclass
class Counts:
    name: str
    cases: list = field(default_factory=list)

    @property
    def out_of_band(self):
        return [case for case in self.cases if case.ok and not in_band(case.true_hz)]

    @property
    def refused(self):
        return [case for case in self.cases if case.part.good and not case.ok]

    @property
    def far(self):
        return [case for case in self.cases if abs(case.cap - case.part.best) >= 2]

    @property
    def outside_range(self):
        return [case for case in self.cases
                if not case.peak_range[0] <= case.true_hz <= case.peak_range[1]]

    @property
    def most_points(self):
        return max(case.points for case in self.cases)

    def line(self):
        return (f"{self.name:<8}{len(self.cases):>6}{len(self.out_of_band):>20}{len(self.refused):>20}"
                f"{len(self.far):>23}{self.most_points:>13}")


def in_band(frequency):
    return trim.BAND[0] <= frequency <= trim.BAND[1]


def parts(shape="design"):
    if shape not in SHAPES:
        raise ErrorSetError(f"no part shape named {shape!r}")
    swept = []
    for input_shift in INPUT_SHIFTS:
        for tank_shift in TANK_SHIFTS:
            model = SHAPES[shape](tank_shift, input_shift)
            peaks = np.array([model.peak_hz(cap) for cap in range(8)])
            swept.append(Part(len(swept), shape, tank_shift, input_shift, peaks))
    return swept


def fixed_patterns(frequencies, tolerance_db):
    """Every pattern of 0 or +-tolerance_db over the given frequencies."""
    frequencies = sorted(set(frequencies))
    patterns = []
    for levels in itertools.product((-1, 0, 1), repeat=len(frequencies)):
        table = {freq: level * tolerance_db for freq, level in zip(frequencies, levels)}
        label = "(" + ", ".join(f"{error:+g}" for error in table.values()) + ")"
        patterns.append((label, _lookup(table)))
    return patterns


def _lookup(table):
    def error_db(freq):
        try:
            return table[freq]
        except KeyError:
            raise ErrorSetError(f"reading at {freq / 1e9:.4f} GHz is outside the fixed patterns over "
                                f"{', '.join(f'{known / 1e9:.2f}' for known in table)} GHz") from None
    return error_db


def tilts(tolerance_db):
    """Readings low under the centre and high over it, both ways, reaching tolerance_db 100 MHz out."""
    def tilt(sign):
        return lambda freq: sign * tolerance_db * float(np.clip((freq - trim.CENTRE) / TILT_SPAN, -1, 1))
    return [("tilt up", tilt(1)), ("tilt down", tilt(-1))]


def random_errors(part_index, draw, tolerance_db):
    """Each reading off by its own uniform draw within +-tolerance_db, seeded by part and draw."""
    generator = np.random.default_rng([part_index, draw])
    return lambda freq: float(generator.uniform(-tolerance_db, tolerance_db))


def run(procedure, part, label, error_db):
    model = part.model()

    def measure(cap, bias, freqs):
        errors = np.array([error_db(freq) for freq in freqs])
        return model.measure(cap, bias, freqs) * 10 ** (errors / 20)

    result = procedure.trim(measure, FLOOR_DB, CEILING_DB)
    return Case(part, label, result.cap, result.ok, result.peak_hz, result.points,
                getattr(result, "peak_range", (math.nan, math.nan)))


def count(procedure, swept, error_set, tolerance_db=0.2):
    """Every swept part under every error of one set."""
    if error_set not in ERROR_SETS:
        raise ErrorSetError(f"no error set named {error_set!r}")
    counts = Counts(error_set)
    for part in swept:
        if error_set == "fixed":
            errors = fixed_patterns(procedure.FIT_FREQUENCIES, tolerance_db)
        elif error_set == "tilt":
            errors = tilts(tolerance_db)
        else:
            errors = [(f"random draw {draw}", random_errors(part.index, draw, tolerance_db))
                      for draw in range(RANDOM_DRAWS)]
        for label, error_db in errors:
            counts.cases.append(run(procedure, part, label, error_db))
    return counts


def load(commit=None):
    """lna/trim.py as it stands, or as it was at commit."""
    if commit is None:
        return trim
    source = subprocess.run(["git", "show", f"{commit}:lna/trim.py"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    module = types.ModuleType(f"trim_{commit}")
    sys.modules[module.__name__] = module
    exec(compile(source, f"{commit}:lna/trim.py", "exec"), module.__dict__)
    return module


def version(commit):
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True)

    last = git("log", "-1", "--format=%h", commit or "HEAD", "--", "lna/trim.py").stdout.strip()
    if commit is not None:
        return f"lna/trim.py at commit {last}"
    changed = git("status", "--porcelain", "--", "lna/trim.py").stdout.strip()
    return f"lna/trim.py at commit {last}" + (" with uncommitted changes" if changed else "")


def report(procedure, label, command, shape="design", tolerance_db=0.2):
    swept = parts(shape)
    frequencies = ", ".join(f"{freq / 1e9:.3f}" for freq in sorted(procedure.FIT_FREQUENCIES))
    lines = [
        f"# generated by {command}",
        f"procedure: {label}, {built_for(procedure)}",
        f"parts: {len(swept)} TankPart models of the {SHAPE_NOTES[shape]}, tank "
        f"{100 * TANK_SHIFTS[0]:+.1f} to {100 * TANK_SHIFTS[-1]:+.1f} % in 0.25 % steps, input "
        f"{', '.join(f'{100 * shift:+.0f}' for shift in INPUT_SHIFTS)} %",
        f"errors: {tolerance_db:g} dB; fixed is every pattern of 0 or +-{tolerance_db:g} dB over "
        f"{frequencies} GHz; tilt is -+{tolerance_db:g} dB at 100 MHz under and over 2.44 GHz, held "
        f"beyond, both ways; random is {RANDOM_DRAWS} draws a part, each reading uniform within "
        f"+-{tolerance_db:g} dB in reading order from a generator seeded by part and draw",
        "a good part has a code whose true peak lies in the band; two or more codes off counts every "
        "case, passed or refused, that ends two or more codes from the code whose true peak is nearest "
        "2.44 GHz",
        "",
        f"{'set':<8}{'cases':>6}{'passed out of band':>20}{'good parts refused':>20}"
        f"{'two or more codes off':>23}{'most points':>13}",
    ]
    found = [count(procedure, swept, error_set, tolerance_db) for error_set in ERROR_SETS]
    lines += [counts.line() for counts in found]
    for counts in found:
        for title, cases, key in (
                ("passed out of band", counts.out_of_band, lambda case: -distance(case.true_hz)),
                ("two or more codes off", counts.far, lambda case: -abs(case.cap - case.part.best))):
            if cases:
                lines.append(f"{counts.name}, {title}, {len(cases)} cases, first {min(LISTED, len(cases))} "
                             "by distance:")
                lines += ["    " + case.describe() for case in sorted(cases, key=key)[:LISTED]]
    return "\n".join(lines) + "\n"


def built_for(procedure):
    tolerance_db = getattr(procedure, "TOLERANCE_DB", None)
    return "with no stated tolerance" if tolerance_db is None else f"built for {tolerance_db:g} dB"


def distance(frequency):
    return max(trim.BAND[0] - frequency, frequency - trim.BAND[1], 0.0)


def main():
    parser = argparse.ArgumentParser(description="the trim over the swept parts under reading errors")
    parser.add_argument("--commit", help="run lna/trim.py as it was at this commit")
    parser.add_argument("--shape", choices=sorted(SHAPES), action="append",
                        help="part shape, every shape when not given")
    parser.add_argument("--tolerance", type=float, action="append",
                        help="reading error in dB, the procedure's own tolerance and 0.2 dB when not given")
    arguments = parser.parse_args()
    procedure = load(arguments.commit)
    shapes = arguments.shape or list(SHAPES)
    tolerances = arguments.tolerance or sorted({getattr(procedure, "TOLERANCE_DB", 0.2), 0.2})

    # one block a shape and tolerance, each headed by the command that prints it alone
    blocks = []
    for tolerance_db in tolerances:
        for shape in shapes:
            command = (f"python tests/trim_errors.py --shape {shape} --tolerance {tolerance_db:g}"
                       + (f" --commit {arguments.commit}" if arguments.commit else ""))
            blocks.append(report(procedure, version(arguments.commit), command, shape, tolerance_db))
    print("\n".join(blocks), end="")


if __name__ == "__main__":
    main()
