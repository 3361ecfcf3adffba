import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import rf, trim  # noqa: E402
from lna.bench import (CEILING_DB, CENTRE, DIFF_CEILING_DB, DIFF_FLOOR_DB, FLOOR_DB, BAND, Bench,  # noqa: E402
                       DiffBench, complex_columns)
from lna.spice import SimulationError  # noqa: E402


EXTREME_CODES = ((0, 0), (0, 15), (7, 0), (7, 15))


def print_mu(network, tag=""):
    least_load = rf.least_mu(network, "load")
    least_source = rf.least_mu(network, "source")
    print(f"mu{tag}_load = {least_load.value:.4f}")
    print(f"mu{tag}_source = {least_source.value:.4f}")
    print(f"mu{tag}_load_at_ghz = {least_load.frequency / 1e9:.2f}")
    print(f"mu{tag}_source_at_ghz = {least_source.frequency / 1e9:.2f}")
    for freq_ghz in (0.1, 1, 10):
        label = str(freq_ghz).replace(".", "p")
        print(f"mu{tag}_load_{label}ghz = {rf.mu_at(network, 'load', freq_ghz * 1e9):.4f}")
        print(f"mu{tag}_source_{label}ghz = {rf.mu_at(network, 'source', freq_ghz * 1e9):.4f}")


def print_extremes(networks, tag=""):
    loads = [rf.least_mu(network, "load").value for network in networks]
    sources = [rf.least_mu(network, "source").value for network in networks]
    print(f"mu{tag}_load_extreme_codes = {min(loads):.4f}")
    print(f"mu{tag}_source_extreme_codes = {min(sources):.4f}")


def single_stability(bench, cap, bias):
    print_mu(bench.sp(cap, bias, "trimmed"))
    print_extremes([bench.sp(cap, bias, f"c{cap}_b{bias}") for cap, bias in EXTREME_CODES])


def differential_stability(bench, cap, bias):
    """Differential-mode mu under the locked names and common-mode mu under _cm."""
    four_port = bench.sp(cap, bias, "trimmed")
    trimmed = rf.mixed_mode(four_port)
    print_mu(trimmed.differential)
    print_mu(trimmed.common, "_cm")
    # the nominal halves are exactly alike, so mode conversion is left to the modes bench's mismatch samples
    print(f"sdd21_db = {rf.mode_conversion(four_port).sdd21_db:.3f}")
    extremes = [rf.mixed_mode(bench.sp(cap, bias, f"c{cap}_b{bias}")) for cap, bias in EXTREME_CODES]
    print_extremes([modes.differential for modes in extremes])
    print_extremes([modes.common for modes in extremes], "_cm")


def main():
    differential = "--differential" in sys.argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    bench = DiffBench(folder, header) if differential else Bench(folder, header)
    floor_db, ceiling_db = (DIFF_FLOOR_DB, DIFF_CEILING_DB) if differential else (FLOOR_DB, CEILING_DB)

    result = trim.trim(bench.measure, floor_db, ceiling_db, profile=trim.DIFFERENTIAL if differential else None)
    print(f"cap_code = {result.cap}")
    print(f"bias_code = {result.bias}")
    print(f"trim_points = {bench.points}")
    print(f"trim_peak_ghz = {result.peak_hz / 1e9:.4f}")
    low, high = result.peak_range
    print(f"trim_range_low_ghz = {low / 1e9:.4f}")
    print(f"trim_range_high_ghz = {high / 1e9:.4f}")
    print(f"trim_reading_db = {result.gain_db:.3f}")
    print(f"trim_pass = {1 if result.ok else 0}")
    if not result.ok:
        print(f"trim: {result.reason}", file=sys.stderr)

    # the fit's own offset from the true peak at the tester's condition
    room_hz = bench.room_peak(result.cap, result.bias)
    print(f"room_peak_ghz = {room_hz / 1e9:.4f}")
    print(f"trim_fit_offset_mhz = {(result.peak_hz - room_hz) / 1e6:.2f}")

    table, vn_input, shares = bench.ac(result.cap, result.bias)
    freq, out, port = complex_columns(table)
    at_centre = np.argmin(abs(freq - CENTRE))
    print(f"gain_db = {20 * np.log10(abs(out[at_centre] / port[at_centre])):.3f}")
    peak_hz = rf.peak_frequency(freq, abs(out))
    print(f"peak_ghz = {peak_hz / 1e9:.4f}")
    print(f"peak_drift_mhz = {(peak_hz - room_hz) / 1e6:.2f}")
    print(f"s11_db = {rf.worst_port_s11(freq, port, 2.0, BAND).value:.3f}")
    print(f"nf_db = {rf.noise_figure_db(vn_input ** 2):.3f}")
    print(f"rb_noise_pct = {100 * shares['rb']:.2f}")
    print(f"m1_noise_pct = {100 * shares['m1']:.2f}")
    print(f"rb_under_m1_pct = {100 * (shares['m1'] - shares['rb']):.2f}")

    if differential:
        differential_stability(bench, result.cap, result.bias)
    else:
        single_stability(bench, result.cap, result.bias)

    tran_gain_db, power_mw, settle_pct = bench.transient(result.cap, result.bias)
    print(f"tran_gain_db = {tran_gain_db:.3f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"settle_pct = {settle_pct:.4f}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rf.RFError, trim.TrimError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
