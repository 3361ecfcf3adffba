import types

import numpy as np
import pytest

import trim_errors
from lna import trim
from test_trim import WIDE_ERRORS

PEAKS = np.array([2.50e9, 2.47e9, 2.45e9, 2.44e9, 2.43e9, 2.41e9, 2.39e9, 2.37e9])


def stub(cap, ok):
    def procedure(measure, floor_db, ceiling_db):
        return types.SimpleNamespace(cap=cap, ok=ok, peak_hz=PEAKS[cap], points=3)
    return types.SimpleNamespace(trim=procedure, FIT_FREQUENCIES=trim.FIT_FREQUENCIES)


# error sets

def test_fixed_patterns_cover_every_level_at_every_frequency():
    frequencies = (2.24e9, 2.44e9, 2.64e9)
    patterns = trim_errors.fixed_patterns(frequencies, 0.2)
    values = {tuple(error_db(freq) for freq in frequencies) for _, error_db in patterns}
    assert len(patterns) == len(values) == 27
    assert {value for pattern in values for value in pattern} == {-0.2, 0.0, 0.2}
    assert (-0.2, 0.2, -0.2) in values


def test_fixed_pattern_refuses_a_frequency_it_does_not_hold():
    _, error_db = trim_errors.fixed_patterns((2.24e9, 2.44e9, 2.64e9), 0.2)[0]
    with pytest.raises(trim_errors.ErrorSetError, match="2.3400 GHz"):
        error_db(2.34e9)


@pytest.mark.parametrize("freq, up_db", [(2.24e9, -0.2), (2.34e9, -0.2), (2.39e9, -0.1), (2.44e9, 0.0),
                                         (2.49e9, 0.1), (2.54e9, 0.2), (2.64e9, 0.2)])
def test_tilts_reach_the_tolerance_100_mhz_out(freq, up_db):
    (up_name, up), (down_name, down) = trim_errors.tilts(0.2)
    assert (up_name, down_name) == ("tilt up", "tilt down")
    assert up(freq) == pytest.approx(up_db, abs=1e-12)
    assert down(freq) == pytest.approx(-up_db, abs=1e-12)


def test_random_errors_repeat_for_a_seed_and_stay_in_tolerance():
    first = trim_errors.random_errors(5, 2, 0.2)
    again = trim_errors.random_errors(5, 2, 0.2)
    other = trim_errors.random_errors(5, 3, 0.2)
    values = [first(2.44e9) for _ in range(200)]
    assert values == [again(2.44e9) for _ in range(200)]
    assert values[:10] != [other(2.44e9) for _ in range(10)]
    assert -0.2 <= min(values) < -0.15 and 0.15 < max(values) <= 0.2


def test_unknown_error_set_raises():
    with pytest.raises(trim_errors.ErrorSetError, match="drift"):
        trim_errors.count(trim, [], "drift")


# counting

@pytest.fixture
def parts():
    good = trim_errors.Part(0, "design", 0.0, 0.0, PEAKS)
    bad = trim_errors.Part(1, "design", 0.1, 0.0, PEAKS + 0.2e9)
    return good, bad


@pytest.mark.parametrize("cap, ok, out, refused, far", [
    (0, True, 1, 0, 1),
    (2, True, 0, 0, 0),
    (6, True, 1, 0, 1),
    (2, False, 0, 1, 0),
    (5, False, 0, 1, 1),
])
def test_counts_of_a_good_part(parts, cap, ok, out, refused, far):
    counts = trim_errors.count(stub(cap, ok), parts[:1], "tilt")
    assert len(counts.cases) == 2
    assert (len(counts.out_of_band), len(counts.refused), len(counts.far)) == (2 * out, 2 * refused, 2 * far)


def test_a_part_with_no_code_in_band_is_not_counted_as_refused(parts):
    _, bad = parts
    assert bad.peaks[bad.best] > trim.BAND[1]
    counts = trim_errors.count(stub(3, False), [bad], "random")
    assert len(counts.cases) == trim_errors.RANDOM_DRAWS
    assert not counts.refused and not counts.out_of_band


def test_a_crash_in_the_procedure_is_raised(parts):
    def procedure(measure, floor_db, ceiling_db):
        raise trim.TrimError("measure returned nothing")

    with pytest.raises(trim.TrimError):
        trim_errors.count(types.SimpleNamespace(trim=procedure, FIT_FREQUENCIES=trim.FIT_FREQUENCIES),
                          parts[:1], "fixed")


def test_unknown_shape_raises():
    with pytest.raises(trim_errors.ErrorSetError, match="round"):
        trim_errors.parts("round")


# the procedure over the swept parts, every error of every set

@pytest.fixture(scope="module")
def swept():
    return {shape: trim_errors.parts(shape) for shape in trim_errors.SHAPES}


@pytest.mark.parametrize("shape", sorted(trim_errors.SHAPES))
def test_fit_allowance_holds_the_fit_offset(swept, shape):
    points = np.array(trim.FIT_FREQUENCIES)
    offsets = []
    for part in swept[shape]:
        model = part.model()
        for cap, peak_hz in enumerate(part.peaks):
            if 2.36e9 <= peak_hz <= 2.52e9:
                offsets.append(trim.fit_peak(points, model.response(cap, 8, points))[0] - peak_hz)
    print(f"\n{shape}: the fit reads {len(offsets)} peaks from {min(offsets) / 1e6:+.1f} to "
          f"{max(offsets) / 1e6:+.1f} MHz off")
    assert len(offsets) > 500
    assert -trim.FIT_ALLOWANCE[1] < min(offsets) and max(offsets) < trim.FIT_ALLOWANCE[0]


def tolerances():
    return [pytest.param(trim.TOLERANCE_DB, id="built-for"),
            pytest.param(0.2, id="0.2dB", marks=pytest.mark.xfail(strict=True, reason=WIDE_ERRORS))]


@pytest.mark.parametrize("tolerance_db", tolerances())
@pytest.mark.parametrize("shape", sorted(trim_errors.SHAPES))
@pytest.mark.parametrize("error_set", trim_errors.ERROR_SETS)
def test_no_reading_error_passes_a_part_out_of_band(swept, shape, error_set, tolerance_db):
    counts = trim_errors.count(trim, swept[shape], error_set, tolerance_db)
    print(f"\n{shape}, {error_set} at {tolerance_db:g} dB: {len(counts.cases)} cases, "
          f"{len(counts.out_of_band)} passed out of band, {len(counts.refused)} good parts refused, "
          f"{len(counts.far)} two or more codes off, at most {counts.most_points} points")
    assert not counts.out_of_band, counts.out_of_band[0].describe()
    assert not counts.outside_range, counts.outside_range[0].describe()
    assert not counts.far, counts.far[0].describe()
    assert counts.most_points <= 12
    assert len(counts.refused) <= len(counts.cases) // 10, counts.refused[0].describe()
