import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

SOURCE_OHMS = 50.0


class ExtractionError(RuntimeError):
    pass


def _arrays(**named):
    found = {}
    length = None
    for name, value in named.items():
        array = np.atleast_1d(np.asarray(value, dtype=complex))
        if array.ndim != 1 or array.size == 0:
            raise ExtractionError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise ExtractionError(f"{name}: not finite")
        if length is not None and array.size != length:
            raise ExtractionError(f"{name}: {array.size} points against {length}")
        length = array.size
        found[name] = array
    return found


def real_fit(columns, target, relative=False):
    """Real unknowns x of sum(x_k columns_k) = target, over the real and imaginary parts.

    relative weighs each point by its own target, so that runs of unlike scale count alike.
    """
    matrix = np.column_stack(columns)
    if relative:
        weight = np.abs(target)
        if not np.all(weight > 0):
            raise ExtractionError("fit: a target is zero")
        matrix = matrix / weight[:, None]
        target = target / weight
    matrix = np.vstack([matrix.real, matrix.imag])
    vector = np.concatenate([target.real, target.imag])

    # columns differ by twenty decades (1/jw against jw), so each is scaled to unit norm
    scale = np.linalg.norm(matrix, axis=0)
    if not np.all(scale > 0):
        raise ExtractionError("fit: a column is all zero")
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    solution = solution / scale
    misfit = np.linalg.norm(matrix @ solution - vector) / np.linalg.norm(vector)
    return solution, misfit


# input network

@dataclass
class Input:
    rg: float
    cin: float
    cdc: float
    gb: float
    cpg: float
    cgs: float
    g1: float
    cm: float
    gsb: float
    csb: float
    misfit: float

    @property
    def ft_hz(self):
        return self.g1 / (2 * math.pi * self.cgs)

    def channel(self, freq, v_gate, v_source):
        """m1's small-signal channel current, drain to source."""
        jw = 2j * math.pi * np.asarray(freq, dtype=float)
        vgs = v_gate - v_source
        return (self.g1 + jw * self.cm) * vgs - self.gsb * v_source


def input_network(freq, v_rfin, v_gate_in, v_gate, v_source, i_in, i_device):
    """Input network and m1's small-signal terms, over frequencies and excitations.

    Voltages are taken against the macro's own vss; i_in flows into rfin and i_device leaves the
    source pin, less any test current driven into it.
    """
    data = _arrays(freq=freq, v_rfin=v_rfin, v_gate_in=v_gate_in, v_gate=v_gate, v_source=v_source,
                   i_in=i_in, i_device=i_device)
    jw = 2j * math.pi * data["freq"].real
    v_gi, v_g, v_s = data["v_gate_in"], data["v_gate"], data["v_source"]
    vgs = v_g - v_s

    rg = float(np.mean(((data["v_rfin"] - v_gi) / data["i_in"]).real))

    # rfin side of the dc block
    (cin, cdc), misfit_block = real_fit([jw * v_gi, jw * (v_gi - v_g)], data["i_in"], relative=True)

    # gate node
    i_gate = jw * cdc * (v_gi - v_g)
    (gb, cpg, cgs), misfit_gate = real_fit([v_g, jw * v_g, jw * vgs], i_gate, relative=True)

    # source node: the gate current and the channel current leave by the pin and csb
    # cm is the channel's own lag, g1 delayed by -cm/g1, and gsb its body and output conductance
    residue = data["i_device"] - jw * cgs * vgs
    (g1, cm, gsb, csb), misfit_source = real_fit([vgs, jw * vgs, -v_s, -jw * v_s], residue, relative=True)

    found = Input(rg, cin, cdc, gb, cpg, cgs, g1, cm, gsb, csb,
                  max(misfit_block, misfit_gate, misfit_source))
    for name in ("cdc", "cgs", "g1"):
        if not getattr(found, name) > 0:
            raise ExtractionError(f"input network: {name} = {getattr(found, name):.4g}, not positive")
    return found


# admittances

@dataclass
class Admittance:
    g: float
    c: float
    inverse_l: float
    misfit: float

    @property
    def resonance_hz(self):
        if not (self.c > 0 and self.inverse_l > 0):
            return math.nan
        return math.sqrt(self.inverse_l / self.c) / (2 * math.pi)

    @property
    def q(self):
        return 2 * math.pi * self.resonance_hz * self.c / self.g


def fit_admittance(freq, admittance, inductive=False):
    """y = g + jwc (+ 1/(jwl)), least squares over the points."""
    data = _arrays(freq=freq, admittance=admittance)
    omega = 2 * math.pi * data["freq"].real
    columns = [np.ones_like(omega, dtype=complex), 1j * omega]
    if inductive:
        columns.append(1 / (1j * omega))
    solution, misfit = real_fit(columns, data["admittance"])
    return Admittance(solution[0], solution[1], solution[2] if inductive else 0.0, misfit)


def parallel_tank(freq, impedance):
    """Resonance and q of a parallel rlc from its impedance."""
    data = _arrays(freq=freq, impedance=impedance)
    found = fit_admittance(data["freq"].real, 1 / data["impedance"], inductive=True)
    if not (found.g > 0 and found.c > 0 and found.inverse_l > 0):
        raise ExtractionError(f"tank: no parallel rlc fits (g {found.g:.3g}, c {found.c:.3g}, 1/l {found.inverse_l:.3g})")
    return found


@dataclass
class Code:
    start: float
    step: float
    worst: float


def linear_in_code(codes, values):
    """value = start + code step, with the worst departure from the line."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.size != values.size or not np.all(np.isfinite(values)):
        raise ExtractionError("code fit: needs two or more finite values, one for each code")
    step, start = np.polyfit(codes, values, 1)
    return Code(start, step, float(np.max(np.abs(values - (start + step * codes)))))


# output network

@dataclass
class Output:
    ro: float
    cc: float
    rout: float
    cout: float
    misfit: float

    def admittance(self, freq, y_mixer=0):
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        series = 1 / (self.ro + 1 / (1j * omega * self.cc))
        return series + 1 / self.rout + 1j * omega * self.cout + y_mixer

    def seen_from_tank(self, freq, y_mixer):
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        shunt = 1 / self.rout + 1j * omega * self.cout + y_mixer
        return 1 / (1 / (1j * omega * self.cc) + self.ro + 1 / shunt)


def output_network(freq, admittance, y_mixer, guess=(30.0, 1.5e-12, 1e3, 50e-15)):
    """Cc and ro in series to the tank's ac ground, rout and cout across out, from the admittance at out."""
    data = _arrays(freq=freq, admittance=admittance, y_mixer=y_mixer)
    target = data["admittance"] - data["y_mixer"]
    scale = np.abs(target)

    def misfit(logs):
        trial = Output(*np.exp(logs), 0.0)
        error = (trial.admittance(data["freq"].real) - target) / scale
        return np.concatenate([error.real, error.imag])

    solved = least_squares(misfit, np.log(guess), method="lm", xtol=1e-12, ftol=1e-12)
    if not solved.success:
        raise ExtractionError(f"output network: fit failed ({solved.message})")
    values = np.exp(solved.x)
    return Output(*values, float(np.sqrt(np.mean(solved.fun ** 2))))


# cascode

def node_split(v_node, channel, current):
    """Per frequency, y and a of current = y v_node + a channel, over the excitations (rows).

    At the tank, y is its own admittance and a the share of m1's channel current that reaches it.
    """
    v_node = np.atleast_2d(np.asarray(v_node, dtype=complex))
    channel = np.atleast_2d(np.asarray(channel, dtype=complex))
    current = np.atleast_2d(np.asarray(current, dtype=complex))
    if not (v_node.shape == channel.shape == current.shape) or v_node.shape[0] < 2 or v_node.shape[1] == 0:
        raise ExtractionError("node split: needs two or more excitations of equal length")
    if not (np.all(np.isfinite(v_node)) and np.all(np.isfinite(channel)) and np.all(np.isfinite(current))):
        raise ExtractionError("node split: not finite")
    own = np.empty(v_node.shape[1], dtype=complex)
    share = np.empty(v_node.shape[1], dtype=complex)
    for index in range(v_node.shape[1]):
        matrix = np.column_stack([v_node[:, index], channel[:, index]])
        if np.linalg.matrix_rank(matrix) < 2:
            raise ExtractionError("node split: the excitations are not independent")
        (own[index], share[index]), *_ = np.linalg.lstsq(matrix, current[:, index], rcond=None)
    return own, share


@dataclass
class Cascode:
    gain: float
    tau: float
    misfit: float


def cascode(freq, transfer):
    """transfer = gain/(1 + jw tau), from the tank's norton current over m1's channel current."""
    data = _arrays(freq=freq, transfer=transfer)
    omega = 2 * math.pi * data["freq"].real
    (inverse, lag), misfit = real_fit([np.ones_like(omega, dtype=complex), 1j * omega], 1 / data["transfer"])
    if not inverse > 0:
        raise ExtractionError(f"cascode: current gain 1/{inverse:.3g}, not positive")
    if lag < 0:
        raise ExtractionError(f"cascode: the tank current leads m1's channel by {-lag / inverse * 1e12:.3g} ps")
    return Cascode(1 / inverse, lag / inverse, misfit)


# tones

def available_amplitude(dbm, ohms=SOURCE_OHMS):
    """Open-circuit peak voltage of a source of this resistance that has dbm available."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude, ohms=SOURCE_OHMS):
    return 10 * math.log10(amplitude ** 2 / (8 * ohms) / 1e-3)


def tone(time, signal, freq, tolerance=1e-3):
    """Complex amplitude of one tone over a uniform window that holds whole periods of it.

    The window is the samples less the last, which repeats the first period's start. Steps may differ
    by the rounding of a written table.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 16 or time.size != signal.size:
        raise ExtractionError("tone: time and signal must be one-dimensional, equal and 16 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ExtractionError("tone: samples not finite")
    steps = np.diff(time)
    if np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise ExtractionError("tone: samples not uniform")
    span = time[-1] - time[0]
    periods = span * freq
    if abs(periods - round(periods)) > tolerance or round(periods) < 1:
        raise ExtractionError(f"tone: window holds {periods:.4f} periods of {freq / 1e9:.4f} GHz")
    phase = 2 * math.pi * freq * (time[:-1] - time[0])
    return 2 * np.mean(signal[:-1] * np.exp(-1j * phase))


@dataclass
class ThirdOrder:
    ratio: float
    amplitudes: np.ndarray
    compression: np.ndarray

    @property
    def iip3_amplitude(self):
        return math.sqrt(4 / (3 * abs(self.ratio))) if self.ratio else math.inf


def third_order(amplitude, gain, reference_gain):
    """g3/g1 of y = g1 x + g3 x^3 from the fundamental gain at input amplitudes x.

    gain / reference_gain - 1 = 3/4 (g3/g1) x^2, fitted through the origin.
    """
    data = _arrays(amplitude=amplitude, gain=gain)
    if not (math.isfinite(reference_gain) and reference_gain != 0):
        raise ExtractionError("third order: no small-signal gain")
    x2 = np.abs(data["amplitude"]) ** 2
    compression = np.abs(data["gain"]) / abs(reference_gain) - 1
    ratio = (4 / 3) * float(np.sum(x2 * compression) / np.sum(x2 * x2))
    return ThirdOrder(ratio, np.abs(data["amplitude"]), compression)


@dataclass
class Intercept:
    dbm: float
    fundamental: float
    im3: float
    im3_dbv: float


def two_tone_iip3(time, signal, low, high, input_dbm):
    """Input intercept from the worse third-order product, in the input's own units (available dBm per tone)."""
    fundamental = min(abs(tone(time, signal, low)), abs(tone(time, signal, high)))
    im3 = max(abs(tone(time, signal, 2 * low - high)), abs(tone(time, signal, 2 * high - low)))
    if not im3 > 0:
        raise ExtractionError("two tone: no third-order product")
    return Intercept(input_dbm + 10 * math.log10(fundamental / im3), fundamental, im3, 20 * math.log10(im3))


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input level where the gain has moved drop_db from its value at the lowest level, interpolated."""
    levels = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if levels.size < 2 or levels.size != gain.size or not np.all(np.isfinite(gain)):
        raise ExtractionError("compression: needs two or more finite gains, one for each level")
    if np.any(np.diff(levels) <= 0):
        raise ExtractionError("compression: levels must rise")
    moved = np.abs(gain - gain[0])
    beyond = np.nonzero(moved >= drop_db)[0]
    if beyond.size == 0:
        raise ExtractionError(f"compression: gain moves {moved.max():.2f} dB at most, under {drop_db} dB")
    index = beyond[0]
    share = (drop_db - moved[index - 1]) / (moved[index] - moved[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


# wrdata tables

def read_table(path, count, width):
    """Rows of an ngspice wrdata table of count vectors, each written as width columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"{path}: {error}") from None
    if table.shape[1] != width * count or table.shape[0] == 0:
        raise ExtractionError(f"{path}: {table.shape[1]} columns where {width * count} were written")
    return table


def read_complex(path, count):
    """Frequency and count complex vectors, each written as scale, real and imaginary columns."""
    table = read_table(path, count, 3)
    return table[:, 0], [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def read_real(path, count):
    """Time and count real vectors, each written as scale and value columns."""
    table = read_table(path, count, 2)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]
