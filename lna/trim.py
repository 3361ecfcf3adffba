import math
from dataclasses import dataclass, field

import numpy as np

CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
FIT_FREQUENCIES = (2.34e9, 2.44e9, 2.54e9)
CAP_STEP = 70e6
SETTLED = 25e6
MOVES = 2
START_CAP = 3
START_BIAS = 8
CAP_CODES = (0, 7)
BIAS_CODES = (0, 15)

# a flat response fits with a curvature at rounding level, which must not pass as a peak
CURVATURE_FLOOR = 1e-9


class TrimError(RuntimeError):
    pass


@dataclass
class Fit:
    cap: int
    peak_hz: float
    reason: str = ""

    @property
    def usable(self):
        return not self.reason


@dataclass
class TrimResult:
    cap: int
    bias: int
    peak_hz: float
    gain_db: float
    points: int
    ok: bool
    reason: str
    fits: dict = field(default_factory=dict)


def fit_peak(frequency, gain):
    """Vertex of a parabola through 1/|G|^2 against frequency, and the reason when it is refused."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    offset = (frequency - CENTRE) / 1e9
    inverse = 1 / gain ** 2
    curvature, slope, _ = np.polyfit(offset, inverse, 2)
    scale = np.max(inverse) / np.max(np.abs(offset)) ** 2
    if not curvature > CURVATURE_FLOOR * scale:
        return math.nan, f"curvature of 1/|G|^2 is {curvature:.3g}, not positive"
    return CENTRE - 1e9 * slope / (2 * curvature), ""


def _clamp(code, limits):
    return max(limits[0], min(limits[1], code))


def _round_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


class _Tester:
    """Reads gain through the caller's measure function, once for each point."""

    def __init__(self, measure, correction_db):
        self.measure = measure
        self.correction_db = correction_db
        self.readings = {}

    @property
    def points(self):
        return len(self.readings)

    def gains(self, cap, bias, frequencies):
        wanted = [freq for freq in frequencies if (cap, bias, freq) not in self.readings]
        if wanted:
            values = np.asarray(self.measure(cap, bias, wanted), dtype=float).reshape(-1)
            if values.size != len(wanted):
                raise TrimError(f"measure at cap {cap}, bias {bias} returned {values.size} "
                                f"gains for {len(wanted)} frequencies")
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise TrimError(f"measure at cap {cap}, bias {bias} returned {values.tolist()}, "
                                "not positive gain magnitudes")
            for freq, value in zip(wanted, values):
                self.readings[(cap, bias, freq)] = float(value)
        return np.array([self.readings[(cap, bias, freq)] for freq in frequencies])

    def reading_db(self, cap, bias):
        return 20 * math.log10(self.gains(cap, bias, [CENTRE])[0]) + self.correction_db

    def fit(self, cap):
        peak_hz, reason = fit_peak(FIT_FREQUENCIES, self.gains(cap, START_BIAS, FIT_FREQUENCIES))
        return Fit(cap, peak_hz, f"fit at cap {cap} refused: {reason}" if reason else "")


def _tune(tester):
    fits = {START_CAP: tester.fit(START_CAP)}
    code = START_CAP

    # step by the fitted offset
    for _ in range(MOVES):
        if not fits[code].usable:
            break
        offset = fits[code].peak_hz - CENTRE
        move = _clamp(code + _round_away(offset / CAP_STEP), CAP_CODES)
        if move == code or move in fits:
            break
        fits[move] = tester.fit(move)
        code = move

    # neighbour when still off
    if fits[code].usable:
        offset = fits[code].peak_hz - CENTRE
        neighbour = _clamp(code + int(math.copysign(1, offset)), CAP_CODES)
        if abs(offset) > SETTLED and neighbour not in fits:
            fits[neighbour] = tester.fit(neighbour)
    return fits


def _step(tester, cap, reading_db, edge_db, end_code):
    """Code predicted to read edge_db by the slope between code 8 and end_code, then checked one code at a time."""
    far_db = tester.reading_db(cap, end_code)
    slope = (far_db - reading_db) / (end_code - START_BIAS)
    if not slope > 0:
        raise TrimError(f"gain reading at cap {cap} does not rise with the bias code: {reading_db:.2f} dB at "
                        f"code {START_BIAS}, {far_db:.2f} dB at code {end_code}")
    code = _clamp(START_BIAS + math.ceil((edge_db - reading_db) / slope), BIAS_CODES)

    # the prediction is linear, so a code that still reads under the edge steps up
    highest = max(end_code, START_BIAS)
    while code < highest and tester.reading_db(cap, code) < edge_db:
        code += 1
    return code


def _bias(tester, cap, floor_db, ceiling_db):
    reading_db = tester.reading_db(cap, START_BIAS)
    if reading_db < floor_db:
        return _step(tester, cap, reading_db, floor_db, BIAS_CODES[1])
    if reading_db > ceiling_db:
        return _step(tester, cap, reading_db, ceiling_db, BIAS_CODES[0])
    return START_BIAS


def trim(measure, floor_db, ceiling_db, correction_db=0.0):
    """Cap and bias codes for one part from gain readings at a few frequencies.

    measure(cap, bias, frequencies) returns linear voltage-gain magnitudes, and correction_db is
    added to every reading. Bias code 8 is kept while the reading lies from floor_db to ceiling_db.
    Under the floor the bias rises to the lowest code that reads the floor, and over the ceiling
    it falls to the lowest code that still reads the ceiling.
    """
    if not floor_db < ceiling_db:
        raise TrimError(f"floor {floor_db:g} dB is not under ceiling {ceiling_db:g} dB")
    tester = _Tester(measure, correction_db)
    fits = _tune(tester)
    peaks = {cap: fit.peak_hz for cap, fit in fits.items()}
    refused = [fit.reason for fit in fits.values() if not fit.usable]
    usable = [fit for fit in fits.values() if fit.usable]

    if not usable:
        gain_db = tester.reading_db(START_CAP, START_BIAS)
        return TrimResult(START_CAP, START_BIAS, math.nan, gain_db, tester.points, False,
                          "; ".join(refused), peaks)

    best = min(usable, key=lambda fit: abs(fit.peak_hz - CENTRE))
    bias = _bias(tester, best.cap, floor_db, ceiling_db)
    gain_db = tester.reading_db(best.cap, bias)

    # verdict
    reasons = []
    if not BAND[0] <= best.peak_hz <= BAND[1]:
        reasons.append(f"no cap code puts the fitted peak within {BAND[0] / 1e9:.2f} to "
                       f"{BAND[1] / 1e9:.2f} GHz, nearest is cap {best.cap} at "
                       f"{best.peak_hz / 1e9:.4f} GHz")
        reasons += refused
    if gain_db < floor_db:
        reasons.append(f"gain reading of {gain_db:.2f} dB at cap {best.cap}, bias {bias} is under "
                       f"the {floor_db:.2f} dB floor")
    return TrimResult(best.cap, bias, best.peak_hz, gain_db, tester.points, not reasons,
                      "; ".join(reasons), peaks)
