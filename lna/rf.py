import math
import re
import warnings
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (2.40e9, 2.48e9)
STABILITY_SPAN = (0.1e9, 10e9)
MU_FREQUENCIES = (0.1e9, 1e9, 10e9)
CENTRE = 2.44e9
FOUR_PORT_VECTORS = tuple(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


class RFError(ValueError):
    pass


class TouchstoneError(RFError):
    def __init__(self, path, cause):
        super().__init__(f"{path}: {cause}")
        self.path = path
        self.cause = cause


class PrintoutError(RFError):
    pass


class Pick(NamedTuple):
    value: float
    frequency: float


class MixedMode(NamedTuple):
    differential: skrf.Network
    common: skrf.Network
    network: skrf.Network


class Conversion(NamedTuple):
    sdd21_db: float
    sdc21_db: float
    scd21_db: float
    sdc21_below_sdd21_db: float
    scd21_below_sdd21_db: float


# touchstone input

def _check_touchstone(path, text):
    options = []
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            options.append(body[1:].split())
            continue
        fields = body.split()
        if len(fields) != 9:
            raise TouchstoneError(path, f"line {number} has {len(fields)} fields, a two-port row needs 9")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TouchstoneError(path, f"line {number} holds a field that is not a number") from None
    if len(options) != 1:
        raise TouchstoneError(path, f"expected one option line, found {len(options)}")
    option = [word.lower() for word in options[0]]
    try:
        reference = float(option[option.index("r") + 1])
    except (ValueError, IndexError):
        reference = None
    if "s" not in option or reference != 50:
        raise TouchstoneError(path, f"option line '# {' '.join(options[0])}' is not S-parameters in 50 ohm")
    if not rows:
        raise TouchstoneError(path, "no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TouchstoneError(path, "data holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TouchstoneError(path, "frequencies do not rise strictly")
    return len(rows)


def read_touchstone(path):
    """Two-port S-parameters as written by ngspice's wrs2p."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(path, "no such file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(path, "a two-port file must end in .s2p")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(path, f"unreadable ({error})") from None
    count = _check_touchstone(path, text)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(path, f"scikit-rf refused it ({error})") from None
    if network.s.shape != (count, 2, 2):
        raise TouchstoneError(path, f"read as shape {network.s.shape}, expected ({count}, 2, 2)")
    return network


# four-port input

def four_port_control(name):
    """Control lines that write the S-parameters of a four-port sp run to name for read_four_port."""
    # wr_vecnames is unset again because other wrdata readers expect no header line
    return "\n".join([
        "set wr_vecnames",
        f"wrdata {name} {' '.join(FOUR_PORT_VECTORS)}",
        "unset wr_vecnames",
    ])


def read_four_port(path):
    """Four-port S-parameters in 50 ohm from a wrdata table with its vector names, as four_port_control writes it."""
    path = Path(path)
    if not path.is_file():
        raise RFError(f"{path}: no such file")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RFError(f"{path}: unreadable ({error})") from None
    if not lines:
        raise RFError(f"{path}: empty")

    # wrdata header, frequency and the vector's name twice for each vector
    header = lines[0]
    width = 3 * len(FOUR_PORT_VECTORS)
    if len(header) != width:
        raise RFError(f"{path}: header has {len(header)} names, a four-port table needs {width}")
    columns = {}
    for start in range(0, width, 3):
        scale, real, imaginary = header[start:start + 3]
        if scale.lower() != "frequency" or real != imaginary or real not in FOUR_PORT_VECTORS or real in columns:
            raise RFError(f"{path}: header columns {start + 1} to {start + 3} read "
                          f"'{scale} {real} {imaginary}', not frequency and one new S_i_j over two columns")
        columns[real] = start

    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != width:
            raise RFError(f"{path}: line {number} has {len(fields)} fields, not {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RFError(f"{path}: line {number} holds a field that is not a number") from None
    if not rows:
        raise RFError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RFError(f"{path}: data holds nan or inf")
    frequency = table[:, 0]
    if np.any(table[:, 0::3] != frequency[:, None]):
        raise RFError(f"{path}: the vectors' frequency columns differ")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RFError(f"{path}: frequencies are not positive and strictly rising")

    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for name, start in columns.items():
        _, row, column = name.split("_")
        s[:, int(row) - 1, int(column) - 1] = table[:, start + 1] + 1j * table[:, start + 2]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def _network(source):
    return source if isinstance(source, skrf.Network) else read_touchstone(source)


def _span(frequency, low, high, what):
    if low > high:
        raise RFError(f"{what}: span {low:g} to {high:g} Hz is reversed")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise RFError(f"{what}: data covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                      f"not all of {low:g} to {high:g} Hz")


def _pick(frequency, values, low, high, largest, what):
    """Worst value over a span, at the data points inside it and at both ends."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    _span(frequency, low, high, what)
    inside = (frequency >= low) & (frequency <= high)
    candidates = np.concatenate([[low], frequency[inside], [high]])
    samples = np.interp(candidates, frequency, values)
    index = int(np.argmax(samples) if largest else np.argmin(samples))
    return Pick(float(samples[index]), float(candidates[index]))


# reflection and gain

def s11_db(source):
    network = _network(source)
    return 20 * np.log10(np.abs(network.s[:, 0, 0]))


def worst_s11(source, band=BAND):
    network = _network(source)
    return _pick(network.f, s11_db(network), band[0], band[1], True, "worst S11")


def port_reflection(v_port, v_open):
    """Reflection at a port fed through its reference resistance by a source of open-circuit voltage v_open."""
    v_port = np.asarray(v_port, dtype=complex)
    if not np.all(np.isfinite(v_port)) or not np.isfinite(v_open) or v_open == 0:
        raise RFError("port reflection: port or source voltage missing, zero or not finite")
    return 2 * v_port / v_open - 1


def worst_port_s11(frequency, v_port, v_open, band=BAND):
    """Worst S11 in dB over a band, from the port voltage of an ac sweep."""
    reflection_db = 20 * np.log10(np.abs(port_reflection(v_port, v_open)))
    return _pick(frequency, reflection_db, band[0], band[1], True, "worst S11")


def peak_frequency(frequency, magnitude):
    """Frequency of the largest magnitude, refined by a parabola through its neighbours."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 3:
        raise RFError("peak: needs at least three points of frequency and magnitude")
    if not np.all(np.isfinite(magnitude)):
        raise RFError("peak: magnitude holds nan or inf")
    index = int(np.argmax(magnitude))
    if index in (0, frequency.size - 1):
        raise RFError(f"peak: largest value is at the sweep end ({frequency[index]:g} Hz)")
    near = slice(index - 1, index + 2)
    offset_ghz = (frequency[near] - frequency[index]) / 1e9
    curvature, slope, _ = np.polyfit(offset_ghz, magnitude[near], 2)
    if curvature >= 0:
        return float(frequency[index])
    return float(frequency[index] - 1e9 * slope / (2 * curvature))


# stability after Edwards and Sinsky
#
# mu_load has |S11| in its numerator. It is the distance from the centre of the
# Smith chart to the nearest load at port 2 that drives |Gamma_in| to 1, so it
# guards against every passive load. mu_source is the same with the ports
# exchanged and guards against every passive source at port 1. Their upper
# bounds are 1/|S22| and 1/|S11| respectively.

def _mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_load(source):
    s = _network(source).s
    return _mu(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])


def mu_source(source):
    s = _network(source).s
    return _mu(s[:, 1, 1], s[:, 1, 0], s[:, 0, 1], s[:, 0, 0])


def _mu_kind(source, kind):
    if kind == "load":
        return mu_load(source)
    if kind == "source":
        return mu_source(source)
    raise RFError(f"mu: kind must be 'load' or 'source', not {kind!r}")


def least_mu(source, kind, span=STABILITY_SPAN):
    network = _network(source)
    return _pick(network.f, _mu_kind(network, kind), span[0], span[1], False, f"least mu_{kind}")


def mu_at(source, kind, frequency=MU_FREQUENCIES):
    """mu at the given frequencies, linear between data points and never extrapolated."""
    network = _network(source)
    wanted = np.asarray(frequency, dtype=float)
    _span(network.f, wanted.min(), wanted.max(), f"mu_{kind}")
    values = np.interp(wanted, network.f, _mu_kind(network, kind))
    return float(values) if values.ndim == 0 else values


# mixed mode

def mixed_mode(source):
    """Differential (100 ohm) and common-mode (25 ohm) two-ports of a 50 ohm four-port.

    source is a Network or a read_four_port file with its ports in the order rfin_p, rfin_n, out_p, out_n.
    network holds all four mixed-mode ports in the order d1, d2, c1, c2.
    """
    network = source if isinstance(source, skrf.Network) else read_four_port(source)
    if network.nports != 4:
        raise RFError(f"mixed mode: needs a four-port, not {network.nports} ports")
    if not np.allclose(network.z0, 50):
        raise RFError("mixed mode: every port must be referred to 50 ohm")

    # se2gmm pairs port 0 with 1 and 2 with 3 and takes the first of each pair as its positive side,
    # which is already the order rfin_p, rfin_n, out_p, out_n, so the ports are not renumbered
    network = network.copy()
    network.se2gmm(p=2)

    def two_port(first):
        ports = slice(first, first + 2)
        return skrf.Network(frequency=network.frequency, s=network.s[:, ports, ports], z0=network.z0[:, ports])

    return MixedMode(two_port(0), two_port(2), network)


def mode_conversion(source, frequency=CENTRE):
    """Sdd21, Sdc21 and Scd21 in dB at one frequency, and how far the last two lie below Sdd21.

    Magnitudes are linear between data points and never extrapolated. A term that is exactly zero reads -inf dB.
    """
    modes = source if isinstance(source, MixedMode) else mixed_mode(source)
    network = modes.network
    _span(network.f, frequency, frequency, "mode conversion")

    def level(values):
        magnitude = np.interp(frequency, network.f, np.abs(values))
        with np.errstate(divide="ignore"):
            return float(20 * np.log10(magnitude))

    sdd21 = level(network.s[:, 1, 0])
    if not math.isfinite(sdd21):
        raise RFError(f"mode conversion: no differential transmission at {frequency:g} Hz")
    sdc21 = level(network.s[:, 1, 2])
    scd21 = level(network.s[:, 3, 0])
    return Conversion(sdd21, sdc21, scd21, sdd21 - sdc21, sdd21 - scd21)


# noise figure

def noise_figure_db(vn_squared, source_resistance=50.0):
    """NF from the input-referred noise power density in V^2/Hz, source resistor noiseless."""
    vn_squared = float(vn_squared)
    if not math.isfinite(vn_squared) or vn_squared < 0:
        raise RFError(f"noise figure: vn^2 of {vn_squared!r} V^2/Hz is not a noise power")
    if not source_resistance > 0:
        raise RFError(f"noise figure: source resistance of {source_resistance!r} ohm")
    return 10 * math.log10(1 + vn_squared / (4 * BOLTZMANN * T0 * source_resistance))


def noise_figure_db_from_vn(vn, source_resistance=50.0):
    """NF from the input-referred noise density in V/sqrt(Hz), as ngspice's inoise_spectrum."""
    vn = float(vn)
    if not math.isfinite(vn) or vn < 0:
        raise RFError(f"noise figure: vn of {vn!r} V/sqrt(Hz) is not a noise density")
    return noise_figure_db(vn * vn, source_resistance)


# printed figures

def parse_printout(text, names, origin="printout"):
    """Values of the named 'name = number' lines; each must be printed once and be finite."""
    names = [names] if isinstance(names, str) else list(names)
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise PrintoutError(f"{origin}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise PrintoutError(f"{origin}: {name} = {field} is not finite")
        if name in found and found[name] != value:
            raise PrintoutError(f"{origin}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PrintoutError(f"{origin}: no line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_printout(path, names):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PrintoutError(f"{path}: unreadable ({error.strerror or error})") from None
    return parse_printout(text, names, str(path))


# noise contributions

def noise_share(text, patterns, origin="noise printout"):
    """Share of the output noise power from the devices whose onoise entries match any of patterns.

    text is ngspice's 'print all' of a one-point noise1 plot. Only a device's total entry counts, never its
    parts (.id, _thermal and the like), and every pattern must match at least one device.
    """
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PrintoutError(f"{origin}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    total = values.get("onoise_spectrum")
    if total is None or not math.isfinite(total) or total <= 0:
        raise PrintoutError(f"{origin}: no finite onoise_spectrum")
    power = 0.0
    for pattern in [patterns] if isinstance(patterns, str) else patterns:
        matched = [value for name, value in values.items() if re.fullmatch(pattern, name)]
        if not matched:
            raise PrintoutError(f"{origin}: no device matches {pattern!r}")
        power += sum(value * value for value in matched)
    if power > total * total * (1 + 1e-9):
        raise PrintoutError(f"{origin}: the matched devices give more than the total output noise")
    return power / (total * total)
