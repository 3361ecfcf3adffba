import csv
import math
from contextlib import nullcontext
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from lna import trim

CENTRE = 2.44e9
POINTS = np.array(trim.FIT_FREQUENCIES)
FLOOR_DB = 14.0
CEILING_DB = 30.0
CASES = Path(__file__).resolve().parent / "cases"


class ShapePart:
    """A bank of eight codes in the trim's own shape, the tank moved by a unit of capacitance a code."""

    def __init__(self, tank_shift=0.0, input_shift=0.0, tank_q=3.6, input_q=1.85, unit=0.045,
                 level_db=20.0, bias_span_db=1.0):
        self.tank_shift = tank_shift
        self.input_shift = input_shift
        self.tank_q = tank_q
        self.input_q = input_q
        self.unit = unit
        self.level_db = level_db
        self.bias_span_db = bias_span_db
        self.calls = []

    def params(self, cap):
        tank = 2.60e9 * (1 + self.tank_shift) / math.sqrt(1 + (cap - 3) * self.unit)
        return self.level_db, tank, self.tank_q, 2.52e9 * (1 + self.input_shift), self.input_q

    def response(self, cap, bias, freqs):
        gain_db = trim.shape_db(freqs, *self.params(cap)) + self.bias_span_db * (bias - 8) / 15
        return 10 ** (gain_db / 20)

    def measure(self, cap, bias, freqs):
        assert 0 <= cap <= 7 and 0 <= bias <= 15
        self.calls.append((cap, bias, tuple(freqs)))
        return self.response(cap, bias, freqs)

    def peak_hz(self, cap):
        return trim.shape_peak(*self.params(cap))

    def nearest_cap(self):
        return int(np.argmin([abs(self.peak_hz(cap) - CENTRE) for cap in range(8)]))

    def reading_db(self, cap, bias):
        return 20 * math.log10(self.response(cap, bias, [CENTRE])[0])


def part_at(peak_hz, cap=3, **options):
    """ShapePart whose code cap peaks at peak_hz."""
    shift = brentq(lambda tank_shift: ShapePart(tank_shift, **options).peak_hz(cap) - peak_hz, -0.2, 0.2, xtol=1e-9)
    return ShapePart(shift, **options)


def with_errors(part, error_db):
    """measure of part with error_db(freq) added to each reading."""
    def measure(cap, bias, freqs):
        return part.measure(cap, bias, freqs) * 10 ** (np.array([error_db(freq) for freq in freqs]) / 20)
    return measure


# shape

def test_shape_at_its_resonances():
    # tank at 2.44 GHz and the input's low-pass at 2.44 GHz with Q 2 read 20 log Q there
    assert trim.shape_db(CENTRE, 10.0, CENTRE, 3.0, CENTRE, 2.0) == pytest.approx(10 + 20 * math.log10(2), abs=1e-9)
    # one tank bandwidth off, 3 dB down, and the tilt of f^-1.4 over an octave
    half = CENTRE * (math.sqrt(1 + 1 / (4 * 9)) + 1 / 6)
    flat = dict(input_hz=1e12, input_q=0.5)
    assert (trim.shape_db(CENTRE, 0.0, CENTRE, 3.0, tilt=0.0, **flat)
            - trim.shape_db(half, 0.0, CENTRE, 3.0, tilt=0.0, **flat)) == pytest.approx(10 * math.log10(2), abs=1e-4)
    octave = (trim.shape_db(2 * CENTRE, 0.0, 1e12, 1e-6, tilt=-1.4, **flat)
              - trim.shape_db(CENTRE, 0.0, 1e12, 1e-6, tilt=-1.4, **flat))
    assert octave == pytest.approx(-1.4 * 20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("tank_hz, input_hz", [(2.60e9, 2.52e9), (2.70e9, 2.40e9), (2.50e9, 2.60e9)])
def test_shape_peak_is_the_maximum_on_a_fine_grid(tank_hz, input_hz):
    params = (15.0, tank_hz, 3.5, input_hz, 1.9)
    grid = np.arange(2.0e9, 3.0e9, 10e3)
    assert trim.shape_peak(*params) == pytest.approx(grid[np.argmax(trim.shape_db(grid, *params))], abs=20e3)


def test_shape_peak_beyond_its_limits_is_nan():
    assert math.isnan(trim.shape_peak(15.0, 6e9, 20.0, 5.9e9, 20.0))


def test_curve_peak_of_a_sampled_parabola():
    freq = np.arange(2.3e9, 2.6e9, 10e6)
    assert trim.curve_peak(freq, -((freq - 2.4437e9) / 1e8) ** 2) == pytest.approx(2.4437e9, abs=1.0)
    with pytest.raises(trim.TrimError, match="end"):
        trim.curve_peak(freq, freq / 1e9)


# fit

@pytest.mark.parametrize("peak_hz", [2.40e9, 2.44e9, 2.48e9])
def test_fit_finds_a_known_peak_and_its_shape(peak_hz):
    part = part_at(peak_hz)
    found, low, high, params, reason = trim.fit_shape(POINTS, part.response(3, 8, POINTS))
    assert not reason
    assert found == pytest.approx(peak_hz, abs=0.2e6)
    assert params[1:] == pytest.approx(part.params(3)[1:], rel=1e-3)
    assert low < found < high
    assert 4e6 < high - found < 15e6
    assert high - found == pytest.approx(found - low, abs=1.0)


@pytest.mark.parametrize("common_db", [-6.0, 3.0])
def test_an_error_common_to_every_reading_moves_nothing(common_db):
    gains = part_at(2.45e9).response(3, 8, POINTS)
    exact = trim.fit_shape(POINTS, gains)
    scaled = trim.fit_shape(POINTS, gains * 10 ** (common_db / 20))
    assert scaled[0] == pytest.approx(exact[0], abs=1.0)
    assert scaled[1:3] == pytest.approx(exact[1:3], abs=100.0)
    assert scaled[3][0] == pytest.approx(exact[3][0] + common_db, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_unequal_readings_move_the_peak_their_way_and_stay_in_range(sign):
    # the readings above the centre read high and those below low, then the reverse
    part = part_at(CENTRE)
    half = trim.TOLERANCE_DB / 2
    errors = sign * half * np.sign(POINTS - CENTRE)
    found, low, high, _, reason = trim.fit_shape(POINTS, part.response(3, 8, POINTS) * 10 ** (errors / 20))
    assert not reason
    assert sign * (found - CENTRE) > 2e6
    assert low <= CENTRE <= high


def test_range_holds_the_true_peak_at_every_corner_of_the_errors():
    part = part_at(2.46e9)
    gains = part.response(3, 8, POINTS)
    half = trim.TOLERANCE_DB / 2
    worst = 0.0
    for signs in np.array(np.meshgrid(*[[-1, 1]] * POINTS.size)).reshape(POINTS.size, -1).T:
        found, low, high, _, reason = trim.fit_shape(POINTS, gains * 10 ** (half * signs / 20))
        assert not reason
        assert low - 0.5e6 <= part.peak_hz(3) <= high + 0.5e6
        worst = max(worst, abs(found - part.peak_hz(3)))
    assert worst > 0.7 * (high - found)


def test_a_wider_tolerance_widens_the_range():
    gains = part_at(2.44e9).response(3, 8, POINTS)
    _, low, high, _, _ = trim.fit_shape(POINTS, gains, 0.1)
    _, wide_low, wide_high, _, _ = trim.fit_shape(POINTS, gains, 0.2)
    assert wide_high - wide_low == pytest.approx(2 * (high - low), rel=1e-6)


# the sixth reading's redundancy lies mostly between 2.44 and 2.5 GHz, where a garbled reading shows
@pytest.mark.parametrize("index, error_db", [(1, 1.0), (2, 0.3), (2, -1.0), (3, 0.3), (4, 1.0)])
def test_a_garbled_reading_is_refused(index, error_db):
    gains = part_at(2.44e9).response(3, 8, POINTS)
    gains[index] *= 10 ** (error_db / 20)
    found, low, high, _, reason = trim.fit_shape(POINTS, gains)
    assert "off the fitted shape" in reason or "outside" in reason
    assert math.isnan(found) and math.isnan(low) and math.isnan(high)


@pytest.mark.parametrize("frequencies, gains", [
    (POINTS, [10.0] * 4),
    (POINTS[:4], [10.0] * 4),
    (POINTS, [10.0, 10.0, math.nan, 10.0, 10.0]),
    (POINTS, [10.0, 10.0, 0.0, 10.0, 10.0]),
    (POINTS, [10.0, -10.0, 10.0, 10.0, 10.0]),
    (np.array([2.2e9, 2.2e9, 2.44e9, 2.7e9, 3.0e9]), [10.0] * 5),
])
def test_missing_or_garbled_gains_raise(frequencies, gains):
    with pytest.raises(trim.TrimError):
        trim.fit_shape(frequencies, gains)


def test_flat_readings_are_refused():
    found, _, _, _, reason = trim.fit_shape(POINTS, np.full(POINTS.size, 10.0))
    assert reason and math.isnan(found)


# joint fit

def own_starts(gains):
    return [trim._fit_one(POINTS / 1e9, 20 * np.log10(gain)) for gain in gains]


@pytest.mark.parametrize("codes", [(3, 4), (3, 2, 4), (3, 7)])
def test_joint_fit_finds_each_known_peak_in_a_narrower_range(codes):
    part = part_at(2.46e9)
    gains = [part.response(cap, 8, POINTS) for cap in codes]
    joint = trim.fit_joint(POINTS, gains, own_starts(gains))
    for cap, gain, (found, low, high, params, reason) in zip(codes, gains, joint):
        assert not reason
        assert found == pytest.approx(part.peak_hz(cap), abs=0.2e6)
        assert params[1:] == pytest.approx(part.params(cap)[1:], rel=1e-3)
        _, own_low, own_high, _, _ = trim.fit_shape(POINTS, gain)
        assert own_low < low < found < high < own_high


@pytest.mark.parametrize("sign", [1, -1])
def test_joint_fit_moves_with_unequal_readings_and_keeps_each_peak_in_range(sign):
    part = part_at(CENTRE)
    errors = sign * trim.TOLERANCE_DB / 2 * np.sign(POINTS - CENTRE)
    gains = [part.response(cap, 8, POINTS) * 10 ** (errors / 20) for cap in (3, 4)]
    results = trim.fit_joint(POINTS, gains, own_starts(gains))
    for cap, (found, low, high, _, reason) in zip((3, 4), results):
        assert not reason
        assert low <= part.peak_hz(cap) <= high
    assert sign * (results[0][0] - CENTRE) > 1e6


def test_joint_range_holds_the_true_peaks_at_every_corner_of_the_errors():
    # each code takes its own corner, the second code's the first's reversed
    part = part_at(2.46e9)
    half = trim.TOLERANCE_DB / 2
    starts = own_starts([part.response(cap, 8, POINTS) for cap in (3, 4)])
    worst = 0.0
    for signs in np.array(np.meshgrid(*[[-1, 1]] * POINTS.size)).reshape(POINTS.size, -1).T:
        gains = [part.response(cap, 8, POINTS) * 10 ** (half * pattern / 20)
                 for cap, pattern in ((3, signs), (4, signs[::-1]))]
        found, low, high, _, reason = trim.fit_joint(POINTS, gains, starts)[0]
        assert not reason
        assert low - 0.5e6 <= part.peak_hz(3) <= high + 0.5e6
        worst = max(worst, abs(found - part.peak_hz(3)))
    assert worst > 0.5 * (high - found)


@pytest.mark.parametrize("code, index, error_db", [(0, 2, 0.3), (1, 3, -0.3), (1, 1, 1.0)])
def test_joint_fit_refuses_a_garbled_reading(code, index, error_db):
    part = part_at(2.46e9)
    gains = [part.response(cap, 8, POINTS) for cap in (3, 4)]
    gains[code][index] *= 10 ** (error_db / 20)
    for found, low, high, _, reason in trim.fit_joint(POINTS, gains, own_starts(gains)):
        assert "off the fitted shape" in reason or "outside" in reason
        assert math.isnan(found) and math.isnan(low) and math.isnan(high)


@pytest.mark.parametrize("gains", [
    [[10.0] * 6],
    [[10.0] * 6, [10.0] * 5],
    [[10.0] * 6, [10.0, 10.0, math.nan, 10.0, 10.0, 10.0]],
    [[10.0] * 6, [10.0, 10.0, 0.0, 10.0, 10.0, 10.0]],
    [[10.0, -10.0, 10.0, 10.0, 10.0, 10.0], [10.0] * 6],
])
def test_joint_fit_of_missing_or_garbled_gains_raises(gains):
    with pytest.raises(trim.TrimError):
        trim.fit_joint(POINTS, gains, [np.array(trim.STARTS[0])] * len(gains))


def test_trim_keeps_the_overlap_of_the_own_and_joint_ranges():
    part = part_at(2.468e9)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert len(result.fits) >= 2
    _, own_low, own_high, _, _ = trim.fit_shape(POINTS, part.response(result.cap, 8, POINTS))
    own_range = (own_low - trim.FIT_ALLOWANCE[0], own_high + trim.FIT_ALLOWANCE[1])
    assert own_range[0] <= result.peak_range[0] < result.peak_range[1] <= own_range[1]
    assert result.peak_range[1] - result.peak_range[0] < own_range[1] - own_range[0]
    assert result.peak_range[0] <= part.peak_hz(result.cap) <= result.peak_range[1]


def test_a_refused_joint_fit_leaves_each_code_its_own_range(monkeypatch):
    part = part_at(2.468e9)
    monkeypatch.setattr(trim, "fit_joint", lambda frequency, gains, starts, tolerance_db: [
        (math.nan, math.nan, math.nan, (), "refused")] * len(gains))
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    _, own_low, own_high, _, _ = trim.fit_shape(POINTS, part.response(result.cap, 8, POINTS))
    assert result.peak_range == pytest.approx((own_low - trim.FIT_ALLOWANCE[0], own_high + trim.FIT_ALLOWANCE[1]),
                                              abs=1.0)


# the fit on the extracted curves

def curves(name):
    with open(CASES / f"trim_curves_{name}.csv") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    with open(CASES / f"trim_shapes_{name}.csv") as handle:
        peaks = {(row["condition"], int(row["code"])): 1e9 * float(row["peak_ghz"])
                 for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    grid = 1e9 * np.array([float(value) for value in rows[0][3:]])
    return [(row[1], int(row[2]), CubicSpline(grid, [float(value) for value in row[3:]]), peaks[(row[1], int(row[2]))])
            for row in rows[1:]]


@pytest.mark.parametrize("name", ["design"])
def test_fit_allowance_holds_the_offset_on_the_extracted_curves(name):
    offsets = []
    for condition, code, curve, peak_hz in curves(name):
        if 2.37e9 <= peak_hz <= 2.51e9:
            found, _, _, _, reason = trim.fit_shape(POINTS, 10 ** (curve(POINTS) / 20))
            assert not reason, f"{condition} cap {code}: {reason}"
            offsets.append(found - peak_hz)
    assert_within_allowance(f"{name}: codes", offsets, 30)


def assert_within_allowance(what, offsets, least):
    print(f"\n{what}: {len(offsets)} fits read {min(offsets) / 1e6:+.1f} to {max(offsets) / 1e6:+.1f} MHz off")
    assert len(offsets) > least
    assert -trim.FIT_ALLOWANCE[1] < min(offsets) and max(offsets) < trim.FIT_ALLOWANCE[0]


def joint_offsets(name, profile=None):
    """Offsets of the joint fits of each code near the band with a neighbour or two, as the search reads them."""
    found = {}
    for condition, code, curve, peak_hz in curves(name):
        found.setdefault(condition, {})[code] = (10 ** (curve(POINTS) / 20), peak_hz)
    starts, offsets = {}, []
    for condition, codes in found.items():
        for code, (_, peak_hz) in codes.items():
            if not 2.37e9 <= peak_hz <= 2.51e9:
                continue
            toward = code + 1 if peak_hz > CENTRE else code - 1
            for others in ([toward], [code - 1, code + 1]):
                if not all(other in codes for other in others):
                    continue
                caps = [code] + others
                for cap in caps:
                    if (condition, cap) not in starts:
                        starts[condition, cap] = trim._fit_one(POINTS / 1e9, 20 * np.log10(codes[cap][0]), profile)
                estimate, _, _, _, reason = trim.fit_joint(POINTS, [codes[cap][0] for cap in caps],
                                                           [starts[condition, cap] for cap in caps], profile=profile)[0]
                assert not reason, f"{condition} caps {caps}: {reason}"
                offsets.append(estimate - peak_hz)
    return offsets


@pytest.mark.parametrize("name", ["design"])
def test_fit_allowance_holds_the_joint_offset_on_the_extracted_curves(name):
    assert_within_allowance(f"{name}: joint fits with a neighbour or two", joint_offsets(name), 80)


@pytest.mark.parametrize("name, profile", [("design", None), ("diff", trim.DIFFERENTIAL)])
@pytest.mark.parametrize("condition", ["tt", "ss_room", "ff_room"])
def test_trim_of_a_simulated_response_passes_at_the_nearest_code(name, profile, condition):
    found = {code: (curve, peak_hz) for where, code, curve, peak_hz in curves(name) if where == condition}

    def measure(cap, bias, freqs):
        return 10 ** (found[cap][0](np.asarray(freqs)) / 20)

    result = trim.trim(measure, 0.0, 40.0, profile=profile)
    nearest = min(found, key=lambda code: abs(found[code][1] - CENTRE))
    assert result.ok, result.reason
    assert result.cap == nearest
    assert result.peak_range[0] <= found[nearest][1] <= result.peak_range[1]


# search

@pytest.mark.parametrize("peak_hz", np.linspace(2.30e9, 2.62e9, 9))
def test_search_reaches_the_nearest_code(peak_hz):
    part = part_at(peak_hz)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    nearest = part.nearest_cap()
    assert result.cap == nearest or (result.ok and abs(part.peak_hz(result.cap) - CENTRE) <= trim.SETTLED)
    assert result.ok == (trim.BAND[0] <= result.peak_range[0] and result.peak_range[1] <= trim.BAND[1])
    if result.ok:
        assert trim.BAND[0] <= part.peak_hz(result.cap) <= trim.BAND[1]
    assert result.points <= trim.MOST_FITS * len(POINTS) + 1
    assert result.points == len({(cap, bias, freq) for cap, bias, freqs in part.calls for freq in freqs})


def test_a_centred_part_takes_one_fit_and_the_bias_reading():
    part = part_at(CENTRE)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.ok and result.cap == 3 and result.bias == 8
    assert list(result.fits) == [3]
    assert result.points == len(POINTS) + (CENTRE not in trim.FIT_FREQUENCIES)


def test_a_part_between_codes_is_refused_for_the_reading_tolerance(monkeypatch):
    # steps of about 90 MHz leave the nearest code 35 MHz off, where the range crosses the band's edge
    part = part_at(2.405e9, unit=0.08)
    assert part.peak_hz(2) > trim.BAND[1]
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert result.cap == 3
    assert f"allowing {trim.TOLERANCE_DB:g} dB between readings" in result.reason

    # with exact readings and no allowance the same part passes
    monkeypatch.setattr(trim, "FIT_ALLOWANCE", (0.0, 0.0))
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB, tolerance_db=0.0)
    assert result.ok, result.reason
    assert result.peak_range[0] == pytest.approx(result.peak_hz, abs=1.0)


@pytest.mark.parametrize("order", [(2, 3, 4), (4, 3, 2)])
def test_nearest_usable_fit_is_kept_in_either_order(order):
    made = {2: trim.Fit(2, CENTRE - 30e6), 3: trim.Fit(3, CENTRE, "fit at cap 3 refused"),
            4: trim.Fit(4, CENTRE + 20e6)}
    assert trim._nearest({cap: made[cap] for cap in order}).cap == 4


@pytest.mark.parametrize("tank_shift", [-0.25, 0.25])
def test_unreachable_peak_fails(tank_shift):
    part = ShapePart(tank_shift)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert result.cap == (7 if tank_shift > 0 else 0)
    assert result.points <= trim.MOST_FITS * len(POINTS) + 1


def test_flat_part_is_refused():
    def flat(cap, bias, freqs):
        return np.full(len(freqs), 10.0)

    result = trim.trim(flat, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert "refused" in result.reason
    assert math.isnan(result.peak_hz)


@pytest.mark.parametrize("reply", [[10.0] * 4, [10.0, -1.0, 10.0, 10.0, 10.0], [10.0, math.nan, 10.0, 10.0, 10.0]])
def test_bad_measure_reply_raises(reply):
    with pytest.raises(trim.TrimError, match="cap 3, bias 8"):
        trim.trim(lambda cap, bias, freqs: reply, FLOOR_DB, CEILING_DB)


@pytest.mark.parametrize("sign", [1, -1])
def test_tilted_readings_within_the_tolerance_keep_the_true_peak_in_range(sign):
    part = part_at(2.47e9)
    half = trim.TOLERANCE_DB / 2
    result = trim.trim(with_errors(part, lambda freq: sign * half * np.clip((freq - 2.45e9) / 0.55e9, -1, 1)),
                       FLOOR_DB, CEILING_DB)
    assert result.peak_range[0] <= part.peak_hz(result.cap) <= result.peak_range[1]
    assert trim.BAND[0] <= part.peak_hz(result.cap) <= trim.BAND[1] or not result.ok


# bias

def test_low_gain_fails_at_full_bias():
    part = part_at(CENTRE, level_db=5.0)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert result.bias == 15
    assert result.gain_db == pytest.approx(part.reading_db(result.cap, 15), abs=1e-9)
    assert f"bias 15 is under the {FLOOR_DB:.2f} dB floor" in result.reason


@pytest.mark.parametrize("correction_db, passes", [(0.0, False), (0.5, True)])
def test_floor_uses_the_corrected_reading(correction_db, passes):
    part = part_at(CENTRE, bias_span_db=0.0)
    floor_db = part.reading_db(3, 8) + 0.25
    with pytest.raises(trim.TrimError) if not passes else nullcontext():
        result = trim.trim(part.measure, floor_db, floor_db + 8, correction_db=correction_db)
        assert result.bias == 8
        assert result.gain_db == pytest.approx(part.reading_db(result.cap, 8) + correction_db, abs=1e-9)
        assert result.ok


@pytest.mark.parametrize("floor_offset_db, ceiling_offset_db", [(-0.01, 0.01), (-3.0, 3.0)])
def test_reading_inside_the_deadband_keeps_code_8(floor_offset_db, ceiling_offset_db):
    part = part_at(CENTRE)
    reading_db = part.reading_db(3, 8)
    result = trim.trim(part.measure, reading_db + floor_offset_db, reading_db + ceiling_offset_db)
    assert result.cap == 3 and result.bias == 8 and result.ok


@pytest.mark.parametrize("over_db", [0.01, 0.3, 0.45])
def test_reading_under_the_floor_steps_to_the_lowest_code_that_reads_it(over_db):
    part = part_at(CENTRE)
    floor_db = part.reading_db(3, 8) + over_db
    result = trim.trim(part.measure, floor_db, floor_db + 4.0)
    reaching = [bias for bias in range(16) if part.reading_db(3, bias) >= floor_db]
    assert result.bias == reaching[0] > 8
    assert result.ok


@pytest.mark.parametrize("under_db", [0.01, 0.3, 0.5])
def test_reading_over_the_ceiling_steps_down_to_the_lowest_code_that_still_reads_it(under_db):
    part = part_at(CENTRE)
    ceiling_db = part.reading_db(3, 8) - under_db
    result = trim.trim(part.measure, ceiling_db - 4.0, ceiling_db)
    reaching = [bias for bias in range(16) if part.reading_db(3, bias) >= ceiling_db]
    assert result.bias == reaching[0]
    assert result.gain_db >= ceiling_db
    assert result.ok


@pytest.mark.parametrize("span_db", [0.0, -1.0])
def test_gain_that_does_not_rise_with_the_code_raises(span_db):
    part = part_at(CENTRE, bias_span_db=span_db)
    with pytest.raises(trim.TrimError, match="does not rise with the bias code"):
        trim.trim(part.measure, part.reading_db(3, 8) + 0.5, part.reading_db(3, 8) + 4.0)


def test_floor_over_ceiling_raises():
    with pytest.raises(trim.TrimError, match="not under ceiling"):
        trim.trim(ShapePart().measure, 20.0, 19.0)


# differential profile

DIFF = trim.DIFFERENTIAL


class DiffShapePart(ShapePart):
    """A bank of eight codes in the differential reading's shape, a sharper tank over a broad input."""

    def __init__(self, tank_shift=0.0, **options):
        super().__init__(tank_shift, **{"tank_q": 4.9, "input_q": 1.3, "unit": 0.053, "level_db": 22.0} | options)

    def params(self, cap):
        tank = 2.435e9 * (1 + self.tank_shift) / math.sqrt(1 + (cap - 3) * self.unit)
        return self.level_db, tank, self.tank_q, 2.68e9 * (1 + self.input_shift), self.input_q

    def response(self, cap, bias, freqs):
        gain_db = trim.shape_db(freqs, *self.params(cap), tilt=DIFF.tilt) + self.bias_span_db * (bias - 8) / 15
        return 10 ** (gain_db / 20)

    def peak_hz(self, cap):
        return trim.shape_peak(*self.params(cap), tilt=DIFF.tilt, limits=DIFF.peak_limits)


def diff_part_at(peak_hz, cap=3, **options):
    shift = brentq(lambda tank_shift: DiffShapePart(tank_shift, **options).peak_hz(cap) - peak_hz, -0.2, 0.2,
                   xtol=1e-9)
    return DiffShapePart(shift, **options)


def test_single_ended_profile_is_the_default():
    assert trim.single_ended() == trim.Profile("single-ended", trim.TILT, trim.FIT_ALLOWANCE, trim.FIT_FREQUENCIES,
                                               trim.MISFIT_DB, trim.TANK_Q_LIMITS, trim.INPUT_Q_LIMITS,
                                               trim.INPUT_LIMITS, trim.PEAK_LIMITS)
    part = part_at(2.468e9)
    gains = part.response(3, 8, POINTS)
    assert trim.fit_shape(POINTS, gains, profile=trim.single_ended())[:3] == trim.fit_shape(POINTS, gains)[:3]
    default = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    named = trim.trim(part.measure, FLOOR_DB, CEILING_DB, profile=trim.single_ended())
    assert (named.cap, named.bias, named.peak_hz, named.peak_range) == (
        default.cap, default.bias, default.peak_hz, default.peak_range)


def test_differential_profile_differs_from_the_single_ended_one():
    assert DIFF.tilt != trim.TILT
    assert DIFF.frequencies == trim.FIT_FREQUENCIES
    assert DIFF.fit_allowance[0] < trim.FIT_ALLOWANCE[0] and DIFF.fit_allowance[1] < trim.FIT_ALLOWANCE[1]


@pytest.mark.parametrize("peak_hz", [2.40e9, 2.44e9, 2.48e9])
def test_differential_fit_finds_a_known_peak_and_its_shape(peak_hz):
    part = diff_part_at(peak_hz)
    found, low, high, params, reason = trim.fit_shape(POINTS, part.response(3, 8, POINTS), profile=DIFF)
    assert not reason
    assert found == pytest.approx(peak_hz, abs=0.2e6)
    assert low < found < high
    assert high - found == pytest.approx(found - low, abs=1.0)

    # the tank and the input may come back either way round, and the peak stays
    tank, source = sorted([params[1:3], params[3:5]], key=lambda pair: -pair[1])
    assert tank == pytest.approx(part.params(3)[1:3], rel=1e-3)
    assert source == pytest.approx(part.params(3)[3:5], rel=2e-2)


def test_single_ended_profile_misreads_a_differential_shape():
    part = diff_part_at(2.48e9)
    found, _, _, _, reason = trim.fit_shape(POINTS, part.response(3, 8, POINTS))
    assert reason or abs(found - 2.48e9) > 5e6


@pytest.mark.parametrize("sign", [1, -1])
def test_differential_range_holds_the_true_peak_under_unequal_readings(sign):
    part = diff_part_at(2.47e9)
    errors = sign * trim.TOLERANCE_DB / 2 * np.sign(POINTS - CENTRE)
    found, low, high, _, reason = trim.fit_shape(POINTS, part.response(3, 8, POINTS) * 10 ** (errors / 20),
                                                 profile=DIFF)
    assert not reason
    assert low <= part.peak_hz(3) <= high


@pytest.mark.parametrize("peak_hz", np.linspace(2.32e9, 2.58e9, 7))
def test_differential_search_reaches_the_nearest_code(peak_hz):
    part = diff_part_at(peak_hz)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB, profile=DIFF)
    nearest = part.nearest_cap()
    assert result.cap == nearest or (result.ok and abs(part.peak_hz(result.cap) - CENTRE) <= trim.SETTLED)
    if result.ok:
        assert result.peak_range[0] <= part.peak_hz(result.cap) <= result.peak_range[1]
        assert trim.BAND[0] <= part.peak_hz(result.cap) <= trim.BAND[1]


def test_differential_reason_gives_its_own_allowance():
    # steps of about 100 MHz leave the nearest code 38 MHz off, where the range crosses the band's edge
    part = diff_part_at(2.402e9, unit=0.09)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB, profile=DIFF)
    assert not result.ok
    assert (f"{DIFF.fit_allowance[0] / 1e6:g} MHz under and {DIFF.fit_allowance[1] / 1e6:g} MHz over"
            in result.reason)


# the differential profile on the differential runs

def test_differential_fit_allowance_holds_the_offset_on_the_differential_curves():
    offsets = []
    for condition, code, curve, peak_hz in curves("diff"):
        if 2.37e9 <= peak_hz <= 2.51e9:
            found, _, _, _, reason = trim.fit_shape(POINTS, 10 ** (curve(POINTS) / 20), profile=DIFF)
            assert not reason, f"{condition} cap {code}: {reason}"
            offsets.append(found - peak_hz)
    assert_within_diff_allowance("diff: codes", offsets, 35)


def assert_within_diff_allowance(what, offsets, least):
    print(f"\n{what}: {len(offsets)} fits read {min(offsets) / 1e6:+.2f} to {max(offsets) / 1e6:+.2f} MHz off")
    assert len(offsets) > least
    assert -DIFF.fit_allowance[1] < min(offsets) and max(offsets) < DIFF.fit_allowance[0]


def test_differential_fit_allowance_holds_the_joint_offset_on_the_differential_curves():
    assert_within_diff_allowance("diff: joint fits with a neighbour or two", joint_offsets("diff", DIFF), 70)
