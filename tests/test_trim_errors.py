import math
import types

import numpy as np
import pytest

import trim_errors
from lna import trim

HALF = 0.05


@pytest.fixture(scope="module")
def shape():
    return next(found for found in trim_errors.shapes("design") if found.condition == "tt")


def stub(cap, ok):
    def procedure(measure, floor_db, ceiling_db):
        measure(cap, 8, list(trim.FIT_FREQUENCIES))
        return types.SimpleNamespace(cap=cap, ok=ok, peak_hz=2.44e9, points=6, peak_range=(2.43e9, 2.45e9),
                                     reason="" if ok else "refused")
    return types.SimpleNamespace(trim=procedure)


# error sets

def test_fixed_patterns_cover_every_sign_at_every_fit_frequency():
    patterns = trim_errors.fixed_patterns(2 * HALF)
    values = {tuple(error_db(freq, 0) for freq in trim.FIT_FREQUENCIES) for _, error_db in patterns}
    assert len(patterns) == len(values) == 2 ** len(trim.FIT_FREQUENCIES)
    assert {value for pattern in values for value in pattern} == {-HALF, HALF}


def test_fixed_pattern_refuses_a_frequency_it_does_not_hold():
    _, error_db = trim_errors.fixed_patterns(2 * HALF)[0]
    with pytest.raises(trim_errors.ErrorSetError, match="2.3400 GHz"):
        error_db(2.34e9, 0)


@pytest.mark.parametrize("freq, up_db", [(1.9e9, -HALF), (2.175e9, -HALF / 2), (2.45e9, 0.0), (3.0e9, HALF),
                                         (3.2e9, HALF)])
def test_tilts_run_from_one_end_of_the_readings_to_the_other(freq, up_db):
    (up_name, up), (down_name, down) = trim_errors.tilts(2 * HALF)
    assert (up_name, down_name) == ("tilt up", "tilt down")
    assert up(freq, 0) == pytest.approx(up_db, abs=1e-12)
    assert down(freq, 0) == pytest.approx(-up_db, abs=1e-12)


def test_ripples_keep_within_half_the_tolerance_and_differ():
    ripples = trim_errors.ripples(2 * HALF)
    assert len(ripples) == len(trim_errors.RIPPLE_PERIODS) * len(trim_errors.RIPPLE_PHASES)
    grid = np.linspace(1.9e9, 3.0e9, 221)
    curves = [np.array([error_db(freq, 0) for freq in grid]) for _, error_db in ripples]
    assert all(np.abs(curve).max() == pytest.approx(HALF, rel=1e-3) for curve in curves)
    assert curves[0] == pytest.approx(-curves[2], abs=1e-12)
    assert not np.allclose(curves[0], curves[1])


def test_random_errors_repeat_for_a_seed_and_agree_within_the_tolerance():
    first = trim_errors.random_errors(5, 2, 2 * HALF)
    again = trim_errors.random_errors(5, 2, 2 * HALF)
    other = trim_errors.random_errors(5, 3, 2 * HALF)
    values = [first(2.44e9, order) for order in range(40)]
    assert values == [again(2.44e9, order) for order in range(40)]
    assert values[:10] != [other(2.44e9, order) for order in range(10)]
    assert max(values) - min(values) <= 2 * HALF
    assert max(values) - min(values) > 1.5 * HALF
    with pytest.raises(trim_errors.ErrorSetError, match="readings"):
        first(2.44e9, 64)


def test_unknown_error_set_raises():
    with pytest.raises(trim_errors.ErrorSetError, match="drift"):
        trim_errors.count(trim, [], "drift", 0.1)


# parts

def test_a_missing_table_raises():
    with pytest.raises(trim_errors.ErrorSetError, match="no table"):
        trim_errors.shapes("round")


def test_shift_scales_every_peak_and_the_input_moves_the_peak(shape):
    for cap in (2, 4):
        assert shape.peak_hz(cap, 0.01) == pytest.approx(1.01 * shape.peak_hz(cap), rel=1e-6)
        assert shape.peak_hz(cap, 0.0, 0.05) > shape.peak_hz(cap)


def test_parts_of_a_design_span_its_shapes_shifts_and_inputs():
    swept = trim_errors.parts("design")
    shifts = len(trim_errors.TANK_SHIFTS) * len(trim_errors.INPUT_SHIFTS)
    assert len(swept) == len(trim_errors.shapes("design")) * shifts
    assert [part.index for part in swept] == list(range(len(swept)))


# counting

@pytest.mark.parametrize("offset, ok, out, refused, far", [
    (0, True, 0, 0, 0),
    (0, False, 0, 1, 0),
    (2, True, 1, 0, 1),
    (2, False, 0, 1, 1),
    (-1, True, 0, 0, 0),
])
def test_counts_of_a_good_part(shape, offset, ok, out, refused, far):
    part = trim_errors.Part(0, shape, 0.0, 0.0)
    cap = part.best + offset
    if offset == -1:
        # moved to lie between two codes, so that the one not nearest the centre peaks in band too
        pair = part.peaks[part.best - 1] + part.peaks[part.best]
        part = trim_errors.Part(0, shape, 2 * trim.CENTRE / pair - 1, 0.0)
        cap = next(code for code in (part.best - 1, part.best + 1) if code in (cap, cap + 1))
        assert trim.BAND[0] <= part.peaks[cap] <= trim.BAND[1]
    assert part.good
    counts = trim_errors.count(stub(cap, ok), [part], "tilt", 0.1)
    assert len(counts.cases) == 2
    assert (len(counts.out_of_band), len(counts.refused), len(counts.far)) == (2 * out, 2 * refused, 2 * far)


def test_a_part_with_no_code_near_the_centre_is_not_counted_as_refused(shape):
    part = trim_errors.Part(0, shape, 0.12, 0.0)
    assert not part.good
    counts = trim_errors.count(stub(7, False), [part], "random", 0.1)
    assert len(counts.cases) == trim_errors.RANDOM_DRAWS
    assert not counts.refused and not counts.out_of_band
    assert math.isclose(counts.refused_share(), 0.0)


def test_a_crash_in_the_procedure_is_raised(shape):
    def procedure(measure, floor_db, ceiling_db):
        raise trim.TrimError("measure returned nothing")

    with pytest.raises(trim.TrimError):
        trim_errors.count(types.SimpleNamespace(trim=procedure), [trim_errors.Part(0, shape, 0.0, 0.0)], "fixed", 0.1)


def test_the_summary_line_holds_every_count(shape):
    parts = [trim_errors.Part(index, shape, shift, 0.0) for index, shift in enumerate((0.0, 0.005))]
    found = [trim_errors.count(stub(3, True), parts, error_set, 0.1) for error_set in trim_errors.ERROR_SETS]
    line = trim_errors.summary("design", 0.1, found)
    words = line.split()
    assert words[:3] == ["summary", "design", "0.1"]
    assert dict(zip(words[3::2], map(int, words[4::2]))) == {
        "cases": sum(len(counts.cases) for counts in found), "good": sum(len(counts.cases) for counts in found),
        "out_of_band": sum(len(counts.out_of_band) for counts in found),
        "refused": 0, "far": sum(len(counts.far) for counts in found), "points": 6}


# the procedure over a few swept parts at the tolerance it is built for

@pytest.mark.parametrize("error_set", ["tilt", "ripple", "random"])
def test_no_reading_error_within_the_tolerance_passes_a_part_out_of_band(shape, error_set):
    parts = [trim_errors.Part(index, shape, shift, inlet)
             for index, (shift, inlet) in enumerate([(-0.015, 0.05), (0.0, 0.0), (0.0075, -0.05), (0.015, 0.0)])]
    counts = trim_errors.count(trim, parts, error_set, trim.TOLERANCE_DB)
    assert not counts.out_of_band, counts.out_of_band[0].describe()
    assert not counts.far, counts.far[0].describe()
    for case in counts.cases:
        if case.ok:
            assert case.peak_range[0] <= case.true_hz <= case.peak_range[1], case.describe()


def shape_at(condition):
    return next(found for found in trim_errors.shapes("design") if found.condition == condition)


def test_a_part_whose_own_fits_swap_the_tank_and_input_keeps_its_true_peak_in_range():
    # with the input 5 % high it resonates above the tank, and each code's own fit reads the two the other way round
    part = trim_errors.Part(0, shape_at("ff_passives_high"), 0.0125, 0.05)
    patterns = dict(trim_errors.fixed_patterns(trim.TOLERANCE_DB))
    cases = [trim_errors.run(trim, part, label, patterns[label])
             for label in ("(-, -, -, -, +, -)", "(-, -, -, +, +, +)", "(-, -, +, -, +, -)")]
    draw = trim_errors.random_errors(part.index, 0, trim.TOLERANCE_DB)
    cases.append(trim_errors.run(trim, part, "random draw 0", draw))
    for case in cases:
        assert case.peak_range[0] <= case.true_hz <= case.peak_range[1], case.describe()
        assert trim_errors.in_band(case.true_hz) or not case.ok, case.describe()


# the aim of at most 1 % of good parts refused

PREMISE = ("the part shapes of 6ea4768 put this part's nearest code 3.2 MHz from 2.44 GHz, so it no longer lies "
           "between two codes and the test's own premise fails, not the trim")
END_CODE = ("code 0 of this part peaks 28 MHz above 2.44 GHz and has one neighbour to read, and with the input 5 % low "
            "its range reaches 0.4 MHz past 2.48 GHz, so it is refused with exact readings; the joint fit refuses 3 "
            "of the 694 good parts with exact readings, all at code 0, and at 0.1 dB the sweep refuses 0.94 % of the "
            "good parts (runs/trim_reading_error.txt)")


@pytest.mark.parametrize("condition, tank_shift, input_shift", [
    pytest.param("tt", -0.0025, 0.0, marks=pytest.mark.xfail(strict=True, reason=PREMISE)),
    pytest.param("ff_passives_high", -0.01, -0.05, marks=pytest.mark.xfail(strict=True, reason=END_CODE)),
    ("ss_hot", -0.005, -0.05),
    ("fs_low_hot_res_low_cap_high", -0.0075, 0.0),
])
def test_a_good_part_between_two_codes_passes(condition, tank_shift, input_shift):
    part = trim_errors.Part(0, shape_at(condition), tank_shift, input_shift)
    assert part.good
    assert abs(part.peaks[part.best] - trim.CENTRE) > 25e6
    case = trim_errors.run(trim, part, "exact", lambda freq, order: 0.0)
    assert case.ok, case.describe()


# readings that agree within 0.2 dB, twice what the procedure is built for: the sweep at 0.2 dB in
# runs/trim_reading_error.txt passes 299 of 54756 cases out of band; the first fixed and the first rippled
# case that it lists are kept here as listed misses

WIDE_ERRORS = ("at 0.2 dB between readings each reading may be off by 0.1 dB, which moves the fitted peak by more "
               "than the range that the procedure allows for 0.1 dB, so this part passes with its true peak out "
               "of band (runs/trim_reading_error.txt, 299 of 54756 cases at 0.2 dB)")


@pytest.mark.xfail(strict=True, reason=WIDE_ERRORS)
@pytest.mark.parametrize("condition, tank_shift, input_shift, error_set, label", [
    ("res_low_cap_high", -0.0075, 0.05, "fixed", "(+, -, +, +, +, -)"),
    ("ff_room", -0.0025, -0.05, "ripple", "ripple 0.8 GHz at 270 degrees"),
])
def test_readings_within_twice_the_tolerance_pass_no_part_out_of_band(condition, tank_shift, input_shift,
                                                                       error_set, label):
    part = trim_errors.Part(0, shape_at(condition), tank_shift, input_shift)
    sets = trim_errors.fixed_patterns(0.2) if error_set == "fixed" else trim_errors.ripples(0.2)
    case = trim_errors.run(trim, part, label, dict(sets)[label])
    assert trim_errors.in_band(case.true_hz) or not case.ok, case.describe()
