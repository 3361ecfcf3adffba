import math
from contextlib import nullcontext

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from lna import trim

CENTRE = 2.44e9
FIT_POINTS = np.array(trim.FIT_FREQUENCIES)
FLOOR_DB = 16.0
CEILING_DB = 24.0

# fit points at the design review, where the dB fit misread
REVIEW_POINTS = np.array([2.34e9, 2.44e9, 2.54e9])


class TankPart:
    """Gain of a parallel tank times a series input resonance, tuned by a binary MIM bank."""

    def __init__(self, tank_shift=0.0, input_shift=0.0, tank_q=3.5, input_q=1.6, unit=0.057,
                 gain_db=20.0, bias_span_db=1.0):
        self.tank_shift = tank_shift
        self.input_shift = input_shift
        self.tank_q = tank_q
        self.input_q = input_q
        self.unit = unit
        self.gain_db = gain_db
        self.bias_span_db = bias_span_db
        self.calls = []

    def tank_hz(self, cap):
        return CENTRE * (1 + self.tank_shift) / math.sqrt(1 + (cap - 3) * self.unit)

    def response(self, cap, bias, freqs):
        freqs = np.asarray(freqs, dtype=float)
        tank = freqs / self.tank_hz(cap)
        source = freqs / (CENTRE * (1 + self.input_shift))
        shape = 1 / np.abs(1 + 1j * self.tank_q * (tank - 1 / tank))
        shape = shape / np.abs(1 + 1j * self.input_q * (source - 1 / source))
        level_db = self.gain_db + self.bias_span_db * (bias - 8) / 15
        return 10 ** (level_db / 20) * shape

    def measure(self, cap, bias, freqs):
        assert 0 <= cap <= 7 and 0 <= bias <= 15
        self.calls.append((cap, bias, tuple(freqs)))
        return self.response(cap, bias, freqs)

    def peak_hz(self, cap):
        grid = np.arange(1.2e9, 4.0e9, 1e6)
        start = grid[np.argmax(self.response(cap, 8, grid))]
        found = minimize_scalar(lambda freq: -self.response(cap, 8, freq), method="bounded",
                                bounds=(start - 2e6, start + 2e6), options={"xatol": 1.0})
        return found.x

    def nearest_cap(self):
        errors = [abs(self.peak_hz(cap) - CENTRE) for cap in range(8)]
        return int(np.argmin(errors)), errors

    def reading_db(self, cap, bias):
        return 20 * math.log10(self.response(cap, bias, [CENTRE])[0])


# TankPart fitted to the extracted macro, by least squares in dB from 2.2 to 2.7 GHz, with a level
# and a tank position for each curve: the trim bench's gain at tt (cap 2, bias 8) and the bank
# bench's gain at every cap code at the ss corner at -40 C
EXTRACTED = {"tank_q": 2.92, "input_q": 2.11, "unit": 0.0499, "gain_db": 23.0}
EXTRACTED_TANK = 0.0573
EXTRACTED_INPUT = -0.163


def extracted_part(tank_shift=0.0, input_shift=0.0, **options):
    """TankPart of the extracted shape, its tank and input shifted from their places at tt."""
    return TankPart((1 + EXTRACTED_TANK) * (1 + tank_shift) - 1, EXTRACTED_INPUT + input_shift,
                    **EXTRACTED, **options)


def assert_centred(part, result):
    nearest, errors = part.nearest_cap()
    assert result.cap == nearest or errors[result.cap] <= 25e6, (
        f"chose cap {result.cap} at {part.peak_hz(result.cap) / 1e9:.4f} GHz, "
        f"cap {nearest} peaks at {part.peak_hz(nearest) / 1e9:.4f} GHz")


def margin(frequency):
    return min(frequency - trim.BAND[0], trim.BAND[1] - frequency)


def db_parabola(part, cap):
    gain_db = 20 * np.log10(part.response(cap, 8, REVIEW_POINTS))
    curvature, slope, _ = np.polyfit((REVIEW_POINTS - CENTRE) / 1e9, gain_db, 2)
    return curvature, CENTRE - 1e9 * slope / (2 * curvature)


# extracted shape

def test_extracted_part_reads_as_the_extracted_macro():
    # trim bench at tt, cap 2: 16.645, 17.323 and 16.743 dB at 2.24, 2.44 and 2.64 GHz, peak 2.458 GHz
    part = extracted_part()
    readings_db = 20 * np.log10(part.response(2, 8, [2.24e9, 2.44e9, 2.64e9]))
    assert readings_db - readings_db[1] == pytest.approx([-0.678, 0.0, -0.580], abs=0.02)
    assert part.peak_hz(2) == pytest.approx(2.458e9, abs=6e6)

    # bank bench at ss and -40 C, caps 0 to 3, with the tank 4.02 % under its place at tt
    part = extracted_part(-0.0402)
    peaks = [part.peak_hz(cap) for cap in range(4)]
    assert peaks == pytest.approx([2.492e9, 2.436e9, 2.379e9, 2.331e9], abs=5e6)


# cap 3 peaks of the bank bench in the sign-off run, as the datasheet's Bank section gives them
SIGNOFF_CAP3 = {"tt": 2.443e9, "ss_hot": 2.361e9, "ss_cold": 2.359e9, "ff_cold": 2.510e9}


@pytest.mark.parametrize("corner", sorted(SIGNOFF_CAP3))
def test_extracted_part_passes_at_the_signoff_tank_positions(corner):
    shift = brentq(lambda tank_shift: extracted_part(tank_shift).peak_hz(3) - SIGNOFF_CAP3[corner], -0.15, 0.15)
    part = extracted_part(shift)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.ok, result.reason
    assert result.cap == part.nearest_cap()[0]
    low, high = result.peak_range
    assert trim.BAND[0] <= low <= part.peak_hz(result.cap) <= high <= trim.BAND[1]
    assert result.points <= 12


@pytest.mark.parametrize("offset_db", [-3.0, 2.0])
def test_error_common_to_every_reading_moves_nothing(offset_db):
    part = extracted_part(-0.03)
    exact = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    result = trim.trim(lambda cap, bias, freqs: part.measure(cap, bias, freqs) * 10 ** (offset_db / 20),
                       FLOOR_DB, CEILING_DB)
    assert (result.cap, result.ok) == (exact.cap, exact.ok)
    assert result.peak_hz == pytest.approx(exact.peak_hz, abs=1.0)
    assert result.peak_range == pytest.approx(exact.peak_range, abs=1.0)


# tank sweep

NEAR_TIES = {
    (-0.02, +0.0175): "caps 3 and 4 peak 26.7 MHz over and 29.3 MHz under 2.44 GHz, both fits read 2.1 and 2.0 MHz high, so cap 4 is kept",
    (-0.02, +0.0450): "caps 4 and 5 peak 24.6 MHz over and 28.5 MHz under 2.44 GHz, both fits read 2.2 and 2.0 MHz high, so cap 5 is kept",
    (-0.02, +0.0725): "caps 5 and 6 peak 24.0 MHz over and 26.4 MHz under 2.44 GHz, both fits read 2.2 and 2.0 MHz high, so cap 6 is kept",
    (+0.00, -0.0450): "caps 1 and 2 peak 29.4 MHz over and 33.5 MHz under 2.44 GHz, both fits read 2.7 and 2.6 MHz high, so cap 2 is kept",
    (+0.00, -0.0150): "caps 2 and 3 peak 28.9 MHz over and 30.3 MHz under 2.44 GHz, both fits read 2.8 and 2.7 MHz high, so cap 3 is kept",
    (+0.00, +0.0125): "caps 3 and 4 peak 25.2 MHz over and 30.7 MHz under 2.44 GHz, both fits read 2.9 and 2.7 MHz high, so cap 4 is kept",
    (+0.00, +0.0675): "caps 5 and 6 peak 23.0 MHz over and 27.3 MHz under 2.44 GHz, both fits read 3.0 and 2.8 MHz high, so cap 6 is kept",
    (+0.02, -0.0200): "caps 2 and 3 peak 26.9 MHz over and 32.3 MHz under 2.44 GHz, both fits read 3.5 and 3.3 MHz high, so cap 3 is kept",
    (+0.02, +0.0625): "caps 5 and 6 peak 21.9 MHz over and 28.5 MHz under 2.44 GHz, both fits read 3.7 and 3.5 MHz high, so cap 6 is kept",
}

# With exact readings the range of these parts reaches at most 7.5 MHz under and 14.6 MHz over
# the true peak, so a part is refused only when no code peaks this far inside the band.
GUARD = (8e6, 15e6)


def sweep_cases():
    cases = []
    for input_shift in (-0.02, 0.0, 0.02):
        for step in range(59):
            tank_shift = round(-0.065 + 0.0025 * step, 4)
            reason = NEAR_TIES.get((input_shift, tank_shift))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(input_shift, tank_shift, marks=marks,
                                      id=f"input{input_shift:+.2f}-tank{tank_shift:+.4f}"))
    return cases


@pytest.mark.parametrize("input_shift, tank_shift", sweep_cases())
def test_sweep_centres_peak(input_shift, tank_shift):
    part = TankPart(tank_shift, input_shift)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert_centred(part, result)
    if result.ok:
        assert margin(part.peak_hz(result.cap)) >= 0
    else:
        assert f"allowing {trim.TOLERANCE_DB:g} dB between readings" in result.reason
        assert not any(trim.BAND[0] + GUARD[0] <= part.peak_hz(cap) <= trim.BAND[1] - GUARD[1]
                       for cap in range(8)), result.reason
    assert len(result.fits) <= 4
    assert result.points <= 12
    assert result.points == len({(cap, bias, freq) for cap, bias, freqs in part.calls for freq in freqs})


def test_sweep_ends_put_peak_a_step_outside_the_band():
    assert TankPart(-0.065).peak_hz(3) < trim.BAND[0] - trim.CAP_STEP
    assert TankPart(0.08).peak_hz(3) > trim.BAND[1] + trim.CAP_STEP


def test_peak_outside_the_fit_points_is_reached():
    part = TankPart(tank_shift=0.11)
    assert part.peak_hz(3) > FIT_POINTS[-1]
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.cap == part.nearest_cap()[0]
    assert result.ok, result.reason


def test_step_direction_follows_code():
    part = TankPart()
    peaks = [part.peak_hz(cap) for cap in range(8)]
    assert all(np.diff(peaks) < 0)
    assert 55e6 < peaks[2] - peaks[3] < 75e6


# design-review cases

def test_ss_hot_case_that_a_db_fit_misreads():
    # the tank before its de-Q resistor, loaded Q set so the dB fit reads 2.214 GHz
    part = TankPart(tank_shift=-0.0425, tank_q=9.076)
    assert part.peak_hz(3) == pytest.approx(2.339e9, abs=0.5e6)
    curvature, vertex = db_parabola(part, 3)
    assert curvature < 0
    assert vertex == pytest.approx(2.214e9, abs=1e6)

    peak_hz, reason = trim.fit_peak(FIT_POINTS, part.response(3, 8, FIT_POINTS))
    assert not reason
    assert abs(peak_hz - part.peak_hz(3)) < 5e6

    # cap 2 peaks 6.9 MHz inside the band, and 0.02 dB between readings moves this sharp a peak under 1 MHz
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.cap == part.nearest_cap()[0] == 2
    assert part.peak_hz(2) == pytest.approx(2.4069e9, abs=0.2e6)
    assert trim.BAND[0] < result.peak_range[0] < part.peak_hz(2) < result.peak_range[1]
    assert result.ok, result.reason


def test_q10_case_where_the_db_curvature_flips():
    part = TankPart(tank_shift=-0.06001, tank_q=10.0)
    assert part.peak_hz(3) == pytest.approx(CENTRE - 143e6, abs=0.5e6)
    assert db_parabola(part, 3)[0] >= 0

    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.cap == part.nearest_cap()[0]
    assert result.ok, result.reason


def test_boundary_case_keeps_the_nearer_code():
    # tank 2.2 % low and input 2 % high, with Q and unit set so cap 3 and cap 2 peak where found
    part = TankPart(tank_shift=-0.022, input_shift=0.02, tank_q=4.064, unit=0.04758)
    assert part.peak_hz(3) == pytest.approx(2.3997e9, abs=0.2e6)
    assert part.peak_hz(2) == pytest.approx(2.451e9, abs=0.2e6)

    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.cap == 2
    assert trim.BAND[0] <= result.peak_hz <= trim.BAND[1]
    assert result.ok, result.reason


@pytest.mark.parametrize("offset, neighbour", [(-32e6, 2), (32e6, 4)])
def test_offset_that_rounds_to_no_step_measures_the_neighbour(offset, neighbour):
    def fitted_offset(shift):
        part = TankPart(tank_shift=shift)
        return trim.fit_peak(FIT_POINTS, part.response(3, 8, FIT_POINTS))[0] - CENTRE - offset

    part = TankPart(tank_shift=brentq(fitted_offset, -0.05, 0.05))
    assert abs(part.peak_hz(3) - CENTRE) > 25e6
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert sorted(result.fits) == sorted([3, neighbour])
    assert result.cap == part.nearest_cap()[0] == neighbour


# reading tolerance

WIDE_ERRORS = ("at 0.2 dB between readings the vertex of a response 0.6 dB down 200 MHz either side "
               "can move some 50 MHz, more than the 80 MHz band can hold, so a procedure on gain "
               "magnitudes either passes parts out of band or refuses every part, and this one is "
               f"built for {trim.TOLERANCE_DB:g} dB")


def tilted(part, sign=1, tilt_db=0.2):
    def measure(cap, bias, freqs):
        error_db = sign * tilt_db * np.clip((np.asarray(freqs) - CENTRE) / 100e6, -1, 1)
        return part.measure(cap, bias, freqs) * 10 ** (error_db / 20)
    return measure


def test_range_holds_the_true_peak_of_a_centred_part():
    part = TankPart()
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    low, high = result.peak_range
    assert low < part.peak_hz(3) < high
    assert sum(trim.FIT_ALLOWANCE) < high - low < sum(GUARD)
    assert result.ok and result.points == 3


@pytest.mark.parametrize("tilt_db", [pytest.param(0.2, marks=pytest.mark.xfail(strict=True, reason=WIDE_ERRORS)),
                                     trim.TOLERANCE_DB])
@pytest.mark.parametrize("sign", [1, -1])
def test_tilted_readings_keep_the_true_peak_in_range(sign, tilt_db):
    # the review's case: caps 2 and 1 peak at 2.383 and 2.446 GHz, and a tilt up once passed cap 2
    part = TankPart(tank_shift=-0.06, input_shift=0.02)
    result = trim.trim(tilted(part, sign, tilt_db), FLOOR_DB, CEILING_DB)
    assert result.cap == part.nearest_cap()[0] == 1
    low, high = result.peak_range
    assert low <= part.peak_hz(1) <= high
    assert margin(part.peak_hz(result.cap)) >= 0 or not result.ok


def test_peak_15_mhz_inside_the_band_passes():
    shift = brentq(lambda tank_shift: TankPart(tank_shift).peak_hz(3) - 2.415e9, -0.05, 0.05)
    part = TankPart(shift)
    assert part.peak_hz(2) == pytest.approx(2.475e9, abs=2e6)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.ok, result.reason
    assert result.cap == 3
    assert trim.BAND[0] < result.peak_range[0] < part.peak_hz(3)


def test_peak_near_the_band_edge_is_refused_for_the_reading_tolerance(monkeypatch):
    # steps of about 84 MHz, so cap 2 peaks over the band
    shift = brentq(lambda tank_shift: TankPart(tank_shift, unit=0.08).peak_hz(3) - 2.4035e9, -0.05, 0.05)
    part = TankPart(shift, unit=0.08)
    assert part.peak_hz(2) > trim.BAND[1]
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert result.cap == 3
    assert "allowing 0.02 dB between readings and 4.5 MHz under and 8 MHz over the fit" in result.reason

    monkeypatch.setattr(trim, "TOLERANCE_DB", 0.0)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert result.ok, result.reason
    assert result.cap == 3
    assert result.peak_range[0] == pytest.approx(result.peak_hz - trim.FIT_ALLOWANCE[0], abs=1.0)


# failing parts

@pytest.mark.parametrize("tank_shift", [-0.25, 0.25])
def test_unreachable_peak_fails(tank_shift):
    part = TankPart(tank_shift=tank_shift)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert "no cap code puts the fitted peak within 2.40 to 2.48 GHz" in result.reason
    assert result.cap == (7 if tank_shift > 0 else 0)
    assert result.points <= 12


def test_low_gain_fails_at_full_bias():
    part = TankPart(gain_db=12.0)
    result = trim.trim(part.measure, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert result.bias == 15
    assert result.gain_db == pytest.approx(part.reading_db(result.cap, 15), abs=1e-9)
    assert "bias 15 is under the 16.00 dB floor" in result.reason


@pytest.mark.parametrize("correction_db, passes", [(0.0, False), (0.5, True)])
def test_floor_uses_the_corrected_reading(correction_db, passes):
    part = TankPart(gain_db=15.0, bias_span_db=0.0)
    floor_db = part.reading_db(3, 8) + 0.25
    with pytest.raises(trim.TrimError) if not passes else nullcontext():
        result = trim.trim(part.measure, floor_db, CEILING_DB, correction_db=correction_db)
        assert result.bias == 8
        assert result.gain_db == pytest.approx(part.reading_db(result.cap, 8) + correction_db, abs=1e-9)
        assert result.ok


def test_flat_response_is_refused():
    def flat(cap, bias, freqs):
        return np.full(len(freqs), 10.0)

    result = trim.trim(flat, FLOOR_DB, CEILING_DB)
    assert not result.ok
    assert "curvature" in result.reason and "not positive" in result.reason
    assert math.isnan(result.peak_hz)
    assert result.points == 3


@pytest.mark.parametrize("reply", [[10.0, 10.0], [10.0, -1.0, 10.0], [10.0, math.nan, 10.0]])
def test_bad_measure_reply_raises(reply):
    with pytest.raises(trim.TrimError, match="cap 3, bias 8"):
        trim.trim(lambda cap, bias, freqs: reply, FLOOR_DB, CEILING_DB)


# bias

def edges(part):
    return part.reading_db(3, 8)


@pytest.mark.parametrize("floor_offset_db, ceiling_offset_db", [(-0.01, 0.01), (-3.0, 3.0), (-0.01, 3.0), (-3.0, 0.01)])
def test_reading_inside_the_deadband_keeps_code_8(floor_offset_db, ceiling_offset_db):
    part = TankPart()
    reading_db = edges(part)
    result = trim.trim(part.measure, reading_db + floor_offset_db, reading_db + ceiling_offset_db)
    assert result.cap == 3 and result.bias == 8
    assert result.points == 3
    assert result.ok


@pytest.mark.parametrize("over_db", [0.01, 0.06, 0.3, 0.45])
def test_reading_under_the_floor_steps_to_the_lowest_code_that_reads_it(over_db):
    part = TankPart()
    floor_db = edges(part) + over_db
    result = trim.trim(part.measure, floor_db, floor_db + 4.0)
    reaching = [bias for bias in range(16) if part.reading_db(3, bias) >= floor_db]
    assert result.bias == reaching[0] > 8
    assert result.gain_db == pytest.approx(part.reading_db(3, result.bias), abs=1e-9)
    assert result.ok
    assert result.points <= 3 + 3


@pytest.mark.parametrize("under_db", [0.01, 0.1, 0.3, 0.5])
def test_reading_over_the_ceiling_steps_down_to_the_lowest_code_that_still_reads_it(under_db):
    part = TankPart()
    ceiling_db = edges(part) - under_db
    result = trim.trim(part.measure, ceiling_db - 4.0, ceiling_db)
    reaching = [bias for bias in range(16) if part.reading_db(3, bias) >= ceiling_db]
    assert result.bias == reaching[0]
    assert result.bias < 8 or under_db < 1 / 15
    assert result.gain_db >= ceiling_db
    assert result.ok
    assert result.points <= 3 + 3


def test_step_follows_a_slope_that_is_not_linear():
    part = TankPart()
    linear = part.response

    def bent(cap, bias, freqs):
        # half the slope below code 12, so the linear prediction from codes 8 and 15 lands low
        bias_db = (bias - 8) if bias <= 12 else 4 + 3 * (bias - 12)
        return linear(cap, 8, freqs) * 10 ** (0.05 * bias_db / 20)

    part.response = bent
    floor_db = edges(part) + 0.32
    result = trim.trim(part.measure, floor_db, floor_db + 4.0)
    reaching = [bias for bias in range(16) if part.reading_db(3, bias) >= floor_db]
    assert result.bias == reaching[0]
    assert result.ok


def test_bias_goes_to_15_and_fails_when_no_code_reads_the_floor():
    part = TankPart()
    floor_db = part.reading_db(3, 15) + 0.2
    result = trim.trim(part.measure, floor_db, floor_db + 4.0)
    assert result.bias == 15
    assert not result.ok
    assert "under the" in result.reason


@pytest.mark.parametrize("span_db", [0.0, -1.0])
def test_gain_that_does_not_rise_with_the_code_raises(span_db):
    part = TankPart(bias_span_db=span_db)
    with pytest.raises(trim.TrimError, match="does not rise with the bias code"):
        trim.trim(part.measure, edges(part) + 0.5, edges(part) + 4.0)


def test_floor_over_ceiling_raises():
    with pytest.raises(trim.TrimError, match="not under ceiling"):
        trim.trim(TankPart().measure, 20.0, 19.0)


# fit

@pytest.mark.parametrize("peak_hz", [2.38e9, 2.47e9])
def test_fit_peak_finds_vertex_of_exact_parabola(peak_hz):
    inverse = 0.01 + 0.3 * ((FIT_POINTS - peak_hz) / 1e9) ** 2
    found, reason = trim.fit_peak(FIT_POINTS, 1 / np.sqrt(inverse))
    assert not reason
    assert found == pytest.approx(peak_hz, abs=1.0)


def test_fit_peak_refuses_a_dip():
    inverse = 0.01 - 0.3 * ((FIT_POINTS - 2.44e9) / 1e9) ** 2
    found, reason = trim.fit_peak(FIT_POINTS, 1 / np.sqrt(inverse))
    assert math.isnan(found)
    assert "not positive" in reason


# range under the reading tolerance

@pytest.mark.parametrize("low, high, certain", [
    (2.41e9, 2.47e9, True),
    (2.40e9, 2.48e9, True),
    (2.39e9, 2.45e9, False),
    (2.43e9, 2.49e9, False),
    (2.39e9, 2.49e9, False),
    (-math.inf, math.inf, False),
])
def test_fit_is_certain_only_with_its_whole_range_in_band(low, high, certain):
    assert trim.Fit(3, 2.44e9, "", low, high).certain is certain
    assert not trim.Fit(3, 2.44e9, "fit at cap 3 refused", low, high).certain


# offsets from 2.44 GHz in GHz
STEP = 0.2
EVEN_POINTS = CENTRE + 1e9 * np.array([-STEP, 0.0, STEP])


def parabola_gains(base, curvature, vertex=0.0):
    return 1 / np.sqrt(base + curvature * ((EVEN_POINTS - CENTRE) / 1e9 - vertex) ** 2)


def test_range_of_a_centred_parabola_matches_the_worst_corner():
    base, ends = 0.01, 0.0141
    gains = parabola_gains(base, (ends - base) / STEP ** 2)
    high, low = 10 ** 0.02, 10 ** -0.02
    shift = STEP * ends * (high - low) / (2 * (ends * (high + low) - 2 * base * high))
    found = trim.peak_range(EVEN_POINTS, gains, 0.2)
    assert found == pytest.approx((CENTRE - 1e9 * shift, CENTRE + 1e9 * shift), rel=1e-9)
    assert 15e6 < found[1] - CENTRE < 20e6


def test_range_of_an_offset_parabola_mirrors():
    gains = parabola_gains(0.01, 0.1, vertex=0.035)
    vertex = trim.fit_peak(EVEN_POINTS, gains)[0]
    low, high = trim.peak_range(EVEN_POINTS, gains, 0.2)
    assert low < vertex < high
    assert high - vertex > 1.2 * (vertex - low)

    mirrored_low, mirrored_high = trim.peak_range(EVEN_POINTS, gains[::-1], 0.2)
    assert mirrored_low == pytest.approx(2 * CENTRE - high, rel=1e-9)
    assert mirrored_high == pytest.approx(2 * CENTRE - low, rel=1e-9)


def test_raising_the_upper_reading_moves_the_peak_up():
    gains = parabola_gains(0.01, 0.1)
    assert trim.fit_peak(EVEN_POINTS, gains * [1.0, 1.0, 1.01])[0] > CENTRE
    assert trim.fit_peak(EVEN_POINTS, gains * [1.01, 1.0, 1.0])[0] < CENTRE


def test_range_without_tolerance_is_the_vertex():
    gains = parabola_gains(0.01, 0.1, vertex=-0.01)
    low, high = trim.peak_range(EVEN_POINTS, gains, 0.0)
    assert low == pytest.approx(CENTRE - 10e6, rel=1e-9)
    assert high == pytest.approx(low, rel=1e-12)


def test_range_is_unbounded_when_the_tolerance_can_flatten_the_curve():
    gains = parabola_gains(0.01, 0.01 * 0.01 / STEP ** 2)
    assert trim.peak_range(EVEN_POINTS, gains, 0.2) == (-math.inf, math.inf)
    assert math.isfinite(trim.peak_range(EVEN_POINTS, gains, 0.01)[0])


@pytest.mark.parametrize("gains", [[10.0, 10.0], [10.0, math.nan, 10.0], [10.0, 0.0, 10.0], [], 10.0])
def test_range_of_garbled_gains_raises(gains):
    with pytest.raises(trim.TrimError):
        trim.peak_range(EVEN_POINTS, gains, 0.2)
    with pytest.raises(trim.TrimError):
        trim.fit_peak(EVEN_POINTS, gains)
