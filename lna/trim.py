import itertools
import math
from dataclasses import dataclass, field

import numpy as np

CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
# 125 MHz either side of the centre. Nearer in, a reading error moves the vertex further, and
# further out the fit's own offset from the true peak grows with the skew of the response.
FIT_FREQUENCIES = (2.315e9, 2.44e9, 2.565e9)
CAP_STEP = 70e6
SETTLED = 25e6
MOVES = 2
START_CAP = 3
START_BIAS = 8
CAP_CODES = (0, 7)
BIAS_CODES = (0, 15)
MOST_FITS = 4

# Each reading of a fit may lie this far either side of an error common to the three, once the
# tester has calibrated its fixture at the fit frequencies. The common error can be of any size,
# because scaling every reading leaves the vertex where it is.
TOLERANCE_DB = 0.02

# The range is widened under and over for the fit's own offset from the true peak. Over peaks from
# 2.36 to 2.52 GHz the fit reads the design shape up to 4.1 MHz high, and the extracted shape up to
# 7.7 MHz low over its swept tanks and inputs and 5.3 MHz low on the extracted curves.
FIT_ALLOWANCE = (4.5e6, 8e6)

# a flat response fits with a curvature at rounding level, which must not pass as a peak
CURVATURE_FLOOR = 1e-9


class TrimError(RuntimeError):
    pass


@dataclass
class Fit:
    cap: int
    peak_hz: float
    reason: str = ""
    low_hz: float = math.nan
    high_hz: float = math.nan

    @property
    def usable(self):
        return not self.reason

    @property
    def certain(self):
        """True when every peak that the readings allow lies in the band."""
        return self.usable and BAND[0] <= self.low_hz and self.high_hz <= BAND[1]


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
    peak_range: tuple = (math.nan, math.nan)


def _parabola(frequency, gain):
    """Curvature and slope of 1/|G|^2 against f, for one set of gains or for each row of several."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or gain.ndim not in (1, 2) or gain.shape[-1] != frequency.size:
        raise TrimError(f"a peak fit needs a gain at each of three or more frequencies, got gains of shape "
                        f"{gain.shape} at {frequency.size} frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0) or np.any(frequency <= 0):
        raise TrimError(f"gains {gain.tolist()} at {frequency.tolist()} Hz are not positive magnitudes")
    offset = (frequency - CENTRE) / 1e9
    inverse = 1 / gain ** 2
    curvature, slope, _ = np.linalg.lstsq(np.vander(offset, 3), inverse.T, rcond=None)[0]
    scale = np.max(inverse, axis=-1) / np.max(np.abs(offset)) ** 2
    return curvature, slope, curvature > CURVATURE_FLOOR * scale


def fit_peak(frequency, gain):
    """Vertex of a parabola through 1/|G|^2 against f, and the reason when it is refused."""
    curvature, slope, positive = _parabola(frequency, gain)
    if not positive:
        return math.nan, f"curvature of 1/|G|^2 is {curvature:.3g}, not positive"
    return float(CENTRE - 1e9 * slope / (2 * curvature)), ""


def peak_range(frequency, gain, tolerance_db=TOLERANCE_DB):
    """Lowest and highest vertex when each reading may be off by up to tolerance_db.

    The vertex is a ratio of two linear forms in the readings, so over the box of errors it takes
    its extremes at the corners, provided the curvature stays positive at every corner. An error
    common to every reading scales 1/|G|^2 and leaves the vertex alone, so the box is taken about it.
    """
    gain = np.asarray(gain, dtype=float)
    corners = np.array(list(itertools.product((-1, 1), repeat=gain.size))) * tolerance_db
    curvature, slope, positive = _parabola(frequency, gain * 10 ** (corners / 20))
    if not np.all(positive):
        return -math.inf, math.inf
    vertices = CENTRE - 1e9 * slope / (2 * curvature)
    return float(vertices.min()), float(vertices.max())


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
        gains = self.gains(cap, START_BIAS, FIT_FREQUENCIES)
        peak_hz, reason = fit_peak(FIT_FREQUENCIES, gains)
        if reason:
            return Fit(cap, peak_hz, f"fit at cap {cap} refused: {reason}")
        low_hz, high_hz = peak_range(FIT_FREQUENCIES, gains, TOLERANCE_DB)
        return Fit(cap, peak_hz, "", low_hz - FIT_ALLOWANCE[0], high_hz + FIT_ALLOWANCE[1])


def _nearest(fits):
    usable = [fit for fit in fits.values() if fit.usable]
    return min(usable, key=lambda fit: abs(fit.peak_hz - CENTRE)) if usable else None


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

    # neighbour toward the centre while still off or not certain to be in band
    while len(fits) < MOST_FITS:
        nearest = _nearest(fits)
        if nearest is None:
            break
        offset = nearest.peak_hz - CENTRE
        if abs(offset) <= SETTLED and nearest.certain:
            break
        neighbour = _clamp(nearest.cap + int(math.copysign(1, offset)), CAP_CODES)
        if neighbour in fits:
            break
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
    it falls to the lowest code that still reads the ceiling. The part passes only when every peak
    that its readings allow, each off by up to TOLERANCE_DB about an error common to the readings
    of its fit, lies in the band.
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

    # nearest the centre among the codes certain to be in band
    certain = [fit for fit in usable if fit.certain]
    best = min(certain or usable, key=lambda fit: abs(fit.peak_hz - CENTRE))
    bias = _bias(tester, best.cap, floor_db, ceiling_db)
    gain_db = tester.reading_db(best.cap, bias)

    # verdict
    reasons = []
    if not best.certain:
        reasons.append(f"no cap code puts the fitted peak within {BAND[0] / 1e9:.2f} to "
                       f"{BAND[1] / 1e9:.2f} GHz, allowing {TOLERANCE_DB:g} dB between readings and "
                       f"{FIT_ALLOWANCE[0] / 1e6:g} MHz under and {FIT_ALLOWANCE[1] / 1e6:g} MHz over "
                       f"the fit; nearest is cap {best.cap} at "
                       f"{best.peak_hz / 1e9:.4f} GHz, which could lie from {best.low_hz / 1e9:.4f} to "
                       f"{best.high_hz / 1e9:.4f} GHz")
        reasons += refused
    if gain_db < floor_db:
        reasons.append(f"gain reading of {gain_db:.2f} dB at cap {best.cap}, bias {bias} is under "
                       f"the {floor_db:.2f} dB floor")
    return TrimResult(best.cap, bias, best.peak_hz, gain_db, tester.points, not reasons,
                      "; ".join(reasons), peaks, (best.low_hz, best.high_hz))
