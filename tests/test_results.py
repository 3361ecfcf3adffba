import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

MAXED = {"name": "nf", "max": 4.5, "unit": "dB", "about": "noise figure, after trim", "figure": "trim.nf_db"}
MINNED = {"name": "gain", "min": 13, "unit": "dB", "about": "gain", "figure": "trim.gain_db"}
WINDOW = {"name": "peak", "min": 2.40, "max": 2.48, "unit": "GHz", "about": "peak", "figure": "trim.peak_ghz"}


def entries(name, pairs, netlist="extracted"):
    return [{"row": name, "where": where, "value": value, "unit": "", "netlist": netlist} for where, value in pairs]


@pytest.mark.parametrize("values", [[2.1, 3.9], [3.9, 2.1]])
def test_worst_of_a_max_row_is_the_largest_in_either_order(values):
    assert results.worst(MAXED, values) == 3.9


@pytest.mark.parametrize("values", [[19.0, 14.0], [14.0, 19.0]])
def test_worst_of_a_min_row_is_the_smallest_in_either_order(values):
    assert results.worst(MINNED, values) == 14.0


@pytest.mark.parametrize("values", [[2.43, 2.405], [2.405, 2.43]])
def test_worst_of_a_window_is_the_value_nearest_an_edge(values):
    assert results.worst(WINDOW, values) == 2.405


def test_cells_take_the_worst_over_samples_and_parameters():
    table = entries("nf", [(f"{corner} ls_rdc=1.0", "2.0") for corner in results.CORNERS])
    table += entries("nf", [("tt sample 3", "2.7"), ("tt, sigma/mean of 30 samples", "2.2")])
    values, netlists = results.cells(MAXED, table)
    assert values["tt"] == 2.7 and values["ff_cold"] == 2.0
    assert netlists == {"extracted"}


@pytest.mark.parametrize("table, message", [
    (entries("nf", [("tt", "2.0")]), "no value at ss_hot"),
    (entries("nf", [("nowhere", "2.0")]), "unknown corner"),
    (entries("nf", [(corner, "2,0") for corner in results.CORNERS]), "is not a number"),
    (entries("gain", [(corner, "20") for corner in results.CORNERS]), "no value in the run"),
    (entries("nf", [(corner, "2.0") for corner in results.CORNERS], netlist="guessed"), "is not known"),
])
def test_missing_or_garbled_values_fail(table, message):
    with pytest.raises(results.ResultsError, match=message):
        results.cells(MAXED, table)


def test_limit_text_names_both_edges_and_stretch():
    assert results.limit_text(WINDOW) == "2.4 to 2.48 GHz"
    assert results.limit_text(dict(MAXED, stretch=True)) == "4.5 dB max, stretch"


def test_replace_swaps_only_the_named_block(tmp_path):
    text = "intro\n" + results.MARK.format(name="power", source="an old run") + "\n| old |\n" + \
        results.END.format(name="power") + "\ntail\n"
    new = results.replace(text, "power", ["| new |"], "a new run", tmp_path)
    assert "| new |" in new and "| old |" not in new and "a new run" in new
    assert new.startswith("intro\n") and new.endswith("tail\n")


@pytest.mark.parametrize("count", [0, 2])
def test_a_missing_or_doubled_block_fails(count, tmp_path):
    block = results.MARK.format(name="power", source="a run") + "\n" + results.END.format(name="power") + "\n"
    with pytest.raises(results.ResultsError, match=f"{count} blocks named power"):
        results.replace(block * count, "power", [], "a run", tmp_path)


def test_a_table_without_its_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,20\n")
    with pytest.raises(results.ResultsError, match="not a values table"):
        results.read_values(path)
    with pytest.raises(results.ResultsError, match="unreadable"):
        results.read_values(tmp_path / "none.csv")


def reach_run(tmp_path, skip=None):
    spec = tmp_path / "spec"
    for index, corner in enumerate(("fs_low_hot_res_low_cap_high", "fs_high_cold_res_low_cap_high",
                                    "sf_high_cold_res_high_cap_low")):
        if corner == skip:
            continue
        folder = spec / "bank" / corner
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text(
            f"peak_ghz_0 = {2.48 + index / 100}\npeak_ghz_7 = 2.14\nmax_step_mhz = 61.2\n"
            f"min_step_mhz = 38.1\ncoil_margin_pct = {1.8 + index / 10}\n")
    return spec


def test_crossing_lines_give_each_kept_crossing_its_reach(tmp_path):
    lines = results.crossing_lines(reach_run(tmp_path))
    assert len(lines) == 5
    assert lines[2] == "| fs, 1.62 V, 85 C, res low, cap high | 2.480 | 2.140 | 61.2 | 38.1 | 1.80 |"
    assert lines[4].startswith("| sf, 1.98 V, -40 C, res high, cap low | 2.500 |") and lines[4].endswith("| 2.00 |")


def test_a_crossing_without_its_run_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no run at sf_high_cold_res_high_cap_low"):
        results.crossing_lines(reach_run(tmp_path, skip="sf_high_cold_res_high_cap_low"))
