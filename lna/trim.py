import itertools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import linprog

CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
CAP_STEP = 70e6
SETTLED = 25e6
MOVES = 3
START_CAP = 3
START_BIAS = 8
CAP_CODES = (0, 7)
BIAS_CODES = (0, 15)
MOST_FITS = 4

# Six readings from 1.9 to 3.0 GHz, the span over which the shape was fitted to the extracted
# curves. The reading at 2.44 GHz serves the bias too, and the sixth reading over the shape's five
# parameters shows a garbled one.
FIT_FREQUENCIES = (1.90e9, 2.20e9, 2.44e9, 2.50e9, 2.70e9, 3.00e9)

# Readings of one code agree within this spread, each within half of it of an error common to that
# code's readings. The common error can be of any size, because each code's level absorbs it.
TOLERANCE_DB = 0.1

# gain shape
# The tank is a parallel resonance and the input a series one, whose voltage on Cgs falls as a
# second-order low-pass. The output coupling and the coils' loss leave a tilt of f^TILT, which is
# held at the value fitted to the extracted curves of the corners and crossings.
TILT = -1.4

# The range is widened under and over for the fit's own offset from the true peak. On the extracted
# curves of the corners and crossings a code's own fit reads from 2.8 MHz low to 0.8 MHz high, and
# the joint fit from 3.0 MHz low to 0.1 MHz high.
FIT_ALLOWANCE = (1.5e6, 3.5e6)

# A fit whose residual exceeds what readings within the tolerance can leave is refused, allowing
# this much for the shape's own misfit.
MISFIT_DB = 0.02

# fitted shapes outside these are refused
TANK_Q_LIMITS = (1.2, 12.0)
INPUT_Q_LIMITS = (0.8, 5.0)
INPUT_LIMITS = (2.0e9, 3.2e9)
PEAK_LIMITS = (1.6e9, 3.4e9)


@dataclass(frozen=True)
class Profile:
    """What the fit takes from the macro's reading: the shape's tilt, the allowance for its offset and its limits."""
    name: str
    tilt: float
    fit_allowance: tuple
    frequencies: tuple = FIT_FREQUENCIES
    misfit_db: float = MISFIT_DB
    tank_q_limits: tuple = TANK_Q_LIMITS
    input_q_limits: tuple = INPUT_Q_LIMITS
    input_limits: tuple = INPUT_LIMITS
    peak_limits: tuple = PEAK_LIMITS


def single_ended():
    """The single-ended profile, read from the constants above at each call so that a change to them holds."""
    return Profile("single-ended", TILT, FIT_ALLOWANCE, FIT_FREQUENCIES, MISFIT_DB, TANK_Q_LIMITS, INPUT_Q_LIMITS,
                   INPUT_LIMITS, PEAK_LIMITS)


# differential reading, out_p less out_n through the bench balun
# Fitted to differential runs of the whole macro on its schematic at 718c26f, at the four corners and
# 14 crossings, eight codes each. A tilt of -0.12 leaves the least rms residual over the 144 curves,
# 0.0026 dB from 1.9 to 3.0 GHz. On those curves a code's own fit reads from 0.26 to 0.03 MHz low
# and the joint fit from 1.12 MHz low to 0.33 MHz high. The tank fits there with a Q near 5 and the
# input with a Q near 1.3, and the six readings fit 27 of the 144 codes the other way round, so the
# Q limits admit both. tests/cases/trim_shapes_diff.csv was written again from the landed bank at
# 75e140c, and tests/test_trim.py still finds every fit there within the allowance.
DIFFERENTIAL = Profile("differential", tilt=-0.12, fit_allowance=(1.0e6, 1.6e6), tank_q_limits=(1.0, 12.0),
                       input_q_limits=(0.8, 8.0))


class TrimError(RuntimeError):
    pass


def shape_db(freq, level_db, tank_hz, tank_q, input_hz, input_q, tilt=TILT):
    """Gain in dB of a parallel tank, a series input's low-pass and a tilt."""
    freq = np.asarray(freq, dtype=float)
    tank = freq / tank_hz
    source = freq / input_hz
    return (level_db - 10 * np.log10(1 + (tank_q * (tank - 1 / tank)) ** 2)
            - 10 * np.log10((1 - source ** 2) ** 2 + (source / input_q) ** 2)
            + 20 * tilt * np.log10(freq / CENTRE))


def _slope(freq, params, tilt=TILT):
    step = 1e5
    return (shape_db(freq + step, *params, tilt=tilt) - shape_db(freq - step, *params, tilt=tilt)) / (2 * step)


def shape_peak(level_db, tank_hz, tank_q, input_hz, input_q, tilt=TILT, limits=PEAK_LIMITS):
    """Frequency of the shape's maximum, or nan when it lies at an end of limits."""
    params = (level_db, tank_hz, tank_q, input_hz, input_q)
    grid = np.arange(limits[0], limits[1] + 1e6, 2e6)
    top = int(np.argmax(shape_db(grid, *params, tilt=tilt)))
    if top in (0, grid.size - 1):
        return math.nan

    # bisect the slope's change of sign
    low, high = grid[top - 1], grid[top + 1]
    for _ in range(30):
        middle = 0.5 * (low + high)
        if _slope(middle, params, tilt) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def curve_peak(freq, gain_db):
    """Peak of a sampled curve, from a parabola through its highest sample and two neighbours."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    top = int(np.argmax(gain_db))
    if top in (0, freq.size - 1):
        raise TrimError(f"the curve peaks at its end, {freq[top] / 1e9:.4f} GHz")
    below, centre, above = gain_db[top - 1:top + 2]
    return freq[top] + 0.5 * (freq[top + 1] - freq[top]) * (below - above) / (below - 2 * centre + above)


# shape fit

# parameters in dB, GHz, 1, GHz and 1, so that the steps are of one size
SCALE = np.array([1.0, 1e9, 1.0, 1e9, 1.0])

# one start with the tank near the input and one well above it, where the bank's codes put it
STARTS = [(0.0, tank, 3.0, 2.5, 1.9) for tank in (2.6, 2.9)]
LOWER = np.array([-np.inf, 1.0, 0.3, 1.0, 0.3])
UPPER = np.array([np.inf, 6.0, 30.0, 6.0, 30.0])


def _model(freq_ghz, params, tilt=TILT):
    """Shape in dB and its Jacobian for each row of scaled parameters."""
    level, tank, tank_q, source, source_q = (params[:, index, None] for index in range(5))
    ratio = freq_ghz / tank
    detune = tank_q * (ratio - 1 / ratio)
    swing = freq_ghz / source
    denominator = (1 - swing ** 2) ** 2 + (swing / source_q) ** 2
    value = (level - 10 * np.log10(1 + detune ** 2) - 10 * np.log10(denominator)
             + 20 * tilt * np.log10(freq_ghz * 1e9 / CENTRE))
    decibel = 10 / math.log(10)
    by_detune = -2 * decibel * detune / (1 + detune ** 2)
    by_swing = -decibel * (-4 * swing * (1 - swing ** 2) + 2 * swing / source_q ** 2) / denominator
    jacobian = np.stack([np.ones_like(value),
                         by_detune * (-tank_q * (ratio + 1 / ratio) / tank),
                         by_detune * (ratio - 1 / ratio),
                         by_swing * (-swing / source),
                         2 * decibel * swing ** 2 / source_q ** 3 / denominator], axis=-1)
    return value, jacobian


def _least_squares(model, gain_db, starts, lower, upper, iterations=100):
    """Levenberg-Marquardt from every start at once, returning each start's parameters and cost."""
    params = np.array(starts, dtype=float)
    value, jacobian = model(params)
    cost = np.sum((value - gain_db) ** 2, axis=1)
    damping = np.full(len(params), 1e-3)
    for _ in range(iterations):
        normal = np.einsum("snk,snj->skj", jacobian, jacobian)
        gradient = np.einsum("snk,sn->sk", jacobian, value - gain_db)
        diagonal = (np.einsum("skk->sk", normal) + 1e-12)[:, :, None] * np.eye(params.shape[1])
        step = -np.linalg.solve(normal + damping[:, None, None] * diagonal, gradient[..., None])[..., 0]
        trial = np.clip(params + step, lower, upper)
        trial_value, trial_jacobian = model(trial)
        trial_cost = np.sum((trial_value - gain_db) ** 2, axis=1)
        better = trial_cost < cost
        moved = np.abs(trial - params).max(axis=1)
        params[better], value[better], jacobian[better], cost[better] = (
            trial[better], trial_value[better], trial_jacobian[better], trial_cost[better])
        damping = np.where(better, damping / 3, damping * 4)
        if np.all((better & (moved < 1e-7)) | (damping > 1e6)):
            break
    return params, cost


def _fit_one(freq_ghz, gain_db, profile=None):
    """Scaled parameters of the shape fitted to one code's readings in dB."""
    tilt = (profile or single_ended()).tilt
    starts = np.array(STARTS)
    value, _ = _model(freq_ghz, starts, tilt)
    starts[:, 0] += np.mean(gain_db - value, axis=1)
    found, cost = _least_squares(lambda params: _model(freq_ghz, params, tilt), gain_db, starts, LOWER, UPPER)
    return found[int(np.argmin(cost))]


def _shape_reason(physical, profile):
    """Why a fitted shape is one that no part of this design takes, or an empty string."""
    tank_q, input_q, inputs, peaks = (profile.tank_q_limits, profile.input_q_limits, profile.input_limits,
                                      profile.peak_limits)
    if not tank_q[0] <= physical[2] <= tank_q[1]:
        return f"fitted tank Q of {physical[2]:.2f} is outside {tank_q[0]:g} to {tank_q[1]:g}"
    if not input_q[0] <= physical[4] <= input_q[1]:
        return f"fitted input Q of {physical[4]:.2f} is outside {input_q[0]:g} to {input_q[1]:g}"
    if not inputs[0] <= physical[3] <= inputs[1]:
        return (f"fitted input resonance of {physical[3] / 1e9:.3f} GHz is outside "
                f"{inputs[0] / 1e9:g} to {inputs[1] / 1e9:g} GHz")
    if not math.isfinite(shape_peak(*physical, tilt=profile.tilt, limits=peaks)):
        return f"fitted shape has no peak from {peaks[0] / 1e9:g} to {peaks[1] / 1e9:g} GHz"
    return ""


def _peak_gradient(params, profile):
    """Peak of the shape at scaled parameters and its change with each, from the change of the slope at the peak."""
    tilt = profile.tilt
    physical = tuple(params * SCALE)
    peak = shape_peak(*physical, tilt=tilt, limits=profile.peak_limits)
    curvature = (_slope(peak + 1e6, physical, tilt) - _slope(peak - 1e6, physical, tilt)) / 2e6
    gradient = np.zeros(params.size)
    for index in range(1, params.size):
        step = np.zeros(params.size)
        step[index] = 1e-6 * params[index]
        above = _slope(peak, tuple((params + step) * SCALE), tilt)
        below = _slope(peak, tuple((params - step) * SCALE), tilt)
        gradient[index] = -(above - below) / (2 * step[index]) / curvature
    return peak, gradient


def _misfit(jacobian, residual, tolerance_db, names, misfit_db):
    """Why the readings do not fit the shape within the tolerance, or an empty string."""
    normal = jacobian.T @ jacobian
    if not np.linalg.cond(normal) < 1e12:
        return "fitted shape is degenerate at these readings"
    projector = np.eye(residual.size) - jacobian @ np.linalg.solve(normal, jacobian.T)
    allowed = (tolerance_db / 2 + misfit_db) * np.abs(projector).sum(axis=1)
    worst = int(np.argmax(np.abs(residual) - allowed))
    if abs(residual[worst]) > allowed[worst] + 1e-9:
        return (f"{names[worst]} lies {residual[worst]:+.3f} dB off the fitted shape, more than the "
                f"{allowed[worst]:.3f} dB that readings within {tolerance_db:g} dB leave")
    return ""


def _least_sum_weights(jacobian, gradient):
    """Weights w of the readings with w . jacobian = gradient and the least sum of |w|, or None.

    An estimate of the peak corrected by w . residual then errs by w . (reading errors), so the
    least sum of |w| bounds it most tightly. The weights are split into parts above and below zero
    for the linear programme, which works in GHz to keep its tolerances in scale.
    """
    readings = jacobian.shape[0]
    found = linprog(np.ones(2 * readings), A_eq=np.hstack([jacobian.T, -jacobian.T]), b_eq=gradient / 1e9,
                    bounds=(0, None), method="highs")
    if found.status != 0:
        return None
    return 1e9 * (found.x[:readings] - found.x[readings:])


@dataclass
class Fit:
    cap: int
    peak_hz: float
    reason: str = ""
    low_hz: float = math.nan
    high_hz: float = math.nan
    params: tuple = ()
    highest_hz: float = math.nan

    @property
    def usable(self):
        return not self.reason

    @property
    def certain(self):
        """True when every peak that the readings allow lies in the band."""
        return self.usable and BAND[0] <= self.low_hz and self.high_hz <= BAND[1]

    @property
    def guide_hz(self):
        """The fitted peak, or for a refused fit the frequency of its highest reading, to move by."""
        return self.peak_hz if self.usable else self.highest_hz


def fit_shape(frequency, gain, tolerance_db=TOLERANCE_DB, profile=None):
    """The gain shape fitted to linear gain magnitudes.

    Returns the estimated peak, the lowest and highest peak when each reading may lie up to half of
    tolerance_db from an error common to them all (linearised, before the profile's fit allowance),
    the parameters and the reason when the fit is refused. profile is the single-ended one when not given.
    """
    profile = profile or single_ended()
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.size < 5 or gain.shape != frequency.shape:
        raise TrimError(f"a shape fit needs a gain at each of five or more frequencies, got gains of shape "
                        f"{gain.shape} at {frequency.size} frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0) or np.any(frequency <= 0):
        raise TrimError(f"gains {gain.tolist()} at {frequency.tolist()} Hz are not positive magnitudes")
    if np.unique(frequency).size != frequency.size:
        raise TrimError(f"frequencies {frequency.tolist()} repeat")
    gain_db = 20 * np.log10(gain)
    freq_ghz = frequency / 1e9

    params = _fit_one(freq_ghz, gain_db, profile)
    value, jacobian = _model(freq_ghz, params[None, :], profile.tilt)
    residual = gain_db - value[0]
    jacobian = jacobian[0]
    physical = tuple(params * SCALE)
    refused = math.nan, math.nan, math.nan, physical
    reason = _shape_reason(physical, profile)
    if reason:
        return *refused, reason

    # a garbled reading leaves more residual than readings within the tolerance can
    reason = _misfit(jacobian, residual, tolerance_db, [f"reading at {freq / 1e9:.3f} GHz" for freq in frequency],
                     profile.misfit_db)
    if reason:
        return *refused, reason

    peak, gradient = _peak_gradient(params, profile)
    weights = _least_sum_weights(jacobian, gradient)
    if weights is None:
        return *refused, "fitted shape is degenerate at these readings"
    estimate = peak + weights @ residual
    spread = tolerance_db / 2 * np.abs(weights).sum()
    return estimate, estimate - spread, estimate + spread, physical, ""


# joint fit

# Every code read at one bias shares the tank's Q and the input network (parameters 2, 3 and 4 of
# a code's five), while its level and tank resonance are its own. The fitted level moves by up to
# 0.9 dB a code in the design's part shapes, and no power of the tank's frequency holds those steps
# within 0.35 dB, so the level is not shared.
SHARED = (2, 3, 4)


def _columns(count):
    """Place of each code's five parameters in the joint parameters, the shared ones first."""
    own = [index for index in range(5) if index not in SHARED]
    columns = np.empty((count, 5), dtype=int)
    for code in range(count):
        for index in range(5):
            columns[code, index] = (SHARED.index(index) if index in SHARED
                                    else len(SHARED) + code * len(own) + own.index(index))
    return columns


def _joint_model(freq_ghz, columns, params, tilt=TILT):
    """Every code's shape in dB, one code after another, and the Jacobian for each row of joint parameters."""
    values, jacobians = [], []
    for code_columns in columns:
        value, jacobian = _model(freq_ghz, params[:, code_columns], tilt)
        full = np.zeros((params.shape[0], freq_ghz.size, params.shape[1]))
        full[:, :, code_columns] = jacobian
        values.append(value)
        jacobians.append(full)
    return np.concatenate(values, axis=1), np.concatenate(jacobians, axis=1)


def fit_joint(frequency, gains, starts, tolerance_db=TOLERANCE_DB, profile=None):
    """Each code's peak from one fit over the readings of every code, taken at one bias.

    gains holds each code's linear gain magnitudes at frequency, and starts each code's scaled
    parameters from its own fit. Returns for each code its estimated peak, the lowest and highest
    peak (linearised, before the profile's fit allowance), its parameters and the reason when it is
    refused. profile is the single-ended one when not given.
    """
    profile = profile or single_ended()
    tilt = profile.tilt
    frequency = np.asarray(frequency, dtype=float)
    gains = [np.asarray(gain, dtype=float) for gain in gains]
    if len(gains) < 2 or len(starts) != len(gains):
        raise TrimError(f"a joint fit needs two or more codes with a start each, got {len(gains)} codes and "
                        f"{len(starts)} starts")
    for gain in gains:
        if gain.shape != frequency.shape or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
            raise TrimError(f"gains {gain.tolist()} at {frequency.tolist()} Hz are not a positive magnitude at "
                            "each frequency")
    freq_ghz = frequency / 1e9
    gain_db = 20 * np.log10(np.concatenate(gains))
    columns = _columns(len(gains))
    size = int(columns.max()) + 1
    lower = np.full(size, -np.inf)
    upper = np.full(size, np.inf)
    for code_columns in columns:
        lower[code_columns] = LOWER
        upper[code_columns] = UPPER

    # A single code's readings fit nearly as well with the tank and the input swapped, so the
    # joint fit starts from every choice of the two for each code.
    shares = np.bincount(columns.ravel(), minlength=size)
    joint_starts = []
    for swaps in itertools.product((False, True), repeat=len(gains)):
        start = np.zeros(size)
        for code_columns, params, swap in zip(columns, starts, swaps):
            start[code_columns] += (params[[0, 3, 4, 1, 2]] if swap else params) / shares[code_columns]
        joint_starts.append(start)
    joint_starts = np.array(joint_starts)
    value, _ = _joint_model(freq_ghz, columns, joint_starts, tilt)
    for level in np.unique(columns[:, 0]):
        readings = np.repeat(columns[:, 0] == level, frequency.size)
        joint_starts[:, level] += np.mean((gain_db - value)[:, readings], axis=1)
    found, cost = _least_squares(lambda params: _joint_model(freq_ghz, columns, params, tilt), gain_db,
                                 joint_starts, lower, upper)
    found = found[int(np.argmin(cost))]
    value, jacobian = _joint_model(freq_ghz, columns, found[None, :], tilt)
    residual = gain_db - value[0]
    jacobian = jacobian[0]

    # readings that no one input network fits
    names = [f"reading at {freq / 1e9:.3f} GHz of the code in place {place + 1}" for place in range(len(gains))
             for freq in frequency]
    misfit = _misfit(jacobian, residual, tolerance_db, names, profile.misfit_db)

    results = []
    for code_columns in columns:
        params = found[code_columns]
        physical = tuple(params * SCALE)
        reason = misfit or _shape_reason(physical, profile)
        if not reason:
            peak, code_gradient = _peak_gradient(params, profile)
            gradient = np.zeros(size)
            gradient[code_columns] = code_gradient
            weights = _least_sum_weights(jacobian, gradient)
            reason = "" if weights is not None else "joint fit is degenerate at these readings"
        if reason:
            results.append((math.nan, math.nan, math.nan, physical, reason))
            continue
        estimate = peak + weights @ residual
        spread = tolerance_db / 2 * np.abs(weights).sum()
        results.append((estimate, estimate - spread, estimate + spread, physical, ""))
    return results


# search

def _clamp(code, limits):
    return max(limits[0], min(limits[1], code))


def _round_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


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


class _Tester:
    """Reads gain through the caller's measure function, once for each point."""

    def __init__(self, measure, correction_db, tolerance_db, profile=None):
        self.measure = measure
        self.correction_db = correction_db
        self.tolerance_db = tolerance_db
        self.profile = profile or single_ended()
        self.frequencies = self.profile.frequencies
        self.allowance = self.profile.fit_allowance

        # the single-ended profile is left to the fits' own default
        self.options = {} if profile is None else {"profile": profile}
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
        gains = self.gains(cap, START_BIAS, self.frequencies)
        peak_hz, low_hz, high_hz, params, reason = fit_shape(self.frequencies, gains, self.tolerance_db,
                                                             **self.options)
        highest_hz = self.frequencies[int(np.argmax(gains))]
        if reason:
            return Fit(cap, peak_hz, f"fit at cap {cap} refused: {reason}", params=params, highest_hz=highest_hz)
        return Fit(cap, peak_hz, "", low_hz - self.allowance[0], high_hz + self.allowance[1], params, highest_hz)

    def refit(self, fits):
        """Fits of the usable codes again, in one fit over all of their readings.

        The joint fit and a code's own fit each hold its peak, so the code keeps the overlap of
        their ranges, centred on the overlap. A code whose joint fit is refused keeps its own fit.
        """
        usable = [fit for fit in fits.values() if fit.usable]
        if len(usable) < 2:
            return fits
        gains = [self.gains(fit.cap, START_BIAS, self.frequencies) for fit in usable]
        starts = [np.array(fit.params) / SCALE for fit in usable]
        found = dict(fits)
        for fit, (_, low_hz, high_hz, params, reason) in zip(
                usable, fit_joint(self.frequencies, gains, starts, self.tolerance_db, **self.options)):
            if reason:
                continue
            low_hz = max(fit.low_hz, low_hz - self.allowance[0])
            high_hz = min(fit.high_hz, high_hz + self.allowance[1])
            if low_hz > high_hz:
                found[fit.cap] = Fit(fit.cap, math.nan, f"fit at cap {fit.cap} refused: its own and the joint fit "
                                     "leave no peak in common", params=params, highest_hz=fit.highest_hz)
                continue
            peak_hz = 0.5 * (low_hz + self.allowance[0] + high_hz - self.allowance[1])
            found[fit.cap] = Fit(fit.cap, peak_hz, "", low_hz, high_hz, params, fit.highest_hz)
        return found


def _nearest(fits):
    usable = [fit for fit in fits.values() if fit.usable]
    return min(usable, key=lambda fit: abs(fit.peak_hz - CENTRE)) if usable else None


def _tune(tester):
    fits = {START_CAP: tester.fit(START_CAP)}
    code = START_CAP

    # step by the fitted offset, over the step measured between two fits once there are two
    # A refused fit moves by its highest reading, so that a part far off still reaches its codes.
    step = CAP_STEP
    for _ in range(MOVES):
        offset = fits[code].guide_hz - CENTRE
        move = _clamp(code + _round_away(offset / step), CAP_CODES)
        if move == code or move in fits:
            break
        fits[move] = tester.fit(move)
        if fits[move].usable and fits[code].usable:
            measured = (fits[code].peak_hz - fits[move].peak_hz) / (move - code)
            step = measured if measured > 0 else step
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


def trim(measure, floor_db, ceiling_db, correction_db=0.0, tolerance_db=TOLERANCE_DB, profile=None):
    """Cap and bias codes for one part from gain readings at a few frequencies.

    measure(cap, bias, frequencies) returns linear voltage-gain magnitudes, and correction_db is
    added to every reading. Bias code 8 is kept while the reading lies from floor_db to ceiling_db.
    Under the floor the bias rises to the lowest code that reads the floor, and over the ceiling
    it falls to the lowest code that still reads the ceiling. The part passes only when every peak
    that its readings allow, each within half of tolerance_db of an error common to the readings
    of its code, lies in the band, as its own fit and the joint fit of every code read both bound it.
    profile holds the shape of the macro's reading (DIFFERENTIAL for the differential macro), the
    single-ended one when not given.
    """
    if not floor_db < ceiling_db:
        raise TrimError(f"floor {floor_db:g} dB is not under ceiling {ceiling_db:g} dB")
    tester = _Tester(measure, correction_db, tolerance_db, profile)
    allowance = tester.allowance
    fits = tester.refit(_tune(tester))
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
                       f"{BAND[1] / 1e9:.2f} GHz, allowing {tolerance_db:g} dB between readings and "
                       f"{allowance[0] / 1e6:g} MHz under and {allowance[1] / 1e6:g} MHz over "
                       f"the fit; nearest is cap {best.cap} at "
                       f"{best.peak_hz / 1e9:.4f} GHz, which could lie from {best.low_hz / 1e9:.4f} to "
                       f"{best.high_hz / 1e9:.4f} GHz")
        reasons += refused
    if gain_db < floor_db:
        reasons.append(f"gain reading of {gain_db:.2f} dB at cap {best.cap}, bias {bias} is under "
                       f"the {floor_db:.2f} dB floor")
    return TrimResult(best.cap, bias, best.peak_hz, gain_db, tester.points, not reasons,
                      "; ".join(reasons), peaks, (best.low_hz, best.high_hz))
