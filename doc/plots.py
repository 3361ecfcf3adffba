import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import model, rf  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
BAND = rf.BAND
BANK_CODES = range(8)
BIAS_CODES = range(16)

GAIN_SPAN = (1.9e9, 3.0e9)
S11_SPAN = (2.3e9, 2.6e9)
MU_LIMIT = 1.05
NOISE_SPAN = S11_SPAN

LOW_TONE = 2.440e9
HIGH_TONE = 2.445e9
SPECTRUM_SPAN = (2.42e9, 2.46e9)
TWO_TONE_WINDOW = 200e-9
TWO_TONE_POINTS = 32001

SIZE = (5, 3.2)
DPI = 100
SOURCE = "signoff run signoff/lna.toml"
CIRCUIT = "lna_top with lna_bias on its schematic"


class PlotError(RuntimeError):
    pass


def figure(bench, corners, columns=1, kind="extracted"):
    plt.rcParams.update({"font.size": 7, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = plt.subplots(1, columns, figsize=SIZE, layout="constrained", squeeze=False)
    fig.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    fig.text(0.01, 0.015, f"{SOURCE}, bench {bench}, {', '.join(corners)}, {kind} {CIRCUIT}",
             fontsize=5.5, color="0.35")
    return fig, list(axes[0])


def sweep(path, frequency, values, span):
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequencies do not rise strictly")
    if frequency[0] > span[0] * (1 + 1e-9) or frequency[-1] < span[1] * (1 - 1e-9):
        raise PlotError(f"{path}: covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
                        f"not all of {span[0] / 1e9:.4g} to {span[1] / 1e9:.4g} GHz")
    for vector in values:
        if not np.all(np.isfinite(vector)):
            raise PlotError(f"{path}: holds nan or inf")
    inside = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    return frequency[inside], [vector[inside] for vector in values]


def read_complex(path, count, span):
    try:
        frequency, values = model.read_complex(path, count)
    except model.ExtractionError as error:
        raise PlotError(str(error)) from None
    return sweep(path, frequency.real, values, span)


def read_real(path, count):
    try:
        return model.read_real(path, count)
    except model.ExtractionError as error:
        raise PlotError(str(error)) from None


def mark_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)


def gain_codes(spec):
    curves = []
    for code in BANK_CODES:
        path = spec / "bank" / "tt" / f"bank_code_{code}.txt"
        frequency, (out, port) = read_complex(path, 2, GAIN_SPAN)
        gain = 20 * np.log10(np.abs(out / port))
        if not np.all(np.isfinite(gain)):
            raise PlotError(f"{path}: v(port) is zero or v(out) vanishes")
        curves.append((frequency, gain))

    fig, (axis,) = figure("bank", ["tt"])
    mark_band(axis)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(curves)))
    for code, (frequency, gain) in enumerate(curves):
        axis.plot(frequency / 1e9, gain, color=colours[code], lw=1, label=f"code {code}")
    axis.set_xlim(GAIN_SPAN[0] / 1e9, GAIN_SPAN[1] / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(ncol=2, fontsize=6)
    return fig


def nf_s11(spec):
    noise = {}
    reflection = {}
    for corner in CORNERS:
        path = spec / "trim" / corner / "noise_band.txt"
        frequency, (vn,) = read_real(path, 1)
        frequency, (vn,) = sweep(path, frequency, [vn], NOISE_SPAN)
        try:
            noise[corner] = frequency, np.array([rf.noise_figure_db_from_vn(value) for value in vn])
        except rf.RFError as error:
            raise PlotError(f"{path}: {error}") from None

        # same reflection as the trim bench's worst_port_s11, source open-circuit 2 V
        path = spec / "trim" / corner / "ac_out.txt"
        frequency, (_, port) = read_complex(path, 2, S11_SPAN)
        try:
            reflection[corner] = frequency, 20 * np.log10(np.abs(rf.port_reflection(port, 2.0)))
        except rf.RFError as error:
            raise PlotError(f"{path}: {error}") from None

    fig, (left, right) = figure("trim", CORNERS, columns=2)
    for axis, curves, label in ((left, noise, "NF (dB)"), (right, reflection, "S11 (dB)")):
        mark_band(axis)
        for corner, (frequency, values) in curves.items():
            axis.plot(frequency / 1e9, values, color=COLOURS[corner], lw=1, label=corner)
        axis.set_xlim(S11_SPAN[0] / 1e9, S11_SPAN[1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
    left.legend(fontsize=6)
    return fig


def mu(spec):
    curves = {}
    for corner in CORNERS:
        path = spec / "trim" / corner / "sp_trimmed.s2p"
        network = rf.read_touchstone(path)
        frequency, values = sweep(path, network.f, [rf.mu_load(network), rf.mu_source(network)],
                                  rf.STABILITY_SPAN)
        curves[corner] = frequency, values

    fig, axes = figure("trim", CORNERS, columns=2)
    for index, (axis, label) in enumerate(zip(axes, ("mu_load", "mu_source"))):
        for corner, (frequency, values) in curves.items():
            axis.plot(frequency / 1e9, values[index], color=COLOURS[corner], lw=1, label=corner)
        axis.axhline(MU_LIMIT, color="black", ls="--", lw=0.8)
        axis.set_xscale("log")
        axis.set_xlim(rf.STABILITY_SPAN[0] / 1e9, rf.STABILITY_SPAN[1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
    axes[0].legend(fontsize=6)
    return fig


def two_tone(spec):
    path = spec / "model" / "tt" / "model_two_tone_20.txt"
    time, (out,) = read_real(path, 1)
    if time.size != TWO_TONE_POINTS:
        raise PlotError(f"{path}: {time.size} samples, expected {TWO_TONE_POINTS}")
    if abs(time[-1] - time[0] - TWO_TONE_WINDOW) > 1e-6 * TWO_TONE_WINDOW:
        raise PlotError(f"{path}: window of {(time[-1] - time[0]) * 1e9:.4f} ns, expected "
                        f"{TWO_TONE_WINDOW * 1e9:g} ns")
    if not np.all(np.isfinite(out)):
        raise PlotError(f"{path}: holds nan or inf")

    labels = {LOW_TONE: "tone", HIGH_TONE: "tone", 2 * LOW_TONE - HIGH_TONE: "IM3", 2 * HIGH_TONE - LOW_TONE: "IM3"}
    try:
        levels = {frequency: 20 * np.log10(abs(model.tone(time, out, frequency))) for frequency in labels}
    except model.ExtractionError as error:
        raise PlotError(f"{path}: {error}") from None
    if not all(np.isfinite(level) for level in levels.values()):
        raise PlotError(f"{path}: a tone or third-order product is exactly zero")

    # the last sample repeats the window's start, and no taper is needed over whole periods of both tones
    samples = out[:-1]
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / samples.size
    frequency = np.fft.rfftfreq(samples.size, (time[-1] - time[0]) / samples.size)
    inside = (frequency >= SPECTRUM_SPAN[0] * (1 - 1e-9)) & (frequency <= SPECTRUM_SPAN[1] * (1 + 1e-9))
    floor = min(levels.values()) - 40
    spectrum = np.maximum(20 * np.log10(np.maximum(amplitude[inside], 1e-30)), floor)

    fig, (axis,) = figure("model", ["tt"], kind="Verilog-A model, its parameters from the extracted")
    axis.vlines(frequency[inside] / 1e9, floor, spectrum, color="tab:blue", lw=1.5)
    axis.plot(frequency[inside] / 1e9, spectrum, "o", color="tab:blue", ms=3)
    for tone, label in labels.items():
        axis.annotate(f"{label}\n{tone / 1e9:.3f} GHz\n{levels[tone]:.1f} dBV", (tone / 1e9, levels[tone]),
                      xytext=(0, 4), textcoords="offset points", ha="center", va="bottom", fontsize=6)
    axis.set_ylim(floor, max(levels.values()) + 25)
    axis.set_xlim(SPECTRUM_SPAN[0] / 1e9 - 0.002, SPECTRUM_SPAN[1] / 1e9 + 0.002)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("v(out) amplitude (dBV, peak)")
    return fig


def bias_current(spec):
    # the mirror row runs at both ends of Ls's dc resistance
    names = [f"id_m1_ma_{code}" for code in BIAS_CODES]
    currents = {}
    for corner in CORNERS:
        for resistance, style in (("0.05", "o-"), ("1.0", "x--")):
            found = rf.read_printout(spec / "mirror" / f"{corner}_ls_rdc_{resistance}" / "run.log", names)
            currents[corner, resistance, style] = [found[name] for name in names]

    fig, (axis,) = figure("mirror", CORNERS)
    for (corner, resistance, style), values in currents.items():
        axis.plot(list(BIAS_CODES), values, style, color=COLOURS[corner], lw=1, ms=3,
                  label=f"{corner}, Ls {resistance} ohm")
    axis.set_xticks(list(BIAS_CODES))
    axis.set_xlabel("bias code")
    axis.set_ylabel("M1 current (mA)")
    axis.legend(fontsize=6)
    return fig


def trim_errors(path):
    """Counts of the reading-error sweep against the spread of the readings, one line a table of shapes."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    built = [line for line in text.splitlines() if line.startswith("procedure:") and "built for " in line]
    if len(built) != 1:
        raise PlotError(f"{path}: no single procedure line naming the tolerance it is built for")
    tolerance_built = float(built[0].split("built for ")[1].split()[0])
    counts = {}
    for line in text.splitlines():
        if line.startswith("summary "):
            words = line.split()
            if len(words) != 15:
                raise PlotError(f"{path}: summary line not understood: {line}")
            found = dict(zip(words[3::2], map(int, words[4::2])))
            counts.setdefault(words[1], {})[float(words[2])] = found
    if not counts or any(len(by_tolerance) < 2 for by_tolerance in counts.values()):
        raise PlotError(f"{path}: needs summary lines at two or more tolerances for each table of shapes")

    plt.rcParams.update({"font.size": 7, "axes.grid": True, "grid.alpha": 0.3})
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, layout="constrained")
    fig.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    fig.text(0.01, 0.015, f"python tests/trim_errors.py, {path.name}, swept part shapes from the bank bench "
             "on the extracted lna_top", fontsize=5.5, color="0.35")
    for (design, by_tolerance), colour in zip(sorted(counts.items()), ("tab:blue", "tab:orange", "tab:green")):
        tolerances = sorted(by_tolerance)
        rows = [by_tolerance[tolerance] for tolerance in tolerances]
        left.plot(tolerances, [row["out_of_band"] for row in rows], "o-", color=colour, lw=1, ms=3,
                  label=f"{design}, passed out of band")
        left.plot(tolerances, [row["far"] for row in rows], "x--", color=colour, lw=1, ms=3,
                  label=f"{design}, two or more codes off")
        right.plot(tolerances, [100 * row["refused"] / max(1, row["good"]) for row in rows], "o-", color=colour,
                   lw=1, ms=3, label=design)
    for axis in (left, right):
        axis.axvline(tolerance_built, color="black", ls=":", lw=0.8)
        axis.set_xscale("log")
        axis.set_xticks(tolerances, [f"{tolerance:g}" for tolerance in tolerances])
        axis.minorticks_off()
        axis.set_xlabel("spread of the readings (dB)")
    left.set_yscale("symlog", linthresh=10)
    left.set_ylim(bottom=0)
    left.text(tolerance_built, 0.97, f" built for {tolerance_built:g} dB", transform=left.get_xaxis_transform(),
              fontsize=6, va="top")
    left.set_ylabel("cases")
    right.set_ylabel("good parts refused (%)")
    right.axhline(1.0, color="black", ls="--", lw=0.8)
    left.legend(fontsize=5)
    right.legend(fontsize=6)
    return fig


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "lna",
                        help="sign-off output folder, holding spec/BENCH/CORNER")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec = args.run / "spec"

    # every input is read before the first file is written, so a fault leaves no plot behind
    figures = {
        "gain_codes.png": gain_codes(spec),
        "nf_s11.png": nf_s11(spec),
        "mu.png": mu(spec),
        "two_tone.png": two_tone(spec),
        "bias_current.png": bias_current(spec),
        "trim_errors.png": trim_errors(ROOT / "runs" / "trim_reading_error.txt"),
    }

    args.out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        fig.savefig(args.out / name, dpi=DPI)
        plt.close(fig)
        print(args.out / name)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, rf.RFError, model.ExtractionError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
