import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import rf, trim  # noqa: E402
from lna.spice import SimulationError, devices_on, run  # noqa: E402

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9
TONE = 2.44e9
CODE_PINS = {"bias": ["bias3", "bias2", "bias1", "bias0"], "cap": ["cap2", "cap1", "cap0"]}

# bias deadband on the room-temperature reading
# In the sign-off run on the extracted top cell the gain at a corner stood 1.85 to 2.94 dB over the room reading at
# the same codes, so a floor of 12.5 dB keeps 13 dB with 1.35 dB to spare. The ceiling is the
# reading at tt (17.0 dB) plus 3 dB, over which the bias steps down to save power.
FLOOR_DB = 12.5
CEILING_DB = 20.0

# noise contributions printed at every corner
RB_NOISE = r"onoise_r\.xdut\.xbias\.xrb\.r(body|head)"

# a tester trims every part once, at room temperature and the nominal supply
TRIM_TEMP = 27
TRIM_VDD = 1.8


def source(path):
    return (ROOT / path).read_text()


def room_header(header):
    header = re.sub(r"^\.temp .*$", f".temp {TRIM_TEMP}", header, flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={TRIM_VDD}", header, flags=re.M)


def deck(header, body, control, netlist=None, read=source):
    """One run: the cells from signoff, or netlist where given, and the project files through read."""
    return "\n".join([
        "cumin-lna trim bench",
        header,
        Path(os.environ["SIGNOFF_NETLIST"]).read_text() if netlist is None else netlist,
        read("spice/coil.spice"),
        read("benches/fixtures.spice"),
        read("spice/cumin_lna.spice"),
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


def code_alters(cap, bias):
    lines = []
    for name, code in (("cap", cap), ("bias", bias)):
        pins = CODE_PINS[name]
        for position, pin in enumerate(pins):
            bit = (code >> (len(pins) - 1 - position)) & 1
            lines.append(f"alter r{pin}_up = {'1k' if bit else '1g'}")
            lines.append(f"alter r{pin}_dn = {'1g' if bit else '1k'}")
    return "\n".join(lines)


class Bench:
    def __init__(self, folder, header):
        self.folder = Path(folder)
        self.header = header
        self.trim_header = room_header(header)
        drivers = source("benches/drivers.spice")
        self.body = source("benches/lna_bench.spice") + drivers
        self.sp_body = source("benches/sp_bench.spice") + drivers
        self.points = 0
        self.runs = 0

    def simulate(self, header, body, control, name):
        self.runs += 1
        return run(deck(header, body, control), self.folder, f"{self.runs:02d}_{name}")

    def measure(self, cap, bias, freqs):
        """Gain against half the source's open-circuit voltage, as the tester reads it."""
        lines = [code_alters(cap, bias)]
        for index, freq in enumerate(freqs):
            lines += [
                f"ac lin 1 {freq:.6e} {freq:.6e}",
                "let reading = mag(v(out))",
                f'echo "reading_{index} = $&reading"',
            ]
        found = self.simulate(self.trim_header, self.body, "\n".join(lines), f"trim_c{cap}_b{bias}")
        self.points += len(freqs)
        try:
            return np.array([found[f"reading_{index}"] for index in range(len(freqs))])
        except KeyError as missing:
            raise SimulationError(f"trim reading {missing} not printed") from None

    def ac(self, cap, bias):
        control = "\n".join([
            code_alters(cap, bias),
            "ac lin 901 2.0g 2.9g",
            "wrdata ac_out.txt v(out) v(port)",
            f"noise v(out) vsource lin 1 {CENTRE:.6e} {CENTRE:.6e} 1",
            "setplot noise1",
            "let vn = inoise_spectrum",
            'echo "vn_input = $&vn"',
            "print all > noise_parts.txt",
            "noise v(out) vsource lin 31 2.3g 2.6g",
            "setplot previous",
            "wrdata noise_band.txt inoise_spectrum",
        ])
        found = self.simulate(self.header, self.body, control, "ac_noise")
        table = np.loadtxt(self.folder / "ac_out.txt")
        parts = (self.folder / "noise_parts.txt").read_text()
        shares = {name: rf.noise_share(parts, pattern, "noise_parts.txt")
                  for name, pattern in (("rb", RB_NOISE), ("m1", m1_noise()))}
        return table, found["vn_input"], shares

    def sp(self, cap, bias, name):
        path = self.folder / f"sp_{name}.s2p"
        control = "\n".join([
            code_alters(cap, bias),
            "sp lin 496 0.1g 10g",
            f"wrs2p {path.name}",
        ])
        self.simulate(self.header, self.sp_body, control, f"sp_{name}")
        return rf.read_touchstone(path)

    def transient(self, cap, bias):
        control = "\n".join([
            code_alters(cap, bias),
            "save v(out) v(port) i(vsupply) i(vsense)",
            "tran 5p 600n 500n 25p",
            "linearize v(out) v(port) i(vsupply) i(vsense)",
            "let phase = 2*pi*2.44e9*time",
            "let out_re = 2*mean(v(out)*cos(phase))",
            "let out_im = 2*mean(v(out)*sin(phase))",
            "let port_re = 2*mean(v(port)*cos(phase))",
            "let port_im = 2*mean(v(port)*sin(phase))",
            "let tran_gain = 10*log10((out_re^2 + out_im^2)/(port_re^2 + port_im^2))",
            "let supply = -mean(i(vsupply))*@vsupply[dc]",
            "let half = floor(length(time)/2)",
            "let early = mean(i(vsense)[0,half-1])",
            "let late = mean(i(vsense)[half,length(time)-1])",
            "let drift = 100*abs(late - early)/abs(early)",
            'echo "tran_gain_db = $&tran_gain"',
            'echo "supply_w = $&supply"',
            'echo "settle_pct = $&drift"',
        ])
        found = self.simulate(self.header, self.body, control, "tran")
        return found["tran_gain_db"], 1e3 * found["supply_w"], found["settle_pct"]


def m1_noise():
    """Noise entries of M1's fingers, found as the nfets whose gate is the gate net, so that an extraction's names work too."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + source("spice/cumin_lna.spice")
    fingers = [path for path, model in devices_on(text, "cumin_lna", "gate", 1, "xdut") if "nfet" in model]
    if not fingers:
        raise SimulationError("no nfet has its gate on the gate net")
    return r"onoise\.m\.(" + "|".join(re.escape(path) for path in fingers) + r")\.msky130_fd_pr__nfet_01v8"


def complex_columns(table):
    # wrdata writes frequency, real and imaginary parts for each complex vector
    freq = table[:, 0]
    out = table[:, 1] + 1j * table[:, 2]
    port = table[:, 4] + 1j * table[:, 5]
    return freq, out, port


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder, Path(os.environ["SIGNOFF_HEADER"]).read_text())

    result = trim.trim(bench.measure, FLOOR_DB, CEILING_DB)
    print(f"cap_code = {result.cap}")
    print(f"bias_code = {result.bias}")
    print(f"trim_points = {bench.points}")
    print(f"trim_peak_ghz = {result.peak_hz / 1e9:.4f}")
    print(f"trim_reading_db = {result.gain_db:.3f}")
    print(f"trim_pass = {1 if result.ok else 0}")
    if not result.ok:
        print(f"trim: {result.reason}", file=sys.stderr)

    table, vn_input, shares = bench.ac(result.cap, result.bias)
    freq, out, port = complex_columns(table)
    at_centre = np.argmin(abs(freq - CENTRE))
    print(f"gain_db = {20 * np.log10(abs(out[at_centre] / port[at_centre])):.3f}")
    print(f"peak_ghz = {rf.peak_frequency(freq, abs(out)) / 1e9:.4f}")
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
