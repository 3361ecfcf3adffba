import math

import numpy as np
import pytest

from lna import model
from lna.model import ExtractionError

CENTRE = 2.44e9
LOW_TONE = 2.440e9
HIGH_TONE = 2.445e9
BAND = np.linspace(2.24e9, 2.64e9, 9)
A1 = 8.0


def cubic(x, a3):
    return A1 * x + a3 * x ** 3


def intercept_amplitude(a3):
    return math.sqrt(4 / 3 * abs(A1 / a3))


def single_window(periods=50, points=64):
    return 10e-9 + np.arange(periods * points + 1) / (points * CENTRE)


def two_tone_window():
    return 20e-9 + 6.25e-12 * np.arange(32001)


# tones

def test_tone_amplitude_and_phase():
    time = single_window()
    found = model.tone(time, 0.3 * np.sin(2 * np.pi * CENTRE * (time - time[0]) + 0.7), CENTRE)
    assert found == pytest.approx(0.3 * np.exp(1j * (0.7 - np.pi / 2)), abs=1e-12)


def test_tone_refuses_bad_windows():
    time = single_window()
    signal = np.cos(2 * np.pi * CENTRE * time)
    with pytest.raises(ExtractionError, match="periods"):
        model.tone(time[:-20], signal[:-20], CENTRE)
    uneven = time.copy()
    uneven[100] += 0.1 * (time[1] - time[0])
    with pytest.raises(ExtractionError, match="uniform"):
        model.tone(uneven, signal, CENTRE)
    garbled = signal.copy()
    garbled[5] = np.nan
    with pytest.raises(ExtractionError, match="finite"):
        model.tone(time, garbled, CENTRE)
    with pytest.raises(ExtractionError):
        model.tone(time, signal[:-1], CENTRE)


def test_available_power_round_trip():
    # 1 V open-circuit peak into a matched 50 ohm load is 2.5 mW
    assert model.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-12)
    assert model.available_amplitude(model.available_dbm(0.37)) == pytest.approx(0.37, rel=1e-12)


# third order and compression

@pytest.mark.parametrize("a3", [-12.0, 12.0])
def test_third_order_of_a_cubic(a3):
    time = single_window()
    amplitudes = np.array([0.02, 0.05, 0.08])
    drive = np.cos(2 * np.pi * CENTRE * time)
    gains = [model.tone(time, cubic(x * drive, a3), CENTRE) / x for x in amplitudes]
    found = model.third_order(amplitudes, gains, A1)
    assert found.ratio == pytest.approx(a3 / A1, rel=0.01)
    assert found.iip3_amplitude == pytest.approx(intercept_amplitude(a3), rel=0.01)


def two_tone(a3, dbm):
    time = two_tone_window()
    amplitude = model.available_amplitude(dbm)
    drive = amplitude * (np.cos(2 * np.pi * LOW_TONE * time) + np.cos(2 * np.pi * HIGH_TONE * time))
    return model.two_tone_iip3(time, cubic(drive, a3), LOW_TONE, HIGH_TONE, dbm)


@pytest.mark.parametrize("a3", [-12.0, 12.0])
def test_two_tone_intercept_of_a_cubic(a3):
    # the method reads the fundamental with its own 9/4 a3 A^3 term, which at 20 dB below the
    # intercept moves the answer 10 log10(1.03), so the closed form includes it
    intercept_dbm = model.available_dbm(intercept_amplitude(a3))
    dbm = intercept_dbm - 20
    amplitude = model.available_amplitude(dbm)
    found = two_tone(a3, dbm)
    assert found.dbm == pytest.approx(intercept_dbm + 10 * math.log10(1 + 0.03 * np.sign(a3)), abs=0.01)
    assert found.im3 == pytest.approx(3 / 4 * abs(a3) * amplitude ** 3, rel=1e-6)
    assert found.im3_dbv == pytest.approx(20 * math.log10(found.im3), abs=1e-9)

    # the bench runs 20 dB under the compression point, near 30 dB under the intercept
    assert two_tone(a3, intercept_dbm - 30).dbm == pytest.approx(intercept_dbm, abs=0.1)


def test_im3_slope_is_three():
    high = two_tone(-12.0, -20.0)
    low = two_tone(-12.0, -25.0)
    assert (high.im3_dbv - low.im3_dbv) / 5 == pytest.approx(3.0, abs=0.05)

    time = two_tone_window()[:-100]
    with pytest.raises(ExtractionError):
        model.two_tone_iip3(time, np.cos(2 * np.pi * LOW_TONE * time), LOW_TONE, HIGH_TONE, -30.0)


@pytest.mark.parametrize("a3", [-12.0, 12.0])
def test_compression_point_of_a_cubic(a3):
    levels = np.arange(-40.0, 16.0, 1.0)
    amplitudes = np.array([model.available_amplitude(dbm) for dbm in levels])
    gain_db = 20 * np.log10(np.abs(1 + 3 / 4 * (a3 / A1) * amplitudes ** 2))
    target = 10 ** (np.sign(a3) / 20)
    expected = model.available_dbm(math.sqrt(abs(1 - target) / (3 / 4 * abs(a3 / A1))))
    assert model.compression_point(levels, gain_db) == pytest.approx(expected, abs=0.1)


def test_compression_point_refuses_bad_curves():
    levels = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(ExtractionError, match="under"):
        model.compression_point(levels, 20 - 0.02 * (levels + 40))
    with pytest.raises(ExtractionError, match="rise"):
        model.compression_point(levels[::-1], 20 - 0.1 * (levels + 40))
    gain = 20 - 0.1 * (levels + 40)
    gain[3] = np.nan
    with pytest.raises(ExtractionError):
        model.compression_point(levels, gain)


# admittances

def test_parallel_tank():
    r, l, c = 215.0, 2.2e-9, 1.9e-12
    omega = 2 * np.pi * BAND
    found = model.parallel_tank(BAND, 1 / (1 / r + 1j * omega * c + 1 / (1j * omega * l)))
    assert found.resonance_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c)), rel=1e-3)
    assert found.q == pytest.approx(r * math.sqrt(c / l), rel=0.01)


def test_parallel_tank_refuses_series_rc():
    with pytest.raises(ExtractionError, match="no parallel rlc"):
        model.parallel_tank(BAND, 50 + 1 / (2j * np.pi * BAND * 1e-12))


def test_linear_in_code():
    codes = np.arange(8)
    found = model.linear_in_code(codes, 1.8e-12 + 0.1e-12 * codes)
    assert found.start == pytest.approx(1.8e-12, rel=1e-9)
    assert found.step == pytest.approx(0.1e-12, rel=1e-9)
    with pytest.raises(ExtractionError):
        model.linear_in_code(codes, np.where(codes == 4, np.nan, 1.0))
    with pytest.raises(ExtractionError):
        model.linear_in_code([3], [1.0])


def test_output_network():
    freq = np.geomspace(0.1e9, 10e9, 21)
    omega = 2 * np.pi * freq
    mixer = 0.24e-3 + 1j * omega * 150e-15
    admittance = 1 / (30 + 1 / (1j * omega * 1.6e-12)) + 1e-3 + 1j * omega * 40e-15 + mixer
    found = model.output_network(freq, admittance, mixer)
    assert found.ro == pytest.approx(30, rel=0.01)
    assert found.cc == pytest.approx(1.6e-12, rel=0.01)
    assert found.rout == pytest.approx(1e3, rel=0.01)
    assert found.cout == pytest.approx(40e-15, abs=5e-15)
    with pytest.raises(ExtractionError):
        model.output_network(freq, admittance[:-1], mixer)


# input network

INPUT = {"rg": 2.8, "cin": 0.1e-12, "cdc": 10e-12, "gb": 8.3e-4, "cpg": 0.1e-12, "cgs": 0.45e-12,
         "g1": 50e-3, "cm": 0.0, "gsb": 10e-3, "csb": 0.3e-12}


def input_runs(element=INPUT):
    """Node voltages and pin currents for the rf drive, then 1 A into the source node."""
    columns = {name: [] for name in ("freq", "v_rfin", "v_gate_in", "v_gate", "v_source", "i_in", "i_device")}
    for drive, test_current in ((1.0, 0.0), (0.0, 1.0)):
        for freq in BAND:
            jw = 2j * math.pi * freq
            source = 1 / (50 + jw * 5.6e-9)
            coil = 1 / (0.8 + jw * 0.8e-9)
            channel = element["g1"] + jw * element["cm"]
            rg, cdc, cgs = element["rg"], element["cdc"], element["cgs"]
            nodes = np.array([
                [source + 1 / rg, -1 / rg, 0, 0],
                [-1 / rg, 1 / rg + jw * (element["cin"] + cdc), -jw * cdc, 0],
                [0, -jw * cdc, jw * (cdc + element["cpg"] + cgs) + element["gb"], -jw * cgs],
                [0, 0, -jw * cgs - channel, jw * (cgs + element["csb"]) + coil + channel + element["gsb"]],
            ])
            v_rfin, v_gate_in, v_gate, v_source = np.linalg.solve(nodes, [source * drive, 0, 0, test_current])
            for name, value in zip(columns, (freq, v_rfin, v_gate_in, v_gate, v_source,
                                             source * (drive - v_rfin), coil * v_source - test_current)):
                columns[name].append(value)
    return [np.array(values) for values in columns.values()]


def test_input_network_returns_its_elements():
    found = model.input_network(*input_runs())
    for name, value in INPUT.items():
        if value:
            assert getattr(found, name) == pytest.approx(value, rel=0.01), name
    # cm is zero, so it is held to 0.1 fF, under 0.03 % of cgs
    assert abs(found.cm) < 1e-16
    assert found.misfit < 1e-6


def test_input_network_refuses_swapped_input_current():
    freq, v_rfin, v_gate_in, v_gate, v_source, i_in, i_device = input_runs()
    try:
        found = model.input_network(freq, v_rfin, v_gate_in, v_gate, v_source, -i_in, i_device)
    except ExtractionError:
        return
    assert any(abs(getattr(found, name) / value - 1) > 0.1 for name, value in INPUT.items() if value)


def test_input_network_refuses_missing_data():
    freq, *rest = input_runs()
    with pytest.raises(ExtractionError):
        model.input_network(freq[:-1], *rest)
    rest[2][4] = np.nan
    with pytest.raises(ExtractionError):
        model.input_network(freq, *rest)


# cascode

def test_node_split_and_cascode():
    omega = 2 * np.pi * BAND
    own = 4e-3 + 1j * omega * 2.1e-12 + 1 / (1j * omega * 2.2e-9)
    share = 0.93 / (1 + 1j * omega * 5e-12)
    rng = np.random.default_rng(7)
    v_node = rng.normal(size=(3, BAND.size)) + 1j * rng.normal(size=(3, BAND.size))
    channel = rng.normal(size=(3, BAND.size)) + 1j * rng.normal(size=(3, BAND.size))
    found_own, found_share = model.node_split(v_node, channel, own * v_node + share * channel)
    assert np.allclose(found_own, own, rtol=1e-9)
    assert np.allclose(found_share, share, rtol=1e-9)

    found = model.cascode(BAND, found_share)
    assert found.gain == pytest.approx(0.93, rel=1e-6)
    assert found.tau == pytest.approx(5e-12, rel=1e-6)
    with pytest.raises(ExtractionError):
        model.cascode(BAND, -found_share)
    with pytest.raises(ExtractionError, match="leads"):
        model.cascode(BAND, 0.93 / (1 - 1j * omega * 5e-12))
    with pytest.raises(ExtractionError, match="two or more"):
        model.node_split(v_node[:1], channel[:1], (own * v_node + share * channel)[:1])


# wrdata tables

def test_read_complex(tmp_path):
    freq = BAND
    first, second = freq * (1 + 2j) * 1e-9, freq * (3 - 1j) * 1e-9
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([freq, first.real, first.imag, freq, second.real, second.imag]))
    found_freq, (found_first, found_second) = model.read_complex(path, 2)
    assert np.allclose(found_freq, freq)
    assert np.allclose(found_first, first) and np.allclose(found_second, second)
    with pytest.raises(ExtractionError, match="columns"):
        model.read_complex(path, 3)
    with pytest.raises(ExtractionError):
        model.read_complex(tmp_path / "absent.txt", 2)


def test_read_real(tmp_path):
    time = single_window(2, 16)
    out, port = np.sin(time * 1e9), np.cos(time * 1e9)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, out, time, port]))
    found_time, (found_out, found_port) = model.read_real(path, 2)
    assert np.allclose(found_time, time, rtol=1e-12)
    assert np.allclose(found_out, out) and np.allclose(found_port, port)
    with pytest.raises(ExtractionError, match="columns"):
        model.read_real(path, 1)
    with pytest.raises(ExtractionError):
        model.read_real(tmp_path / "absent.txt", 1)
    path.write_text(path.read_text() + "1.0 garbled\n")
    with pytest.raises(ExtractionError):
        model.read_real(path, 2)
