import importlib.util
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna import rf
from lna.spice import FAILURE

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
ONE_DB = 10 ** (-1 / 20)


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def ladder():
    return rf.read_touchstone(CASES / "rlc_two_port.s2p")


def pair(positive, negative):
    """Four-port of two uncoupled two-ports in the order rfin_p, rfin_n, out_p, out_n."""
    s = np.zeros((len(positive.f), 4, 4), dtype=complex)
    for half, (inner, outer) in ((positive, (0, 2)), (negative, (1, 3))):
        for row, port_row in enumerate((inner, outer)):
            for column, port_column in enumerate((inner, outer)):
                s[:, port_row, port_column] = half.s[:, row, column]
    return skrf.Network(frequency=positive.frequency, s=s, z0=50)


def weaker(network, factor):
    s = network.s.copy()
    s[:, 0, 1] *= factor
    s[:, 1, 0] *= factor
    return skrf.Network(frequency=network.frequency, s=s, z0=50)


def ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    assert result.returncode == 0 and not errors, errors or log.splitlines()[-3:]
    return log


# wrdata tables

def wrdata_text(network, names=rf.FOUR_PORT_VECTORS):
    header = " ".join(f"frequency {name} {name}" for name in names)
    rows = []
    for index, frequency in enumerate(network.f):
        fields = []
        for name in names:
            _, row, column = name.split("_")
            value = network.s[index, int(row) - 1, int(column) - 1]
            fields += [f"{frequency:.8e}", f"{value.real:.8e}", f"{value.imag:.8e}"]
        rows.append(" ".join(fields))
    return "\n".join([header, *rows]) + "\n"


def test_four_port_table_reads_back(ladder, tmp_path):
    four_port = pair(ladder, weaker(ladder, ONE_DB))
    path = tmp_path / "four.txt"
    path.write_text(wrdata_text(four_port))
    network = rf.read_four_port(path)
    assert network.s.shape == (len(ladder.f), 4, 4)
    assert np.allclose(network.f, ladder.f)
    assert np.allclose(network.s, four_port.s, rtol=0, atol=1e-8)
    assert np.all(network.z0 == 50)


def test_four_port_columns_are_found_by_name(ladder, tmp_path):
    four_port = pair(ladder, weaker(ladder, ONE_DB))
    path = tmp_path / "four.txt"
    path.write_text(wrdata_text(four_port, rf.FOUR_PORT_VECTORS[::-1]))
    assert np.allclose(rf.read_four_port(path).s, four_port.s, rtol=0, atol=1e-8)


def drop_last_vector(lines):
    return [" ".join(line.split()[:-3]) for line in lines]


def drop_one_field(lines):
    return lines[:-1] + [" ".join(lines[-1].split()[:-1])]


def swap_rows(lines):
    return [lines[0], lines[2], lines[1], *lines[3:]]


def garble(lines):
    fields = lines[5].split()
    fields[7] = "1.0e-0x"
    return lines[:5] + [" ".join(fields)] + lines[6:]


def rename(lines):
    return [lines[0].replace("S_4_4 S_4_4", "S_4_3 S_4_3"), *lines[1:]]


def shift_frequency(lines):
    fields = lines[3].split()
    fields[-3] = "9.99e9"
    return lines[:3] + [" ".join(fields)] + lines[4:]


def put_nan(lines):
    fields = lines[4].split()
    fields[1] = "nan"
    return lines[:4] + [" ".join(fields)] + lines[5:]


@pytest.mark.parametrize("damage", [
    drop_last_vector, drop_one_field, swap_rows, garble, rename, shift_frequency, put_nan,
    lambda lines: lines[1:],
    lambda lines: lines[:1],
    lambda lines: [],
])
def test_four_port_table_is_refused_when_damaged(ladder, tmp_path, damage):
    lines = wrdata_text(pair(ladder, ladder)).splitlines()
    path = tmp_path / "four.txt"
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(rf.RFError):
        rf.read_four_port(path)


def test_missing_four_port_file_is_refused(tmp_path):
    with pytest.raises(rf.RFError):
        rf.read_four_port(tmp_path / "absent.txt")


# mixed-mode conversion

def test_identical_halves_give_the_single_two_port(ladder):
    modes = rf.mixed_mode(pair(ladder, ladder))
    assert np.allclose(modes.differential.s, ladder.s, rtol=0, atol=1e-12)
    assert np.allclose(modes.common.s, ladder.s, rtol=0, atol=1e-12)
    assert np.allclose(modes.differential.z0, 100) and np.allclose(modes.common.z0, 25)
    for kind in ("load", "source"):
        assert rf.least_mu(modes.differential, kind).value == pytest.approx(rf.least_mu(ladder, kind).value, abs=1e-12)
        assert np.allclose(rf.mu_at(modes.differential, kind), rf.mu_at(ladder, kind), rtol=0, atol=1e-12)
    conversion = rf.mode_conversion(modes)
    assert conversion.sdd21_db == pytest.approx(20 * math.log10(abs(np.interp(rf.CENTRE, ladder.f, np.abs(ladder.s[:, 1, 0])))))
    assert conversion.sdc21_db < -200 and conversion.scd21_db < -200
    assert conversion.sdc21_below_sdd21_db > 200 and conversion.scd21_below_sdd21_db > 200


def test_unequal_halves_convert_by_half_their_difference(ladder):
    conversion = rf.mode_conversion(pair(ladder, weaker(ladder, ONE_DB)), 2.44e9)
    s21 = abs(ladder.s[list(ladder.f).index(2.44e9), 1, 0])
    assert conversion.sdd21_db == pytest.approx(20 * math.log10(s21 * (1 + ONE_DB) / 2), abs=1e-9)
    assert conversion.sdc21_db == pytest.approx(20 * math.log10(s21 * (1 - ONE_DB) / 2), abs=1e-9)
    assert conversion.scd21_db == pytest.approx(conversion.sdc21_db, abs=1e-9)
    below = 20 * math.log10((1 + ONE_DB) / (1 - ONE_DB))
    assert below == pytest.approx(24.8, abs=0.05)
    assert conversion.sdc21_below_sdd21_db == pytest.approx(below, abs=1e-9)
    assert conversion.scd21_below_sdd21_db == pytest.approx(below, abs=1e-9)


def test_crossed_output_pair_inverts_the_differential_gain(ladder):
    straight = pair(ladder, ladder)
    crossed = straight.copy()
    crossed.renumber([2, 3], [3, 2])
    modes = rf.mixed_mode(crossed)
    assert np.allclose(modes.differential.s[:, 1, 0], -ladder.s[:, 1, 0], rtol=0, atol=1e-12)
    assert np.allclose(modes.common.s[:, 1, 0], ladder.s[:, 1, 0], rtol=0, atol=1e-12)


def test_mixed_mode_refuses_a_two_port_and_a_foreign_reference(ladder):
    with pytest.raises(rf.RFError):
        rf.mixed_mode(ladder)
    four_port = pair(ladder, ladder)
    four_port.renormalize(75)
    with pytest.raises(rf.RFError):
        rf.mixed_mode(four_port)


def test_mode_conversion_is_never_extrapolated(ladder):
    with pytest.raises(rf.RFError):
        rf.mode_conversion(pair(ladder, ladder), 12e9)


# ngspice runs

def test_ngspice_four_port_run_reads_as_the_two_port(ladder, tmp_path):
    values = load_generator().LADDER
    halves = []
    for side in ("p", "n"):
        halves += [
            f"r1_{side} rfin_{side} n1_{side} {values['r1']}",
            f"l1_{side} n1_{side} a_{side} {values['l1']}",
            f"r2_{side} a_{side} n2_{side} {values['r2']}",
            f"c1_{side} n2_{side} 0 {values['c1']}",
            f"c2_{side} a_{side} out_{side} {values['c2']}",
            f"r3_{side} out_{side} 0 {values['r3']}",
        ]
    ports = [f"vport{number} {node} 0 dc 0 ac 1 portnum {number} z0 50"
             for number, node in enumerate(("rfin_p", "rfin_n", "out_p", "out_n"), 1)]
    deck = "\n".join([
        "two ladders as a four-port", *halves, *ports,
        ".control", "set num_threads=1", load_generator().SWEEP, rf.four_port_control("four.txt"), ".endc", ".end",
    ])
    (tmp_path / "four.sp").write_text(deck + "\n")
    ngspice("four.sp", tmp_path)

    modes = rf.mixed_mode(tmp_path / "four.txt")
    assert np.allclose(modes.differential.f, ladder.f)
    assert np.allclose(modes.differential.s, ladder.s, rtol=0, atol=2e-6)
    assert np.allclose(modes.common.s, ladder.s, rtol=0, atol=2e-6)
    assert rf.mode_conversion(modes).sdc21_below_sdd21_db > 100


def test_balun_deck_prints_sensible_figures():
    log = ngspice("benches/balun.sp", ROOT)
    figures = rf.parse_printout(log, [
        "insertion_loss_db", "amplitude_imbalance_db", "phase_difference_deg",
        "worst_insertion_loss_db", "worst_amplitude_imbalance_db", "worst_phase_error_deg",
    ], "balun.sp")
    assert 0.2 <= figures["insertion_loss_db"] <= 0.7
    assert 170 <= figures["phase_difference_deg"] <= 190
    assert abs(figures["amplitude_imbalance_db"]) <= 0.1
    assert figures["insertion_loss_db"] <= figures["worst_insertion_loss_db"] <= 0.7
    assert figures["worst_amplitude_imbalance_db"] <= 0.5
    assert figures["worst_phase_error_deg"] <= 10
