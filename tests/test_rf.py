import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna import rf

CASES = Path(__file__).resolve().parent / "cases"
LADDER_FILE = CASES / "rlc_two_port.s2p"
SWAPPED_FILE = CASES / "rlc_two_port_swapped.s2p"
KT0 = 1.380649e-23 * 290.0


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LADDER = load_generator().LADDER


# closed-form answers

def ladder_s(freq):
    """S-parameters of the stored ladder from its ABCD matrix, 50 ohm at both ports."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series_in = LADDER["r1"] + 1j * omega * LADDER["l1"]
    shunt_mid = 1 / (LADDER["r2"] + 1 / (1j * omega * LADDER["c1"]))
    series_out = 1 / (1j * omega * LADDER["c2"])
    shunt_out = 1 / LADDER["r3"]

    def series(z):
        return np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]])

    def shunt(y):
        y = y * np.ones_like(omega)
        return np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]])

    chain = series(series_in)
    for stage in (shunt(shunt_mid), series(series_out), shunt(shunt_out)):
        chain = np.einsum("ijn,jkn->ikn", chain, stage)
    a, b, c, d = chain[0, 0], chain[0, 1], chain[1, 0], chain[1, 1]
    z0 = 50.0
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return s11, s12, s21, s22


def nearest_unstable(s11, s12, s21, s22):
    """Smallest |Gamma_L| that puts |Gamma_in| on the unit circle, found by mapping the circle back."""
    gamma_in = np.exp(2j * np.pi * np.arange(200000) / 200000)
    gamma_load = (gamma_in - s11) / (s12 * s21 + s22 * (gamma_in - s11))
    return np.min(np.abs(gamma_load))


# ladder against its closed form

@pytest.fixture(scope="module")
def ladder():
    return rf.read_touchstone(LADDER_FILE)


@pytest.fixture(scope="module")
def swapped():
    return rf.read_touchstone(SWAPPED_FILE)


def test_ladder_s_parameters_match_closed_form(ladder):
    s11, s12, s21, s22 = ladder_s(ladder.f)
    assert ladder.f[0] == 0.1e9 and ladder.f[-1] == 10e9
    assert np.allclose(ladder.s[:, 0, 0], s11, rtol=0, atol=2e-6)
    assert np.allclose(ladder.s[:, 1, 0], s21, rtol=0, atol=2e-6)
    assert np.allclose(ladder.s[:, 0, 1], s12, rtol=0, atol=2e-6)
    assert np.allclose(ladder.s[:, 1, 1], s22, rtol=0, atol=2e-6)
    assert np.allclose(rf.s11_db(ladder), 20 * np.log10(np.abs(s11)), rtol=0, atol=1e-4)


def test_ladder_worst_s11_in_band(ladder):
    band = np.arange(2.40e9, 2.48e9 + 1, 20e6)
    expected = 20 * np.log10(np.abs(ladder_s(band)[0]))
    worst = rf.worst_s11(ladder)
    assert worst.value == pytest.approx(expected.max(), abs=1e-4)
    assert worst.frequency == pytest.approx(band[np.argmax(expected)], abs=1.0)
    assert worst.frequency == pytest.approx(2.48e9, abs=1.0)


def test_ladder_mu_matches_closed_form(ladder):
    s11, s12, s21, s22 = ladder_s(ladder.f)
    delta = s11 * s22 - s12 * s21
    load = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    source = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    assert np.allclose(rf.mu_load(ladder), load, rtol=2e-5, atol=0)
    assert np.allclose(rf.mu_source(ladder), source, rtol=2e-5, atol=0)
    assert not np.allclose(load, source, rtol=0.05)

    for freq in (0.1e9, 2.44e9, 10e9):
        index = int(np.argmin(abs(ladder.f - freq)))
        terms = [term[0] for term in ladder_s([ladder.f[index]])]
        assert nearest_unstable(*terms) == pytest.approx(load[index], rel=1e-4)
        flipped = (terms[3], terms[2], terms[1], terms[0])
        assert nearest_unstable(*flipped) == pytest.approx(source[index], rel=1e-4)


def test_ladder_least_mu_names_both_ends(ladder):
    s11, s12, s21, s22 = ladder_s(ladder.f)
    delta = s11 * s22 - s12 * s21
    load = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    source = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    least_load = rf.least_mu(ladder, "load")
    least_source = rf.least_mu(ladder, "source")
    assert least_load.value == pytest.approx(load.min(), rel=2e-5)
    assert least_load.frequency == pytest.approx(10e9)
    assert least_source.value == pytest.approx(source.min(), rel=2e-5)
    assert least_source.frequency == pytest.approx(0.1e9)


def test_ladder_mu_at_listed_frequencies(ladder):
    freqs = np.array([0.1e9, 1e9, 10e9])
    s11, s12, s21, s22 = ladder_s(freqs)
    delta = s11 * s22 - s12 * s21
    load = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert np.allclose(rf.mu_at(ladder, "load", freqs), load, rtol=2e-5)
    assert rf.mu_at(ladder, "load", 1e9) == pytest.approx(load[1], rel=2e-5)
    assert rf.mu_at(LADDER_FILE, "source", 1.01e9) == pytest.approx(
        np.mean(rf.mu_source(ladder)[[45, 46]]), rel=1e-9)


def test_swapped_ports_swap_mu(ladder, swapped):
    assert np.allclose(swapped.s[:, 0, 0], ladder.s[:, 1, 1], atol=1e-7)
    assert np.allclose(rf.mu_load(swapped), rf.mu_source(ladder), rtol=1e-6)
    assert np.allclose(rf.mu_source(swapped), rf.mu_load(ladder), rtol=1e-6)
    assert rf.least_mu(swapped, "load") == rf.least_mu(ladder, "source")
    assert rf.least_mu(swapped, "source") == rf.least_mu(ladder, "load")
    assert rf.worst_s11(swapped).value != pytest.approx(rf.worst_s11(ladder).value, abs=1.0)


def test_unilateral_mu_bounds():
    network = made_network([1e9, 2e9], [0.5, 0.5], s22=[0.8, 0.8], s21=[3.0, 3.0], s12=[0.0, 0.0])
    assert rf.mu_load(network) == pytest.approx([1.25, 1.25])
    assert rf.mu_source(network) == pytest.approx([2.0, 2.0])


def test_active_mu_against_geometry():
    s11, s12, s21, s22 = 0.6 * np.exp(-1.1j), 0.12 * np.exp(0.7j), 4.2 * np.exp(2.3j), 0.45 * np.exp(-0.4j)
    network = made_network([1e9, 2e9], [s11, s11], s22=[s22, s22], s21=[s21, s21], s12=[s12, s12])
    assert rf.mu_load(network)[0] == pytest.approx(nearest_unstable(s11, s12, s21, s22), rel=1e-4)
    assert rf.mu_source(network)[0] == pytest.approx(nearest_unstable(s22, s21, s12, s11), rel=1e-4)
    assert rf.mu_load(network)[0] < 1


# worst and least picks in both orders

def made_network(freq, s11, s22=None, s21=None, s12=None):
    count = len(freq)
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 1] = 0.1 if s22 is None else s22
    s[:, 1, 0] = 2.0 if s21 is None else s21
    s[:, 0, 1] = 0.0 if s12 is None else s12
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_s11_at_either_band_end(rising):
    freq = np.arange(2.38e9, 2.50e9 + 1, 10e6)
    magnitude = np.linspace(0.2, 0.4, freq.size)
    if not rising:
        magnitude = magnitude[::-1]
    worst = rf.worst_s11(made_network(freq, magnitude))
    expected = 2.48e9 if rising else 2.40e9
    assert worst.frequency == pytest.approx(expected)
    assert worst.value == pytest.approx(20 * np.log10(np.interp(expected, freq, magnitude)), abs=1e-9)


def test_worst_s11_between_grid_points_at_band_edge():
    freq = np.array([2.35e9, 2.45e9, 2.55e9])
    worst = rf.worst_s11(made_network(freq, [0.5, 0.1, 0.1]))
    assert worst.frequency == pytest.approx(2.40e9)
    assert worst.value == pytest.approx(np.mean(20 * np.log10([0.5, 0.1])), abs=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_least_mu_at_either_span_end(rising):
    freq = np.geomspace(0.1e9, 10e9, 21)
    s22 = np.linspace(0.3, 0.9, freq.size)
    if not rising:
        s22 = s22[::-1]
    network = made_network(freq, np.full(freq.size, 0.2), s22=s22)
    least = rf.least_mu(network, "load")
    assert least.frequency == pytest.approx(10e9 if rising else 0.1e9)
    assert least.value == pytest.approx(1 / 0.9)


def test_pick_refuses_data_that_does_not_cover_the_span():
    network = made_network(np.linspace(0.5e9, 10e9, 11), np.full(11, 0.2))
    with pytest.raises(rf.RFError, match="not all of"):
        rf.least_mu(network, "load")
    with pytest.raises(rf.RFError, match="not all of"):
        rf.mu_at(network, "source", [0.1e9])


def test_mu_kind_is_checked(ladder):
    with pytest.raises(rf.RFError, match="kind"):
        rf.least_mu(ladder, "input")


@pytest.mark.parametrize("peak_hz", [2.4137e9, 2.4663e9])
def test_peak_frequency_between_points(peak_hz):
    freq = np.arange(2.0e9, 2.9e9 + 1, 1e6)
    magnitude = 1 / np.abs(1 + 1j * 3.5 * (freq / peak_hz - peak_hz / freq))
    assert rf.peak_frequency(freq, magnitude) == pytest.approx(peak_hz, abs=20e3)


def test_peak_frequency_at_sweep_end_fails():
    freq = np.arange(2.0e9, 2.9e9 + 1, 1e6)
    with pytest.raises(rf.RFError, match="sweep end"):
        rf.peak_frequency(freq, freq / 1e9)


# missing and garbled files

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.s2p"
    with pytest.raises(rf.TouchstoneError, match="absent.s2p: no such file"):
        rf.read_touchstone(path)
    with pytest.raises(rf.TouchstoneError, match="absent.s2p"):
        rf.worst_s11(path)
    with pytest.raises(rf.TouchstoneError, match="absent.s2p"):
        rf.least_mu(path, "load")


def garble(text, how):
    lines = text.splitlines()
    data = [index for index, line in enumerate(lines) if line.strip() and line.lstrip()[0].isdigit()]
    if how == "letter":
        lines[data[3]] = lines[data[3]].replace("e-0", "x-0", 1)
    elif how == "short row":
        lines[data[-1]] = " ".join(lines[data[-1]].split()[:7])
    elif how == "cut off":
        lines = lines[: data[0]]
    elif how == "no option line":
        lines = [line for line in lines if not line.startswith("#")]
    elif how == "falling frequency":
        lines[data[5]], lines[data[6]] = lines[data[6]], lines[data[5]]
    elif how == "nan":
        fields = lines[data[2]].split()
        fields[3] = "nan"
        lines[data[2]] = " ".join(fields)
    elif how == "wrong reference":
        lines = [line.replace("R 50", "R 75") if line.startswith("#") else line for line in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["letter", "short row", "cut off", "no option line",
                                 "falling frequency", "nan", "wrong reference"])
def test_garbled_file_fails(tmp_path, how):
    path = tmp_path / "garbled.s2p"
    path.write_text(garble(LADDER_FILE.read_text(), how))
    with pytest.raises(rf.TouchstoneError, match="garbled.s2p: "):
        rf.read_touchstone(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.s2p"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(rf.TouchstoneError, match="binary.s2p: "):
        rf.read_touchstone(path)


def test_wrong_suffix_fails(tmp_path):
    path = tmp_path / "ladder.txt"
    path.write_text(LADDER_FILE.read_text())
    with pytest.raises(rf.TouchstoneError, match="ladder.txt: .*s2p"):
        rf.read_touchstone(path)


# noise figure

def test_noise_figure_known_answers():
    assert rf.noise_figure_db(4 * KT0 * 50, 50) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert rf.noise_figure_db(0.0) == 0.0
    assert rf.noise_figure_db(3 * 4 * KT0 * 50) == pytest.approx(10 * math.log10(4), abs=1e-12)
    assert rf.noise_figure_db(4 * KT0 * 100, 100) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert rf.noise_figure_db(4 * KT0 * 100, 50) == pytest.approx(10 * math.log10(3), abs=1e-12)
    assert rf.noise_figure_db_from_vn(math.sqrt(4 * KT0 * 50)) == pytest.approx(10 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("value", [-1e-18, math.nan, math.inf])
def test_noise_figure_refuses_bad_input(value):
    with pytest.raises(rf.RFError):
        rf.noise_figure_db(value)
    with pytest.raises(rf.RFError):
        rf.noise_figure_db_from_vn(value)


def test_noise_figure_refuses_bad_resistance():
    with pytest.raises(rf.RFError, match="source resistance"):
        rf.noise_figure_db(1e-18, 0.0)


def test_noise_figure_from_ngspice_dividers():
    # a 50 ohm shunt doubles the noise of the source, a 25 ohm one triples it
    printed = rf.read_printout(CASES / "noise_dividers.txt", ["vn_matched", "vn_shunt25"])
    assert rf.noise_figure_db_from_vn(printed["vn_matched"]) == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert rf.noise_figure_db_from_vn(printed["vn_shunt25"]) == pytest.approx(10 * math.log10(3), abs=1e-4)


# printed figures

def test_printout_reads_named_lines():
    text = "Note: banner\nvn_input = 1.25e-09\nother = 3\nnf_db = -0.5\n"
    assert rf.parse_printout(text, ["vn_input", "nf_db"]) == {"vn_input": 1.25e-9, "nf_db": -0.5}
    assert rf.parse_printout(text, "other") == {"other": 3.0}


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "no line for vn_input"),
    ("vn_input = 1.2.3\n", "not a number"),
    ("vn_input = 1.0e-09,2.0e-09\n", "not a number"),
    ("vn_input =\n", "not a number"),
    ("vn_input = nan\n", "not finite"),
    ("vn_input = 1e-9\nvn_input = 2e-9\n", "printed twice"),
])
def test_printout_refuses_missing_or_bad_lines(text, message):
    with pytest.raises(rf.PrintoutError, match=message):
        rf.parse_printout(text, ["vn_input"])


def test_printout_file_missing(tmp_path):
    with pytest.raises(rf.PrintoutError, match="absent.log"):
        rf.read_printout(tmp_path / "absent.log", ["vn_input"])


# reflection read from the port voltage of an ac run

def _port_voltage(impedance, v_open=2.0, reference=50.0):
    return v_open * impedance / (impedance + reference)


def test_port_reflection_known_loads():
    loads = np.array([50.0, 150.0, 50.0 / 3, 50.0 + 50.0j])
    expected = (loads - 50) / (loads + 50)
    got = rf.port_reflection(_port_voltage(loads), 2.0)
    assert np.allclose(got, expected, atol=1e-12)
    assert got[1].real == pytest.approx(0.5)
    assert got[2].real == pytest.approx(-0.5)


def test_port_reflection_scales_with_the_source():
    assert rf.port_reflection(_port_voltage(150.0, v_open=1.0), 1.0) == pytest.approx(0.5)
    assert rf.port_reflection(_port_voltage(150.0, v_open=1.0), 2.0) != pytest.approx(0.5)


@pytest.mark.parametrize("worst_at_low", [True, False])
def test_worst_port_s11_in_both_orders(worst_at_low):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    resistance = np.linspace(80.0, 55.0, 31) if worst_at_low else np.linspace(55.0, 80.0, 31)
    pick = rf.worst_port_s11(frequency, _port_voltage(resistance), 2.0)
    edge = 2.40e9 if worst_at_low else 2.48e9
    assert pick.frequency == pytest.approx(edge)
    expected = np.interp(edge, frequency, 20 * np.log10(np.abs((resistance - 50) / (resistance + 50))))
    assert pick.value == pytest.approx(expected)


def test_port_reflection_refuses_garbage():
    with pytest.raises(rf.RFError):
        rf.port_reflection([1.0, np.nan], 2.0)
    with pytest.raises(rf.RFError):
        rf.port_reflection([1.0], 0.0)
    with pytest.raises(rf.RFError):
        rf.worst_port_s11(np.linspace(2.41e9, 2.47e9, 7), np.ones(7), 2.0)


# noise shares from a one-point noise1 printout

NOISE_PRINTOUT = """frequency = 2.44e+09
inoise_spectrum = 8.0e-10
onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 = 2.0e-09
onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 1.9e-09
onoise_r.xdut.xbias.xrb.rbody = 1.2e-09
onoise_r.xdut.xbias.xrb.rbody_thermal = 1.2e-09
onoise_r.xdut.xbias.xrb.rhead = 0.9e-09
onoise_spectrum = 4.0e-09
"""

RB = r"onoise_r\.xdut\.xbias\.xrb\.r(body|head)"
M1 = r"onoise\.m\.xdut\.xcore\.xm1\.msky130_fd_pr__nfet_01v8"


def test_noise_share_known_answers():
    assert rf.noise_share(NOISE_PRINTOUT, M1) == pytest.approx(0.25)
    assert rf.noise_share(NOISE_PRINTOUT, RB) == pytest.approx((1.44 + 0.81) / 16)
    assert rf.noise_share(NOISE_PRINTOUT, [M1, RB]) == pytest.approx(0.25 + 2.25 / 16)


@pytest.mark.parametrize("text, message", [
    (NOISE_PRINTOUT.replace("onoise_spectrum = 4.0e-09\n", ""), "no finite onoise_spectrum"),
    (NOISE_PRINTOUT.replace("onoise_spectrum = 4.0e-09", "onoise_spectrum = 0"), "no finite onoise_spectrum"),
    (NOISE_PRINTOUT.replace("xrb.rhead = 0.9e-09", "xrb.rhead = 0.9e-0x9"), "not a number"),
    (NOISE_PRINTOUT.replace("xm1", "xm9"), "no device matches"),
    (NOISE_PRINTOUT.replace("onoise_spectrum = 4.0e-09", "onoise_spectrum = 1.0e-09"), "more than the total"),
])
def test_noise_share_refuses_bad_printouts(text, message):
    with pytest.raises(rf.PrintoutError, match=message):
        rf.noise_share(text, [M1, RB])
