import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import rf, trim  # noqa: E402
from lna.bench import CEILING_DB, CENTRE, FLOOR_DB, BAND, Bench, complex_columns  # noqa: E402
from lna.spice import SimulationError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder, Path(os.environ["SIGNOFF_HEADER"]).read_text())

    result = trim.trim(bench.measure, FLOOR_DB, CEILING_DB)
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

    network = bench.sp(result.cap, result.bias, "trimmed")
    least_load = rf.least_mu(network, "load")
    least_source = rf.least_mu(network, "source")
    print(f"mu_load = {least_load.value:.4f}")
    print(f"mu_source = {least_source.value:.4f}")
    for freq_ghz in (0.1, 1, 10):
        tag = str(freq_ghz).replace(".", "p")
        print(f"mu_load_{tag}ghz = {rf.mu_at(network, 'load', freq_ghz * 1e9):.4f}")
        print(f"mu_source_{tag}ghz = {rf.mu_at(network, 'source', freq_ghz * 1e9):.4f}")

    extremes = []
    for cap, bias in ((0, 0), (0, 15), (7, 0), (7, 15)):
        corner = bench.sp(cap, bias, f"c{cap}_b{bias}")
        extremes.append((rf.least_mu(corner, "load").value,
                         rf.least_mu(corner, "source").value))
    print(f"mu_load_extreme_codes = {min(load for load, _ in extremes):.4f}")
    print(f"mu_source_extreme_codes = {min(src for _, src in extremes):.4f}")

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
