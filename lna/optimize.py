"""NSGA-II sizing of the core on the product netlists, with ngspice at tt as the evaluator (make optimize)."""

import argparse
import csv
import math
import queue
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from lna import analytic, bench, fingers, nsga2, rf, spice, trim
from lna.fingers import junctions

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
BAND = rf.BAND
CORNER = "tt"
CAP_CODE = 3
BIAS_CODE = 8
LOADED_Q = 3.5
DRAIN_COIL_Q = 10.0

# W1 (um), Ls, Lg, Ld (nH), core current (mA), loaded tank Q
# Rq follows Ld for the loaded Q, which is searched as well. At Ld 2.2 nH the coil, package,
# cascode, bank and mixer alone hold the tank on the product netlists to a Q of about 3.5, so a
# Q fixed at 3.5 would leave a lower current as the only way down to the target gain.
LOWER = np.array([50.0, 0.2, 2.0, 1.0, 2.0, 2.0])
UPPER = np.array([400.0, 2.0, 15.0, 4.0, 6.0, 4.0])

# the DAC gives 100 uA at code 8 and MB, 6 fingers of M1, carries twice that
MIRROR_FINGERS = 6
DIODE_FINGERS = 3

# the bias devices are written finger by finger, each instance one finger of M1
BIAS_FINGERS = {"xmb": MIRROR_FINGERS, "xm2r": 13, "xmc": DIODE_FINGERS}
FINGERS_PER_MA = MIRROR_FINGERS / 0.2

# The gate resistor at rfin holds M1's poly, each finger contacted at one end, beside contacts and wiring.
# Its poly share is typed again for every candidate, because few wide fingers cost NF.
FINGER_RANGE_UM = (1.0, 5.0)
POLY_SHEET = 48.0
GATE_LENGTH_UM = 0.15

# res_high_po at tt, as the kit models it: one head and the body
RQ_WIDTH_UM = 5.73
RQ_LENGTH_RANGE_UM = (0.5, 60.0)
HEAD_SHEET = 345.8312
BODY_SHEET = 325.0

# cap_mim_m3_1 at tt, and the bank's fixed part of four equal squares
MIM_DENSITY = 2e-15
MIM_GROWTH_UM = 0.15
FIXED_UNITS = 4
FIXED_SIDE_RANGE_UM = (2.0, 30.0)

# constraints
INDUCTANCE_LIMIT_NH = 15.0
GAIN_RANGE_DB = (13.0, 22.0)
GAIN_TARGET_DB = 20.0
S11_LIMIT_DB = -10.0
PEAK_TOLERANCE = 15e6
MU_LIMIT = 1.05

# The bank's units are fixed, so Ld sets the width of its steps. The widest step keeps 5 MHz
# for the corners under the 80 MHz limit. The end codes must reach 130 MHz each way, because
# the trim takes code 1 at ss_hot and code 5 at ff_cold, two steps of about 55 MHz, and 20 MHz
# is kept beyond that.
STEP_LIMIT = 75e6
REACH = 130e6

# tuning sweeps, the trial capacitance that gives the peak's slope, and the offset left
# after tuning that calls for one more measuring run
TUNE_SWEEP = (1.6e9, 3.6e9, 201)
TRIAL_CAPACITANCE = 100e-15
SETTLED = 5e6
TANK_LOAD_GUESS = 5.5e-3
TANK_REST_GUESS = (0.55e-12, 0.75e-15)

# The loaded Q is taken from the tank's conductance at 2.44 GHz with everything on the tank in
# place (coil, package, cascode, bank, Cc, Ro and the mixer). Where those alone load it below
# the target, Rq is drawn at its longest.
TUNE_FIXTURE = "iprobe vss tank dc 0 ac 0\nctrial tank vss 1e-18\nrtrial tank vdd 1e12"

SKIPPED = np.array([99.0, 99.0, 99.0])
FAILED_VIOLATION = 10.0

FILES = (
    "spice/lna_core.spice", "spice/lna_bias.spice", "spice/lna_dac.spice", "spice/lna_bank.spice",
    "spice/lna_top.spice", "spice/cumin_lna.spice", "spice/coil.spice",
    "benches/fixtures.spice", "benches/lna_bench.spice", "benches/sp_bench.spice", "benches/drivers.spice",
    "benches/codes.spice",
)
CELLS = ("lna_core", "lna_bias", "lna_dac", "lna_bank", "lna_top")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


# netlist text

def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def spelled(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _instance_line(text, name):
    lines = [index for index, line in enumerate(text.splitlines())
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(lines) != 1:
        raise NetlistError(f"instance {name} is on {len(lines)} lines, not one")
    return lines[0]


def instance_values(text, name):
    line = text.splitlines()[_instance_line(text, name)]
    return {key.lower(): number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def set_instance(text, name, **values):
    """The text with the named instance's parameters set; the instance and each parameter must be there."""
    lines = text.splitlines(keepends=True)
    index = _instance_line(text, name)
    line = lines[index]
    for key, value in values.items():
        line, count = re.subn(rf"(\s{key}=)\S+", lambda match: match.group(1) + spelled(value), line, flags=re.I)
        if count != 1:
            raise NetlistError(f"instance {name} has {count} '{key}=' fields, not one")
    lines[index] = line
    return "".join(lines)


def instance_value(text, name):
    """The value of a two-terminal element, its fourth field."""
    return number(text.splitlines()[_instance_line(text, name)].split()[3])


def set_instance_value(text, name, value):
    lines = text.splitlines(keepends=True)
    index = _instance_line(text, name)
    fields = re.split(r"(\s+)", lines[index])
    fields[6] = spelled(value)
    lines[index] = "".join(fields)
    return "".join(lines)


def parameter_values(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            found.update({key.lower(): number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)})
    return found


def set_parameters(text, **values):
    """The text with .param values set; each must be given exactly once."""
    for key, value in values.items():
        text, count = re.subn(rf"^(\.param\b.*\s{key}=)\S+", lambda match: match.group(1) + value, text,
                              flags=re.M | re.I)
        if count != 1:
            raise NetlistError(f"parameter {key} is set on {count} .param lines, not one")
    return text


# device geometry

def device(finger, count):
    return dict(w=finger * count, nf=count, **junctions(finger, count))


def gate_poly_resistance(finger, count):
    """M1's poly gate resistance, each finger contacted at one end as the core is drawn."""
    return POLY_SHEET * finger / GATE_LENGTH_UM / (3 * count)


def resistor_value(length, width=RQ_WIDTH_UM):
    body_width = width - 0.001
    return HEAD_SHEET / (body_width + 0.1558) + BODY_SHEET * (length + 0.247) / body_width


def resistor_length(ohms, width=RQ_WIDTH_UM):
    body_width = width - 0.001
    return (ohms - HEAD_SHEET / (body_width + 0.1558)) * body_width / BODY_SHEET - 0.247


def mim_capacitance(side):
    return MIM_DENSITY * (side + MIM_GROWTH_UM) ** 2


def mim_side(capacitance):
    return math.sqrt(max(capacitance, 0.0) / MIM_DENSITY) - MIM_GROWTH_UM


@dataclass
class Sizing:
    fingers: int
    finger: float
    ls: float
    lg: float
    ld: float
    loaded_q: float
    rq_length: float
    fixed_side: float

    @property
    def width(self):
        return self.fingers * self.finger

    @property
    def current(self):
        return self.fingers / FINGERS_PER_MA

    @property
    def rq(self):
        return resistor_value(self.rq_length)

    @property
    def fixed(self):
        return FIXED_UNITS * mim_capacitance(self.fixed_side)


def core_fingers(x):
    """M1's finger count from the current and its finger width from W1, rounded to 10 nm."""
    count = max(1, round(FINGERS_PER_MA * x[4]))
    return count, round(x[0] / count, 2)


def geometry_violations(x):
    count, finger = core_fingers(x)
    low, high = FINGER_RANGE_UM
    return [
        max(0.0, (x[1] + x[2] - INDUCTANCE_LIMIT_NH) / INDUCTANCE_LIMIT_NH),
        max(0.0, (low - finger) / low, (finger - high) / high),
    ]


def first_guess(x):
    """Rq and the fixed MIM side for the tuning run, from the coil and a typical load on the tank."""
    count, finger = core_fingers(x)
    ld = x[3] * 1e-9
    need = 1 / analytic.tank_resistance(OMEGA, ld, x[5]) - 1 / (OMEGA * ld * (DRAIN_COIL_Q + 1 / DRAIN_COIL_Q))
    need -= TANK_LOAD_GUESS
    length = resistor_length(1 / need) if need > 0 else RQ_LENGTH_RANGE_UM[1]
    rest = TANK_REST_GUESS[0] + TANK_REST_GUESS[1] * count * finger
    fixed = analytic.tank_capacitance(OMEGA, ld) - rest
    side = float(np.clip(mim_side(fixed / FIXED_UNITS), *FIXED_SIDE_RANGE_UM))
    length = float(np.clip(length, *RQ_LENGTH_RANGE_UM))
    return Sizing(count, finger, x[1], x[2], x[3], x[5], round(length, 2), round(side, 2))


# netlists

def product_files(root=spice.ROOT):
    return {name: (Path(root) / name).read_text() for name in FILES}


def present_point(files, loaded_q=LOADED_Q):
    """W1, Ls, Lg, Ld, current and a loaded Q for the netlists as they stand."""
    count, finger, _ = fingers.read(files["spice/lna_core.spice"], "m1")
    coils = parameter_values(files["benches/fixtures.spice"])
    return np.array([count * finger, coils["ls"] * 1e9, coils["lg"] * 1e9, coils["ld"] * 1e9,
                     count / FINGERS_PER_MA, loaded_q])


def gate_wiring(files):
    """The part of the gate resistor at rfin that is not M1's poly."""
    count, finger, _ = fingers.read(files["spice/lna_core.spice"], "m1")
    return instance_value(files["spice/cumin_lna.spice"], "rgate") - gate_poly_resistance(finger, count)


def type_sizes(files, sizes):
    """Copies of the netlists with a candidate's sizes typed in by instance name."""
    files = dict(files)
    files["spice/cumin_lna.spice"] = set_instance_value(
        files["spice/cumin_lna.spice"], "rgate", gate_wiring(files) + gate_poly_resistance(sizes.finger, sizes.fingers))

    core = files["spice/lna_core.spice"]
    for name in ("m1", "m2"):
        core = fingers.retype(core, name, sizes.fingers, sizes.finger)
    files["spice/lna_core.spice"] = set_instance(core, "xrq", w=RQ_WIDTH_UM, l=sizes.rq_length)

    biasing = files["spice/lna_bias.spice"]
    for prefix, count in BIAS_FINGERS.items():
        for index in range(1, count + 1):
            biasing = set_instance(biasing, f"{prefix}_{index}", **device(sizes.finger, 1))
    files["spice/lna_bias.spice"] = biasing

    bank = files["spice/lna_bank.spice"]
    for unit in range(1, FIXED_UNITS + 1):
        bank = set_instance(bank, f"xfixed{unit}", w=sizes.fixed_side, l=sizes.fixed_side)
    files["spice/lna_bank.spice"] = bank

    files["benches/fixtures.spice"] = set_parameters(
        files["benches/fixtures.spice"], lg=f"{sizes.lg:.4g}n", ls=f"{sizes.ls:.4g}n", ld=f"{sizes.ld:.4g}n")
    return files


def write_tree(files, folder):
    for name, text in files.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def deck(files, body, control, fixture=""):
    """One run of the typed netlists, assembled by the trim bench's own deck."""
    netlist = "\n".join(files[f"spice/{cell}.spice"] for cell in CELLS)
    bench_body = "\n".join([files[f"benches/{body}.spice"] + files["benches/drivers.spice"] + files["benches/codes.spice"],
                            fixture])
    return bench.deck(spice.header(CORNER), bench_body, control, netlist=netlist, read=files.__getitem__)


def sweep(first, last, points):
    return f"ac lin {points} {first:.6e} {last:.6e}"


def read_response(path):
    """Frequency and complex voltages of a wrdata table, one complex vector after another."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] % 3 or not table.size:
        raise rf.RFError(f"{path}: {table.shape[1]} columns, not frequency, real and imaginary parts")
    voltages = [table[:, column + 1] + 1j * table[:, column + 2] for column in range(0, table.shape[1], 3)]
    return table[:, 0], voltages


def read_peak(path):
    frequency, (out,) = read_response(path)
    return rf.peak_frequency(frequency, np.abs(out))


# evaluation

def deq_conductance(guess, tank_g):
    """Rq's conductance for the loaded Q, from the tank's conductance with the guessed Rq in place."""
    target = 1 / (guess.loaded_q * OMEGA * guess.ld * 1e-9)
    low, high = (1 / resistor_value(length) for length in reversed(RQ_LENGTH_RANGE_UM))
    return float(np.clip(target - (tank_g - 1 / guess.rq), low, high))


def probe_control():
    return "\n".join([
        bench.code_alters(CAP_CODE, BIAS_CODE),
        "alter vsource acmag = 0",
        "alter iprobe acmag = 1",
        f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
        "let tank_g = real(1/v(tank, vss))",
        'echo "tank_g = $&tank_g"',
    ])


def loaded_q(files, folder):
    """The tank's loaded Q at 2.44 GHz, from its conductance with everything in place."""
    found = spice.run(deck(files, "lna_bench", probe_control(), "iprobe vss tank dc 0 ac 0"), folder, "probe")
    ld = parameter_values(files["benches/fixtures.spice"])["ld"]
    return 1 / (found["tank_g"] * OMEGA * ld)


def tune_control(guess):
    """Tank conductance at 2.44 GHz, then the code-3 response with Rq's change in place and with a trial capacitance.

    rtrial stands for the change from the guessed Rq to the one that the loaded Q asks for, and may be negative.
    """
    low, high = (1 / resistor_value(length) for length in reversed(RQ_LENGTH_RANGE_UM))
    target = 1 / (guess.loaded_q * OMEGA * guess.ld * 1e-9)
    return "\n".join([
        probe_control(),
        f"let need_g = {target:.6e} - tank_g + {1 / guess.rq:.6e}",
        f"let keep_g = need_g*(need_g gt {low:.6e}) + {low:.6e}*(need_g le {low:.6e})",
        f"let keep_g = keep_g*(keep_g lt {high:.6e}) + {high:.6e}*(keep_g ge {high:.6e})",
        f"let step_g = keep_g - {1 / guess.rq:.6e}",
        "let trial_r = 1/(step_g + 1e-15*(step_g eq 0))",
        "alter rtrial = $&trial_r",
        "alter iprobe acmag = 0",
        "alter vsource acmag = 2",
        sweep(*TUNE_SWEEP),
        "wrdata tune_base.txt v(out)",
        f"alter ctrial = {TRIAL_CAPACITANCE:.6e}",
        sweep(*TUNE_SWEEP),
        "wrdata tune_trial.txt v(out)",
    ])


def peak_slope(base_peak, trial_peak):
    """d(1/f^2)/dC of the code-3 peak, which is taken as linear in the tank capacitance."""
    slope = (trial_peak ** -2 - base_peak ** -2) / TRIAL_CAPACITANCE
    if not slope > 0:
        raise rf.RFError(f"peak does not fall with added capacitance ({base_peak:g} Hz, then {trial_peak:g} Hz)")
    return slope


def refit(sizes, peak, slope):
    """Sizes with the fixed MIM side that moves the code-3 peak to 2.44 GHz, and its shortfall.

    The shortfall is the capacitance that the fixed part's side range cannot reach, as a share of the tank.
    """
    fixed = sizes.fixed + (FREQUENCY ** -2 - peak ** -2) / slope
    low, high = (FIXED_UNITS * mim_capacitance(side) for side in FIXED_SIDE_RANGE_UM)
    shortfall = max(0.0, low - fixed, fixed - high) * slope * FREQUENCY ** 2
    side = float(np.clip(mim_side(fixed / FIXED_UNITS), *FIXED_SIDE_RANGE_UM))
    return replace(sizes, fixed_side=round(side, 2)), shortfall


def measure_control(cap=CAP_CODE, bias=BIAS_CODE, bank_codes=(0, 1, 7)):
    lines = [
        bench.code_alters(cap, bias),
        "op",
        "let supply = -i(vsupply)*@vsupply[dc]",
        "let drain = i(vdrain)",
        'echo "supply_w = $&supply"',
        'echo "id1_a = $&drain"',
        "ac lin 901 2.0g 2.9g",
        "wrdata measure_ac.txt v(out) v(port)",
        f"noise v(out) vsource lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
        "let vn = inoise_spectrum",
        'echo "vn_input = $&vn"',
    ]
    for code in bank_codes:
        lines += [bench.code_alters(code, bias), sweep(*TUNE_SWEEP), f"wrdata measure_cap{code}.txt v(out)"]
    return "\n".join(lines)


def measure(files, folder, cap=CAP_CODE, bias=BIAS_CODE, bank_codes=(0, 1, 7)):
    """Gain, NF, S11 and peak at one pair of codes, power, and the bank's reach, from the clean netlists."""
    found = spice.run(deck(files, "lna_bench", measure_control(cap, bias, bank_codes)), folder, "measure")
    frequency, (out, port) = read_response(Path(folder) / "measure_ac.txt")
    centre = int(np.argmin(np.abs(frequency - FREQUENCY)))
    figures = dict(
        gain=20 * math.log10(abs(out[centre] / port[centre])),
        nf=rf.noise_figure_db(found["vn_input"] ** 2),
        s11=rf.worst_port_s11(frequency, port, 2.0, BAND).value,
        peak=rf.peak_frequency(frequency, np.abs(out)),
        power=1e3 * found["supply_w"],
        id1=1e3 * found["id1_a"],
    )
    for code in bank_codes:
        figures[f"peak{code}"] = read_peak(Path(folder) / f"measure_cap{code}.txt")
    return figures


def stability(files, folder, cap=CAP_CODE, bias=BIAS_CODE):
    control = "\n".join([bench.code_alters(cap, bias), "sp lin 496 0.1g 10g", "wrs2p stability.s2p"])
    spice.run(deck(files, "sp_bench", control), folder, "stability")
    network = rf.read_touchstone(Path(folder) / "stability.s2p")
    return rf.least_mu(network, "load").value, rf.least_mu(network, "source").value


def figure_violations(figures):
    reach_up = figures["peak0"] - FREQUENCY
    reach_down = FREQUENCY - figures["peak7"]
    return [
        max(0.0, (figures["s11"] - S11_LIMIT_DB) / 10.0),
        max(0.0, (GAIN_RANGE_DB[0] - figures["gain"]) / 10.0),
        max(0.0, (figures["gain"] - GAIN_RANGE_DB[1]) / 10.0),
        max(0.0, (abs(figures["peak"] - FREQUENCY) - PEAK_TOLERANCE) / 100e6),
        max(0.0, (figures["peak0"] - figures["peak1"] - STEP_LIMIT) / STEP_LIMIT),
        max(0.0, (REACH - reach_up) / REACH),
        max(0.0, (REACH - reach_down) / REACH),
    ]


def objectives(figures):
    return np.array([figures["nf"], figures["power"], -figures["gain"]])


@dataclass
class Record:
    x: np.ndarray
    sizes: Sizing = None
    figures: dict = None
    objectives: np.ndarray = field(default_factory=lambda: SKIPPED.copy())
    violation: float = FAILED_VIOLATION
    error: str = ""


def evaluate(x, folder, files):
    """Tuning run, then measuring runs on netlists that hold the tuned sizes."""
    record = Record(np.array(x, dtype=float))
    geometry = sum(geometry_violations(x))
    if geometry > 0:
        record.violation = 1.0 + geometry
        return record
    try:
        guess = first_guess(x)
        found = spice.run(deck(type_sizes(files, guess), "lna_bench", tune_control(guess), TUNE_FIXTURE),
                          folder, "tune")
        slope = peak_slope(read_peak(Path(folder) / "tune_base.txt"), read_peak(Path(folder) / "tune_trial.txt"))
        length = resistor_length(1 / deq_conductance(guess, found["tank_g"]))
        sizes = replace(guess, rq_length=round(float(np.clip(length, *RQ_LENGTH_RANGE_UM)), 2))
        sizes, shortfall = refit(sizes, read_peak(Path(folder) / "tune_base.txt"), slope)
        for _ in range(2):
            record.sizes = sizes
            if shortfall > 0:
                record.violation = 1.0 + shortfall
                return record
            record.figures = measure(type_sizes(files, sizes), folder)
            if abs(record.figures["peak"] - FREQUENCY) <= SETTLED:
                break
            sizes, shortfall = refit(sizes, record.figures["peak"], slope)
    except (spice.SimulationError, rf.RFError, NetlistError, KeyError, OSError, ValueError) as error:
        record.error = str(error)
        return record
    record.objectives = objectives(record.figures)
    record.violation = sum(figure_violations(record.figures))
    return record


class Evaluator:
    """Candidates in parallel, each worker with its own run folder and one ngspice process at a time."""

    def __init__(self, folder, workers, files):
        self.folder = Path(folder)
        self.workers = workers
        self.files = files
        self.records = []
        self.seconds = 0.0
        self.slots = queue.Queue()
        for number in range(workers):
            self.slots.put(self.folder / f"worker{number}")

    @property
    def failed(self):
        return sum(1 for record in self.records if record.error)

    def run(self, job, items):
        def task(item):
            slot = self.slots.get()
            try:
                return job(item, slot)
            finally:
                self.slots.put(slot)

        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(task, items))

    def __call__(self, x):
        start = time.time()
        records = self.run(lambda point, slot: evaluate(point, slot, self.files), list(x))
        for record in records:
            if record.error:
                failures = self.folder / "failed"
                failures.mkdir(parents=True, exist_ok=True)
                (failures / f"{len(self.records):05d}.txt").write_text(
                    f"x = {record.x.tolist()}\n{record.error}\n")
            self.records.append(record)
        self.seconds += time.time() - start
        return (np.array([record.objectives for record in records]),
                np.array([record.violation for record in records]))

    def record_of(self, x):
        return next(record for record in reversed(self.records) if np.array_equal(record.x, x))


def initial_population(rng, count, present, files, spread=0.3):
    """The analytic design, the present design and points spread about the first by a log-normal factor.

    Ld resonates the tank that gives the bank's unit the trim's nominal step.
    """
    start = analytic.design(frequency=FREQUENCY, current=5e-3, loaded_q=LOADED_Q, coil_q=DRAIN_COIL_Q,
                            dc_block=10e-12)
    unit = mim_capacitance(instance_values(files["spice/lna_bank.spice"], "xcap0_1")["w"])
    start.ld = analytic.drain_inductance(OMEGA, FREQUENCY * unit / (2 * trim.CAP_STEP))
    centre = np.array([start.w1 * 1e6, start.ls * 1e9, start.lg * 1e9, start.ld * 1e9, start.current * 1e3,
                       LOADED_Q])
    centre = np.clip(centre, LOWER, UPPER)
    population = centre * np.exp(spread * rng.standard_normal((count, centre.size)))
    population[0] = centre
    population[1] = present
    return np.clip(population, LOWER, UPPER), start


# front

def row_of(record):
    sizes, figures = record.sizes, record.figures
    return {
        "w1_um": sizes.width, "fingers": sizes.fingers, "finger_um": sizes.finger, "ls_nh": sizes.ls,
        "lg_nh": sizes.lg, "ld_nh": sizes.ld, "current_ma": sizes.current, "loaded_q": sizes.loaded_q,
        "rq_ohm": sizes.rq,
        "rq_length_um": sizes.rq_length, "fixed_side_um": sizes.fixed_side, "fixed_pf": sizes.fixed * 1e12,
        "id1_ma": figures["id1"], "nf_db": figures["nf"], "gain_db": figures["gain"],
        "power_mw": figures["power"], "s11_db": figures["s11"], "peak_ghz": figures["peak"] / 1e9,
        "step_mhz": (figures["peak0"] - figures["peak1"]) / 1e6,
        "peak0_ghz": figures["peak0"] / 1e9, "peak7_ghz": figures["peak7"] / 1e9,
    }


def front_rows(result, evaluator):
    """Feasible first-front points of the last population, by gain, with duplicates dropped."""
    rows = []
    seen = set()
    for k in result.front():
        record = evaluator.record_of(result.x[k])
        key = (record.sizes.fingers, record.sizes.finger, record.sizes.ls, record.sizes.lg, record.sizes.ld,
               record.sizes.rq_length)
        if key in seen:
            continue
        seen.add(key)
        rows.append({**row_of(record), "sizes": record.sizes})
    rows.sort(key=lambda row: row["gain_db"])
    for index, row in enumerate(rows):
        row["index"] = index
    return rows


def choose(rows):
    """Row index: among stable rows, the least NF within 1 dB of the target gain, else the nearest gain."""
    stable = [row for row in rows if min(row.get("mu_load", math.inf), row.get("mu_source", math.inf)) >= MU_LIMIT]
    if not stable:
        return None
    gains = np.array([row["gain_db"] for row in stable])
    nfs = np.array([row["nf_db"] for row in stable])
    near = np.flatnonzero(np.abs(gains - GAIN_TARGET_DB) <= 1.0)
    pick = near[np.argmin(nfs[near])] if near.size else np.argmin(np.abs(gains - GAIN_TARGET_DB))
    return stable[int(pick)]["index"]


def standing(point, rows):
    """Front rows that dominate a point's objectives, and the front's least NF within 0.5 dB of its gain."""
    mine = np.array([point["nf_db"], point["power_mw"], -point["gain_db"]])
    better = [row["index"] for row in rows
              if nsga2.dominates(np.array([row["nf_db"], row["power_mw"], -row["gain_db"]]), mine)]
    near = [row for row in rows if abs(row["gain_db"] - point["gain_db"]) <= 0.5]
    least = min(near, key=lambda row: row["nf_db"]) if near else None
    return better, least


COLUMNS = ["index", "w1_um", "fingers", "finger_um", "ls_nh", "lg_nh", "ld_nh", "current_ma", "loaded_q", "rq_ohm",
           "rq_length_um", "fixed_side_um", "fixed_pf", "id1_ma", "nf_db", "gain_db", "power_mw", "s11_db",
           "peak_ghz", "step_mhz", "peak0_ghz", "peak7_ghz", "mu_load", "mu_source", "chosen"]


def write_front(rows, chosen, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            values = {**row, "chosen": int(row["index"] == chosen)}
            writer.writerow([values[name] if isinstance(values[name], int) else f"{values[name]:.4g}"
                             for name in COLUMNS])


def plot_front(rows, chosen, present, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    gains = [row["gain_db"] for row in rows]
    nfs = [row["nf_db"] for row in rows]
    powers = [row["power_mw"] for row in rows] + [present["power_mw"]]
    scatter = axes.scatter(gains, nfs, c=powers[:-1], cmap="viridis", s=28, vmin=min(powers), vmax=max(powers))
    axes.scatter([present["gain_db"]], [present["nf_db"]], c=[present["power_mw"]], cmap="viridis", marker="*",
                 s=160, edgecolors="black", vmin=min(powers), vmax=max(powers), label="present design")
    if chosen is not None:
        axes.scatter([gains[chosen]], [nfs[chosen]], s=120, facecolors="none", edgecolors="red",
                     label=f"chosen, row {chosen}")
    figure.colorbar(scatter, ax=axes, label="supply power (mW)")
    axes.set_xlabel("gain v(out)/v(port) at 2.44 GHz (dB)")
    axes.set_ylabel("NF at 2.44 GHz (dB)")
    axes.set_title("NSGA-II front at tt, cap 3, bias 8, product netlists")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def describe(figures):
    return (f"gain {figures['gain']:.3f} dB, NF {figures['nf']:.3f} dB, power {figures['power']:.3f} mW, "
            f"S11 {figures['s11']:.2f} dB, peak {figures['peak'] / 1e9:.4f} GHz, M1 {figures['id1']:.3f} mA")


def check(root, folder, cap, bias):
    """The netlists under root as they stand, at the given codes."""
    files = product_files(root)
    figures = measure(files, folder, cap, bias, bank_codes=())
    least_load, least_source = stability(files, folder, cap, bias)
    print(f"{root} at cap {cap}, bias {bias}: {describe(figures)}, "
          f"mu_load {least_load:.4f}, mu_source {least_source:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--population", type=int, default=48)
    parser.add_argument("--generations", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "optimize")
    parser.add_argument("--output", type=Path, default=spice.ROOT / "runs")
    parser.add_argument("--check", type=Path, metavar="ROOT",
                        help="only measure the netlists under ROOT at --codes and exit")
    parser.add_argument("--codes", type=int, nargs=2, default=(CAP_CODE, BIAS_CODE), metavar=("CAP", "BIAS"))
    args = parser.parse_args(argv)
    args.folder = args.folder.resolve()

    if args.check:
        return check(args.check, args.folder / "check", *args.codes)

    # present design as it stands
    files = product_files()
    present_x = present_point(files, loaded_q(files, args.folder / "present"))
    present = measure(files, args.folder / "present")
    present_row = {"nf_db": present["nf"], "power_mw": present["power"], "gain_db": present["gain"]}
    print(f"present design as it stands (W1 {present_x[0]:g} um, Ls {present_x[1]:g} nH, Lg {present_x[2]:g} nH, "
          f"Ld {present_x[3]:g} nH, {present_x[4]:.2f} mA, loaded Q {present_x[5]:.2f}): {describe(present)}, "
          f"violation {sum(figure_violations(present)):.3f}", flush=True)

    rng = np.random.default_rng(args.seed)
    initial, start_design = initial_population(rng, args.population, present_x, files)
    print("analytic start: W1 {:.0f} um, Ls {:.2f} nH, Lg {:.2f} nH, Ld {:.2f} nH, {:.1f} mA, fT {:.1f} GHz".format(
        start_design.w1 * 1e6, start_design.ls * 1e9, start_design.lg * 1e9, start_design.ld * 1e9,
        start_design.current * 1e3, start_design.omega_t / 2 / math.pi / 1e9))

    evaluator = Evaluator(args.folder, args.workers, files)

    def report(generation, result):
        feasible = result.violations <= 0
        front = result.front()
        best = result.objectives[front][:, 0].min() if front.size else float("nan")
        print(f"generation {generation}: {feasible.sum()} feasible, front {front.size}, least NF {best:.3f} dB, "
              f"{evaluator.failed} failed, {evaluator.seconds:.0f} s", flush=True)

    result = nsga2.optimise(evaluator, LOWER, UPPER, population=args.population, generations=args.generations,
                            seed=args.seed, initial=initial, report=report)
    typed_present = evaluator.records[1]
    if typed_present.figures:
        print(f"present design with the sizing's Rq and fixed MIM (Rq {typed_present.sizes.rq:.1f} ohm, "
              f"fixed {typed_present.sizes.fixed * 1e12:.3f} pF): {describe(typed_present.figures)}, "
              f"violation {typed_present.violation:.3f}")

    rows = front_rows(result, evaluator)
    if not rows:
        print("no feasible point on the front", file=sys.stderr)
        return 1

    # stability of the front
    def stable(row, slot):
        return stability(type_sizes(files, row["sizes"]), slot)

    for row, (least_load, least_source) in zip(rows, evaluator.run(stable, rows)):
        row["mu_load"], row["mu_source"] = least_load, least_source
    chosen = choose(rows)

    args.output.mkdir(parents=True, exist_ok=True)
    points = len(evaluator.records)
    command = (f"python3 -m lna.optimize --workers {args.workers} --population {args.population} "
               f"--generations {args.generations} --seed {args.seed}, {CORNER}, cap {CAP_CODE}, bias {BIAS_CODE}, "
               f"{evaluator.seconds / 60:.1f} min, {points} points, {evaluator.failed} failed, "
               f"chosen row {chosen}")
    write_front(rows, chosen, args.output / "front.csv", command)
    plot_front(rows, chosen, present_row, args.output / "front.png")
    print(f"{points} points in {evaluator.seconds:.0f} s with {args.workers} workers, front of {len(rows)}")

    better, least = standing(present_row, rows)
    print(f"present design: dominated by front rows {better or 'none'}; " + (
        f"least NF on the front within 0.5 dB of its gain is row {least['index']} at {least['nf_db']:.3f} dB"
        if least else "no front row within 0.5 dB of its gain"))
    if chosen is None:
        print(f"no front row has mu_load and mu_source of {MU_LIMIT} or more", file=sys.stderr)
        return 1
    row = rows[chosen]
    print(f"chosen row {chosen}: " + ", ".join(f"{key} {value:.4g}" for key, value in row.items()
                                                if key not in ("sizes", "index")))
    write_tree(type_sizes(files, row["sizes"]), args.folder / "chosen")
    print(f"chosen netlists in {args.folder / 'chosen'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
