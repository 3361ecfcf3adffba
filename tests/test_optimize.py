import math

import numpy as np
import pytest

from lna import fingers, optimize, rf

DEVICE = "sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9"
NETLIST = f"* two devices\nxm1 d g s vss {DEVICE}\nxm10 d g s vss {DEVICE}\nrgate rfin gate_in 5\n"
TANK_INDUCTANCE = 2.2e-9
TANK_REST = 0.9e-12


def product_sizes(files):
    """The sizes that the product netlists hold, read back by instance name."""
    count, finger = optimize.core_fingers(optimize.present_point(files))
    coils = optimize.parameter_values(files["benches/fixtures.spice"])
    rq = optimize.instance_values(files["spice/lna_core.spice"], "xrq")
    fixed = optimize.instance_values(files["spice/lna_bank.spice"], "xfixed1")
    return optimize.Sizing(count, finger, coils["ls"] * 1e9, coils["lg"] * 1e9, coils["ld"] * 1e9,
                           optimize.LOADED_Q, rq["l"], fixed["w"])


def tank_peak(sizes, extra=0.0):
    return 1 / (2 * math.pi * math.sqrt(TANK_INDUCTANCE * (TANK_REST + sizes.fixed + extra)))


def sizes_with(side):
    return optimize.Sizing(150, 2.64, 0.51, 6.2, 2.2, optimize.LOADED_Q, 3.3, side)


def figures(**changes):
    values = dict(gain=20.0, nf=2.5, s11=-14.0, peak=2.441e9, power=10.0, id1=5.0,
                  peak0=2.62e9, peak1=2.56e9, peak7=2.27e9)
    values.update(changes)
    return values


def row(index, gain, nf, power=10.0, mu=1.1):
    return {"index": index, "gain_db": gain, "nf_db": nf, "power_mw": power, "mu_load": mu, "mu_source": mu}


# netlist typing

def test_set_instance_types_only_the_named_instance():
    text = optimize.set_instance(NETLIST, "xm1", w=20, nf=8, ad=2.9)
    first, second = text.splitlines()[1:3]
    assert " w=20 " in first and " nf=8 " in first and " ad=2.9 " in first
    assert " l=0.15 " in first and " as=1.45 " in first
    assert second == f"xm10 d g s vss {DEVICE}"


def test_set_instance_refuses_a_missing_instance():
    with pytest.raises(optimize.NetlistError):
        optimize.set_instance(NETLIST, "xm2", w=20)


def test_set_instance_refuses_a_missing_parameter():
    with pytest.raises(optimize.NetlistError):
        optimize.set_instance(NETLIST, "xm1", mult=2)


def test_set_instance_refuses_a_repeated_instance():
    with pytest.raises(optimize.NetlistError):
        optimize.set_instance(NETLIST + f"xm1 a b c vss {DEVICE}\n", "xm1", w=20)


def test_element_value_is_typed_in_place():
    text = optimize.set_instance_value(NETLIST, "rgate", 6.25)
    assert text.splitlines()[3] == "rgate rfin gate_in 6.25"
    assert optimize.instance_value(text, "rgate") == 6.25


def test_set_parameters_types_one_coil():
    text = optimize.set_parameters(".param lg=6.2n ls=0.51n ld=2.2n\n", ls="0.7n")
    assert optimize.parameter_values(text) == pytest.approx({"lg": 6.2e-9, "ls": 0.7e-9, "ld": 2.2e-9})
    with pytest.raises(optimize.NetlistError):
        optimize.set_parameters(text, lq="1n")


def test_numbers_with_suffixes():
    assert optimize.number("6.2n") == pytest.approx(6.2e-9)
    assert optimize.number("1meg") == pytest.approx(1e6)
    assert optimize.number("57.42") == 57.42
    with pytest.raises(optimize.NetlistError):
        optimize.number("1.2.3")


# geometry

def test_fingers_follow_the_mirror_ratio():
    # 100 uA from the DAC at code 8, twice that in MB's 6 fingers, so 30 fingers a milliamp
    assert optimize.core_fingers([396.0, 0.5, 6.0, 2.2, 5.0, 3.5]) == (150, 2.64)
    assert optimize.core_fingers([300.0, 0.5, 6.0, 2.2, 2.5, 3.5]) == (75, 4.0)


def test_junctions_of_shared_strips():
    values = optimize.junctions(2.64, 150)
    assert values == pytest.approx({"ad": 57.42, "as": 58.1856, "pd": 439.5, "ps": 445.36})
    odd = optimize.junctions(2.64, 3)
    assert odd["ad"] == odd["as"] == pytest.approx(1.5312)


def test_typing_the_product_sizes_reproduces_its_devices():
    files = optimize.product_files()
    typed = optimize.type_sizes(files, product_sizes(files))
    for name in ("m1", "m2"):
        assert fingers.read(typed["spice/lna_core.spice"], name) == pytest.approx(
            fingers.read(files["spice/lna_core.spice"], name), rel=2e-3), name
    for path, names in (("spice/lna_core.spice", ("xrq",)),
                        ("spice/lna_bias.spice", ("xmb_1", "xmb_6", "xm2r_13", "xmc_3")),
                        ("spice/lna_bank.spice", ("xfixed1", "xfixed4"))):
        for name in names:
            assert optimize.instance_values(typed[path], name) == pytest.approx(
                optimize.instance_values(files[path], name), rel=2e-3), name
    assert optimize.instance_value(typed["spice/cumin_lna.spice"], "rgate") == pytest.approx(
        optimize.instance_value(files["spice/cumin_lna.spice"], "rgate"))
    assert typed["benches/fixtures.spice"] == files["benches/fixtures.spice"]


def test_gate_resistor_follows_the_fingers():
    files = optimize.product_files()
    sizes = product_sizes(files)
    wider = optimize.type_sizes(files, optimize.replace(sizes, finger=2 * sizes.finger))
    both = optimize.type_sizes(files, optimize.replace(sizes, finger=2 * sizes.finger, fingers=sizes.fingers // 2))
    base = optimize.instance_value(files["spice/cumin_lna.spice"], "rgate")
    poly = optimize.gate_poly_resistance(sizes.finger, sizes.fingers)
    assert optimize.instance_value(wider["spice/cumin_lna.spice"], "rgate") == pytest.approx(base + poly, rel=1e-3)
    assert optimize.instance_value(both["spice/cumin_lna.spice"], "rgate") == pytest.approx(base + 3 * poly, rel=1e-3)


def test_resistor_and_mim_sizes_round_trip():
    # 260 ohm for w 5.73 um, l 3.3 um, and 2 fF/um2 on the side grown by 0.15 um
    assert optimize.resistor_value(3.3) == pytest.approx(260.0, abs=0.5)
    assert optimize.resistor_length(optimize.resistor_value(17.0)) == pytest.approx(17.0)
    assert optimize.mim_capacitance(11.6) == pytest.approx(2e-15 * 11.75 ** 2)
    assert optimize.mim_side(optimize.mim_capacitance(7.15)) == pytest.approx(7.15)


# tuning

@pytest.mark.parametrize("side", [9.0, 14.0])
def test_refit_puts_the_peak_on_the_centre_from_either_side(side):
    sizes = sizes_with(side)
    slope = optimize.peak_slope(tank_peak(sizes), tank_peak(sizes, optimize.TRIAL_CAPACITANCE))
    assert slope == pytest.approx(4 * math.pi ** 2 * TANK_INDUCTANCE)
    tuned, shortfall = optimize.refit(sizes, tank_peak(sizes), slope)
    assert shortfall == 0
    assert tank_peak(tuned) == pytest.approx(optimize.FREQUENCY, abs=1e6)


def test_refit_reports_a_tank_that_the_fixed_part_cannot_reach():
    sizes = sizes_with(2.0)
    low = tank_peak(sizes, 1.5e-12)
    slope = optimize.peak_slope(low, tank_peak(sizes, 1.5e-12 + optimize.TRIAL_CAPACITANCE))
    tuned, shortfall = optimize.refit(sizes, low, slope)
    assert tuned.fixed_side == optimize.FIXED_SIDE_RANGE_UM[0]
    assert shortfall > 0.1


def test_peak_slope_refuses_a_peak_that_rises_with_capacitance():
    with pytest.raises(rf.RFError):
        optimize.peak_slope(2.40e9, 2.45e9)


def test_deq_conductance_makes_up_the_loaded_q():
    guess = sizes_with(11.6)
    target = 1 / (optimize.LOADED_Q * optimize.OMEGA * 2.2e-9)
    rest = 0.4 * target
    assert optimize.deq_conductance(guess, rest + 1 / guess.rq) == pytest.approx(0.6 * target)
    longest = optimize.resistor_value(optimize.RQ_LENGTH_RANGE_UM[1])
    assert optimize.deq_conductance(guess, 2 * target + 1 / guess.rq) == pytest.approx(1 / longest)


def test_read_peak_of_a_known_response(tmp_path):
    frequency = np.linspace(2.0e9, 2.9e9, 91)
    response = 10 / (1 + 1j * 3.5 * (frequency / 2.47e9 - 2.47e9 / frequency))
    path = tmp_path / "response.txt"
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))
    assert optimize.read_peak(path) == pytest.approx(2.47e9, abs=1e6)


def test_read_response_fails_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(OSError):
        optimize.read_response(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("2.4e9 1.0\n2.5e9 1.1\n")
    with pytest.raises(rf.RFError):
        optimize.read_response(path)


# constraints and choice

def test_feasible_figures_violate_nothing():
    assert optimize.figure_violations(figures()) == [0.0] * 7


@pytest.mark.parametrize("changes", [
    dict(s11=-9.0), dict(gain=12.5), dict(gain=22.5), dict(peak=2.46e9), dict(peak=2.42e9),
    dict(peak0=2.64e9, peak1=2.55e9), dict(peak0=2.56e9, peak1=2.50e9), dict(peak7=2.32e9),
])
def test_each_constraint_is_seen(changes):
    assert sum(optimize.figure_violations(figures(**changes))) > 0


def test_geometry_violations():
    assert sum(optimize.geometry_violations([396.0, 0.5, 6.2, 2.2, 5.0, 3.5])) == 0
    assert sum(optimize.geometry_violations([396.0, 1.0, 14.5, 2.2, 5.0, 3.5])) > 0
    assert sum(optimize.geometry_violations([50.0, 0.5, 6.2, 2.2, 6.0, 3.5])) > 0
    assert sum(optimize.geometry_violations([400.0, 0.5, 6.2, 2.2, 2.0, 3.5])) > 0


def test_choice_skips_unstable_rows_in_either_order():
    rows = [row(0, 19.2, 2.40, mu=1.04), row(1, 19.6, 2.55), row(2, 20.4, 2.50), row(3, 22.0, 2.30)]
    assert optimize.choose(rows) == 2
    flipped = [row(k, entry["gain_db"], entry["nf_db"], mu=entry["mu_load"]) for k, entry in
               enumerate(reversed(rows))]
    assert optimize.choose(flipped) == 1


def test_choice_falls_back_to_the_nearest_gain():
    assert optimize.choose([row(0, 15.0, 3.0), row(1, 23.5, 2.2)]) == 1
    assert optimize.choose([row(0, 16.0, 2.4, mu=1.0)]) is None


def test_standing_against_the_front():
    rows = [row(0, 20.0, 2.40, power=9.0), row(1, 20.3, 2.60, power=8.0), row(2, 22.0, 2.30, power=12.0)]
    better, least = optimize.standing({"gain_db": 19.9, "nf_db": 2.55, "power_mw": 10.0}, rows)
    assert better == [0]
    assert least["index"] == 0


# one short simulation

def test_typed_copy_of_the_product_measures_as_the_product(tmp_path):
    files = optimize.product_files()
    product = optimize.measure(files, tmp_path / "product", bank_codes=())
    typed = optimize.measure(optimize.type_sizes(files, product_sizes(files)), tmp_path / "typed", bank_codes=())
    for name in ("gain", "nf", "s11"):
        assert typed[name] == pytest.approx(product[name], abs=0.01), name
    assert typed["power"] == pytest.approx(product["power"], rel=1e-3)
