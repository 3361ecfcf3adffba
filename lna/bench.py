import os
import re
from pathlib import Path

import numpy as np

from lna import rf
from lna.spice import ROOT, SimulationError, devices_on, run

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9
CODE_PINS = {"bias": ["bias3", "bias2", "bias1", "bias0"], "cap": ["cap2", "cap1", "cap0"]}

# bias deadband on the room-temperature reading
# In the sign-off run at 05fed56 (extracted, four corners) each corner's gain stood 2.03 to 2.93 dB
# over the room reading at the same codes, so a floor of 12.5 dB keeps 13 dB with 1.5 dB to spare.
# The ceiling is the reading at tt (18.7 dB) plus 3.8 dB, over which the bias steps down to save
# power. No corner reads over 19.3 dB, so every corner keeps code 8.
FLOOR_DB = 12.5
CEILING_DB = 22.5

# differential deadband, on the reading of out_p less out_n through the bench balun
# In differential runs of the schematic at 718c26f (four corners and 14 crossings, bias 8) each
# corner's gain stood 0.21 dB or more over the room reading at the same codes, so a floor of 14.3 dB
# keeps 13 dB with 1.5 dB to spare. The ceiling is the reading at tt (24.9 dB) plus 3.8 dB, 3.3 dB
# over the highest corner, so every corner keeps code 8. Codes 13 to 15 pass 16 mW at tt, and the
# trim steps there only for a part reading far under the floor, which it then refuses.
DIFF_FLOOR_DB = 14.3
DIFF_CEILING_DB = 28.7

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


SINGLE_FILES = ("spice/coil.spice", "benches/fixtures.spice", "spice/cumin_lna.spice")


def deck(header, body, control, netlist=None, read=source, files=SINGLE_FILES):
    """One run: the cells from signoff, or netlist where given, and the project files through read."""
    return "\n".join([
        "cumin-lna trim bench",
        header,
        Path(os.environ["SIGNOFF_NETLIST"]).read_text() if netlist is None else netlist,
        *(read(name) for name in files),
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
    FILES = SINGLE_FILES
    BODY = "benches/lna_bench.spice"
    SP_BODY = "benches/sp_bench.spice"
    TOP = "cumin_lna"
    GATES = ("gate",)
    RB_NOISE = RB_NOISE
    # the gain is read across these nodes, one or a pair
    OUTPUTS = ("out",)
    DRAINS = ("vdrain",)

    def __init__(self, folder, header):
        self.folder = Path(folder)
        self.header = header
        self.trim_header = room_header(header)
        drivers = source("benches/drivers.spice") + source("benches/codes.spice")
        self.body = source(self.BODY) + drivers
        self.sp_body = source(self.SP_BODY) + drivers
        self.points = 0
        self.runs = 0

    @property
    def output_let(self):
        """The gain's vector, which each analysis's plot needs again."""
        return "let output = " + " - ".join(f"v({node})" for node in self.OUTPUTS)

    @property
    def noise_output(self):
        return "v(" + ",".join(self.OUTPUTS) + ")"

    def simulate(self, header, body, control, name):
        self.runs += 1
        return run(deck(header, body, control, files=self.FILES), self.folder, f"{self.runs:02d}_{name}")

    def measure(self, cap, bias, freqs):
        """Gain against half the source's open-circuit voltage, as the tester reads it."""
        lines = [code_alters(cap, bias)]
        for index, freq in enumerate(freqs):
            lines += [
                f"ac lin 1 {freq:.6e} {freq:.6e}",
                self.output_let,
                "let reading = mag(output)",
                f'echo "reading_{index} = $&reading"',
            ]
        found = self.simulate(self.trim_header, self.body, "\n".join(lines), f"trim_c{cap}_b{bias}")
        self.points += len(freqs)
        try:
            return np.array([found[f"reading_{index}"] for index in range(len(freqs))])
        except KeyError as missing:
            raise SimulationError(f"trim reading {missing} not printed") from None

    def room_peak(self, cap, bias):
        """Gain peak at the trim's 27 C and 1.8 V, which the tester's fit estimates."""
        control = "\n".join([
            code_alters(cap, bias),
            "ac lin 1101 1.9g 3.0g",
            self.output_let,
            "wrdata room_out.txt output",
        ])
        self.simulate(self.trim_header, self.body, control, f"room_c{cap}_b{bias}")
        table = np.loadtxt(self.folder / "room_out.txt")
        return rf.peak_frequency(table[:, 0], np.abs(table[:, 1] + 1j * table[:, 2]))

    def ac(self, cap, bias):
        control = "\n".join([
            code_alters(cap, bias),
            "ac lin 901 2.0g 2.9g",
            self.output_let,
            "wrdata ac_out.txt output v(port)",
            f"noise {self.noise_output} vsource lin 1 {CENTRE:.6e} {CENTRE:.6e} 1",
            "setplot noise1",
            "let vn = inoise_spectrum",
            'echo "vn_input = $&vn"',
            "print all > noise_parts.txt",
            f"noise {self.noise_output} vsource lin 31 2.3g 2.6g",
            "setplot previous",
            "wrdata noise_band.txt inoise_spectrum",
        ])
        found = self.simulate(self.header, self.body, control, "ac_noise")
        table = np.loadtxt(self.folder / "ac_out.txt")
        parts = (self.folder / "noise_parts.txt").read_text()
        shares = {name: rf.noise_share(parts, pattern, "noise_parts.txt")
                  for name, pattern in (("rb", self.RB_NOISE), ("m1", m1_noise(self.FILES[-1], self.TOP, self.GATES)))}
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
        probes = " ".join([*(f"v({node})" for node in self.OUTPUTS), "v(port)", "i(vsupply)",
                           *(f"i({name})" for name in self.DRAINS)])
        control = "\n".join([
            code_alters(cap, bias),
            f"save {probes}",
            "tran 5p 600n 500n 25p",
            f"linearize {probes}",
            self.output_let,
            "let drain = " + " + ".join(f"i({name})" for name in self.DRAINS),
            "let phase = 2*pi*2.44e9*time",
            "let out_re = 2*mean(output*cos(phase))",
            "let out_im = 2*mean(output*sin(phase))",
            "let port_re = 2*mean(v(port)*cos(phase))",
            "let port_im = 2*mean(v(port)*sin(phase))",
            "let tran_gain = 10*log10((out_re^2 + out_im^2)/(port_re^2 + port_im^2))",
            "let supply = -mean(i(vsupply))*@vsupply[dc]",
            "let half = floor(length(time)/2)",
            "let early = mean(drain[0,half-1])",
            "let late = mean(drain[half,length(time)-1])",
            "let drift = 100*abs(late - early)/abs(early)",
            'echo "tran_gain_db = $&tran_gain"',
            'echo "supply_w = $&supply"',
            'echo "settle_pct = $&drift"',
        ])
        found = self.simulate(self.header, self.body, control, "tran")
        return found["tran_gain_db"], 1e3 * found["supply_w"], found["settle_pct"]


def m1_noise(top_file="spice/cumin_lna.spice", top="cumin_lna", gates=("gate",)):
    """Noise entries of M1's fingers, found as the nfets whose gate is a gate net, so that an extraction's names work too."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + source(top_file)
    fingers = []
    for gate in gates:
        found = [path for path, model in devices_on(text, top, gate, 1, "xdut") if "nfet" in model]
        if not found:
            raise SimulationError(f"no nfet has its gate on the {gate} net")
        fingers += found
    return r"onoise\.m\.(" + "|".join(re.escape(path) for path in fingers) + r")\.msky130_fd_pr__nfet_01v8"


def complex_columns(table):
    # wrdata writes frequency, real and imaginary parts for each complex vector
    freq = table[:, 0]
    out = table[:, 1] + 1j * table[:, 2]
    port = table[:, 4] + 1j * table[:, 5]
    return freq, out, port


class DiffBench(Bench):
    """The differential macro behind the bench balun, read as out_p less out_n."""

    FILES = ("spice/coil.spice", "benches/diff_fixtures.spice", "benches/balun.spice", "spice/cumin_lna_diff.spice")
    BODY = "benches/diff_bench.spice"
    SP_BODY = "benches/diff_sp_bench.spice"
    TOP = "cumin_lna_diff"
    GATES = ("gate_p", "gate_n")
    RB_NOISE = r"onoise_r\.xdut\.xbias\.xrb_[pn]\.r(body|head)"
    OUTPUTS = ("out_p", "out_n")
    DRAINS = ("vdrain_p", "vdrain_n")

    def sp(self, cap, bias, name):
        """Four-port run at the rfin and out pin pairs, in the order rfin_p, rfin_n, out_p, out_n."""
        path = self.folder / f"sp_{name}.txt"
        control = "\n".join([
            code_alters(cap, bias),
            "sp lin 496 0.1g 10g",
            rf.four_port_control(path.name),
        ])
        self.simulate(self.header, self.sp_body, control, f"sp_{name}")
        return rf.read_four_port(path)
