"""NSGA-II sizing of the core with ngspice at tt as the evaluator (make optimize)."""

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lna import analytic, nsga2, spice

FREQUENCY = 2.44e9
BAND = (2.40e9, 2.48e9)
OMEGA = 2 * math.pi * FREQUENCY
RS = 50.0
VDD = spice.corners()["tt"]["vdd"]
LOADED_Q = 3.5
DRAIN_COIL_Q = 10.0
FINGER = 2.5

# the DAC reference, the DAC output and the pmos mirror leg, which the ideal bias leaves out
BIAS_OVERHEAD = 3 * 100e-6

# W1 (um), Ls, Lg, Ld (nH), core current (mA)
LOWER = np.array([50.0, 0.2, 2.0, 1.0, 2.0])
UPPER = np.array([400.0, 2.0, 15.0, 4.0, 6.0])

# constraints
INDUCTANCE_LIMIT_NH = 15.0
GAIN_RANGE_DB = (13.0, 22.0)
GAIN_TARGET_DB = 20.0

# S11 is held at both band edges as well and the gain tilt across the band is bounded, because
# NF alone pulls the input resonance above the band and the trimmed peak away from the tank's.
S11_LIMIT_DB = -10.0
TILT_LIMIT_DB = 0.3

# share of the tank capacitance left to the bank, for its tuning range
BANK_SHARE = 0.25

# The sign-off tool starts ngspice with ngbehavior=hsa, which picks the model bin by finger
# width. Without it a 100-finger device and its 2-finger mirror copy fall in different bins.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

CIRCUIT = """\
.param width=250 fingers=100 adrain=36.25 asource=36.98 pdrain=279 psource=284.5
.param mbwidth=5 mbadrain=0.725 mbasource=1.45 mbpdrain=5.58 mbpsource=11.16
.param lgate=10n lsource=0.5n ldrain=2n bias=100u

vsup vdd 0 {vdd}
vs src 0 dc 0 ac 0
rs src port 50 noisy=0
xlg port rfin coil l={lgate} q=15

* top-level gate wiring and wire loads
rgate rfin gate_in 5
cw_rfin gate_in 0 20f
cw_gate gate 0 15f
cw_source source 0 20f
cw_tank tank 0 30f
cw_bank tank 0 30f
cw_out out 0 15f

* core as in lna_core
xcdc1 gate_in gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc2 gate_in gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc3 gate_in gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc4 gate_in gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xm1 drain gate source 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers} ad={adrain} as={asource} pd={pdrain} ps={psource}
xm2 tank vdd drain 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers} ad={adrain} as={asource} pd={pdrain} ps={psource}
xcc tank coupled sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xro1 coupled out 0 sky130_fd_pr__res_high_po w=5.73 l=0.83
xro2 coupled out 0 sky130_fd_pr__res_high_po w=5.73 l=0.83
xro3 coupled out 0 sky130_fd_pr__res_high_po w=5.73 l=0.83
xro4 coupled out 0 sky130_fd_pr__res_high_po w=5.73 l=0.83
xrout out 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.13

* Rq and the bank are ideal here and set per point from the tank admittance
rq tank vdd 1e9
cbank tank 0 1f
iprobe 0 tank dc 0 ac 0

xls source 0 coil l={lsource} q=15
xld tank vdd coil l={ldrain} q=10
xmix out vdd 0 mixer_load

* ideal bias for the sizing only: a current into a 2-finger copy of M1 behind Rb
ibias vdd mirror {bias}
xmb mirror mirror 0 0 sky130_fd_pr__nfet_01v8 w={mbwidth} l=0.15 nf=2 ad={mbadrain} as={mbasource} pd={mbpdrain} ps={mbpsource}
cdecouple mirror 0 20p
xrb mirror gate 0 sky130_fd_pr__res_high_po w=1.41 l=5.3
"""

POINT = """\
{alterparams}
reset
alter rq = 1e9
alter cbank = 1e-15
alter vs acmag = 0
alter iprobe acmag = 1
op
let id1 = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let supply = -i(vsup)
echo id1_{index} = $&id1
echo supply_{index} = $&supply

* tank admittance without Ld, Rq and the bank
ac lin 1 {frequency:.6g} {frequency:.6g}
let yrest = 1/v(tank) - 1/({coil_r:.6g} + j({coil_x:.6g})) - 1e-9 - j({omega:.6g}*1e-15)
let crest = imag(yrest)/{omega:.6g}
let cneed = {coil_b:.6g}/{omega:.6g} - crest
let gneed = {target_g:.6g} - {coil_g:.6g} - real(yrest)
let cset = cneed*(cneed gt 1e-15) + 1e-15*(cneed le 1e-15)
let rset = 1/(gneed*(gneed gt 1e-6) + 1e-6*(gneed le 1e-6))
echo crest_{index} = $&crest
echo cneed_{index} = $&cneed
echo rq_{index} = $&rset
alter cbank = $&cset
alter rq = $&rset
alter iprobe acmag = 0
alter vs acmag = 1

ac lin 3 {band_low:.6g} {band_high:.6g}
let response = db(v(out)/v(port))
let reflection = db(2*v(port) - 1)
let gain = response[1]
let tilt = response[2] - response[0]
let s11 = vecmax(reflection)
echo gain_{index} = $&gain
echo tilt_{index} = $&tilt
echo s11_{index} = $&s11
noise v(out) vs lin 1 {frequency:.6g} {frequency:.6g}
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*{rs:.6g}))
echo nf_{index} = $&nf
destroy all
"""


PARAMETERS = ("width", "fingers", "adrain", "asource", "pdrain", "psource", "mbwidth", "mbadrain", "mbasource",
              "mbpdrain", "mbpsource", "lgate", "lsource", "ldrain", "bias")


def fingers(width):
    """Even finger count for fingers near 2.5 um, so that the drain sits inside."""
    return max(2, 2 * round(width / (2 * FINGER)))


def junctions(width, count):
    """Shared-diffusion areas: 0.29 um contacted strips, the drain on the inner floor((nf+1)/2), the source on the rest."""
    finger = width / count
    drains = (count + 1) // 2
    sources = (count + 2) // 2
    return drains * finger * 0.29, sources * finger * 0.29, 2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29)


def point_values(x):
    width, ls, lg, ld, current = x
    count = fingers(width)
    finger = width / count
    adrain, asource, pdrain, psource = junctions(width, count)
    mbadrain, mbasource, mbpdrain, mbpsource = junctions(2 * finger, 2)
    coil_r = OMEGA * ld * 1e-9 / DRAIN_COIL_Q
    coil_x = OMEGA * ld * 1e-9
    magnitude = coil_r**2 + coil_x**2
    return dict(
        width=width, fingers=count, adrain=adrain, asource=asource, pdrain=pdrain, psource=psource,
        mbwidth=2 * finger, mbadrain=mbadrain, mbasource=mbasource, mbpdrain=mbpdrain, mbpsource=mbpsource,
        lgate=lg * 1e-9, lsource=ls * 1e-9, ldrain=ld * 1e-9, bias=current * 1e-3 * 2 / count,
        coil_r=coil_r, coil_x=coil_x, coil_g=coil_r / magnitude, coil_b=coil_x / magnitude,
        target_g=1.0 / (LOADED_Q * OMEGA * ld * 1e-9), omega=OMEGA, frequency=FREQUENCY, rs=RS,
        band_low=BAND[0], band_high=BAND[1],
    )


def deck(points, corner="tt"):
    library = (spice.ROOT / "spice" / "coil.spice").read_text()
    fixtures = (spice.ROOT / "benches" / "fixtures.spice").read_text()
    mixer = fixtures[fixtures.index(".subckt mixer_load"):fixtures.index(".ends mixer_load") + len(".ends mixer_load")]
    body = ""
    for index, x in points:
        values = point_values(x)
        alterparams = "\n".join(f"alterparam {name}={values[name]:.6g}" for name in PARAMETERS)
        body += POINT.format(index=index, alterparams=alterparams, **values)
    return (f"* cumin-lna sizing evaluator\n{spice.header(corner)}{library}{mixer}\n{CIRCUIT}\n"
            f".control\nset num_threads=1\n{body}.endc\n.end\n")


def simulate(points, folder):
    """One ngspice process for a batch of (index, x). Returns {index: figures}; a point that failed is missing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "batch.sp").write_text(deck(points))
    result = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "batch.log").write_text(log)
    found = spice.figures(log)
    keys = ("id1", "supply", "crest", "cneed", "rq", "gain", "tilt", "s11", "nf")
    figures = {}
    for index, _ in points:
        values = {key: found.get(f"{key}_{index}") for key in keys}
        if all(value is not None and math.isfinite(value) for value in values.values()):
            figures[index] = values
    return figures


def measures(x, figures):
    """Objectives (NF, power, -gain) and the total constraint violation of one point."""
    if figures is None:
        return np.array([99.0, 99.0, 99.0]), 10.0
    ls, lg = x[1], x[2]
    power = VDD * (figures["id1"] + BIAS_OVERHEAD) * 1e3
    total = figures["crest"] + max(figures["cneed"], 0.0)
    violations = [
        max(0.0, (lg + ls - INDUCTANCE_LIMIT_NH) / INDUCTANCE_LIMIT_NH),
        max(0.0, (figures["s11"] - S11_LIMIT_DB) / 10.0),
        max(0.0, (abs(figures["tilt"]) - TILT_LIMIT_DB) / 10.0),
        max(0.0, (GAIN_RANGE_DB[0] - figures["gain"]) / 10.0),
        max(0.0, (figures["gain"] - GAIN_RANGE_DB[1]) / 10.0),
        max(0.0, (BANK_SHARE * total - figures["cneed"]) / total),
    ]
    return np.array([figures["nf"], power, -figures["gain"]]), sum(violations)


class Evaluator:
    def __init__(self, folder, workers):
        self.folder = Path(folder)
        self.workers = workers
        self.records = []
        self.failed = 0
        self.seconds = 0.0

    def __call__(self, x):
        start = time.time()
        indices = range(len(self.records), len(self.records) + len(x))
        points = list(zip(indices, x))
        batches = [batch for batch in np.array_split(np.arange(len(points)), self.workers) if batch.size]
        figures = {}
        with ThreadPoolExecutor(len(batches)) as pool:
            jobs = [pool.submit(simulate, [points[k] for k in batch], self.folder / f"worker{number}")
                    for number, batch in enumerate(batches)]
            for job in jobs:
                figures.update(job.result())

        objectives = np.empty((len(x), 3))
        violations = np.empty(len(x))
        for row, (index, point) in enumerate(points):
            found = figures.get(index)
            self.failed += found is None
            objectives[row], violations[row] = measures(point, found)
            self.records.append((point.copy(), found, objectives[row].copy(), violations[row]))
        self.seconds += time.time() - start
        return objectives, violations


def initial_population(rng, count, spread=0.3):
    """The analytic design and points spread about it by a log-normal factor per variable."""
    start = analytic.design(frequency=FREQUENCY, current=5e-3, rs=RS, loaded_q=LOADED_Q, coil_q=DRAIN_COIL_Q)
    centre = np.array([start.w1 * 1e6, start.ls * 1e9, start.lg * 1e9, start.ld * 1e9, start.current * 1e3])
    centre = np.clip(centre, LOWER, UPPER)
    population = centre * np.exp(spread * rng.standard_normal((count, centre.size)))
    population[0] = centre
    return np.clip(population, LOWER, UPPER), start


def choose(front):
    """Index into front rows: within 1 dB of the target gain the least NF, else the nearest gain."""
    gains = np.array([row["gain_db"] for row in front])
    nfs = np.array([row["nf_db"] for row in front])
    near = np.flatnonzero(np.abs(gains - GAIN_TARGET_DB) <= 1.0)
    if near.size:
        return int(near[np.argmin(nfs[near])])
    return int(np.argmin(np.abs(gains - GAIN_TARGET_DB)))


def front_rows(result, evaluator):
    """Feasible first-front points of the last population, by gain, with duplicates dropped."""
    rows = []
    seen = set()
    for k in result.front():
        key = tuple(np.round(result.x[k], 6))
        if key in seen:
            continue
        seen.add(key)
        figures = next(found for point, found, _, _ in reversed(evaluator.records) if np.array_equal(point, result.x[k]))
        width, ls, lg, ld, current = result.x[k]
        rows.append({
            "w1_um": width, "fingers": fingers(width), "ls_nh": ls, "lg_nh": lg, "ld_nh": ld, "current_ma": current,
            "rq_ohm": figures["rq"], "ctank_pf": figures["crest"] * 1e12, "cbank_pf": figures["cneed"] * 1e12,
            "id1_ma": figures["id1"] * 1e3, "nf_db": figures["nf"], "gain_db": figures["gain"],
            "power_mw": result.objectives[k][1], "s11_db": figures["s11"], "tilt_db": figures["tilt"],
        })
    rows.sort(key=lambda row: row["gain_db"])
    for index, row in enumerate(rows):
        row["index"] = index
    return rows


def write_front(rows, chosen, path, command):
    columns = ["index", "w1_um", "fingers", "ls_nh", "lg_nh", "ld_nh", "current_ma", "rq_ohm", "ctank_pf",
               "cbank_pf", "id1_ma", "nf_db", "gain_db", "power_mw", "s11_db", "tilt_db", "chosen"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            values = {**row, "chosen": int(row["index"] == chosen)}
            writer.writerow([values[name] if isinstance(values[name], int) else f"{values[name]:.4g}" for name in columns])


def plot_front(rows, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    gains = [row["gain_db"] for row in rows]
    nfs = [row["nf_db"] for row in rows]
    scatter = axes.scatter(gains, nfs, c=[row["power_mw"] for row in rows], cmap="viridis", s=28)
    axes.scatter([gains[chosen]], [nfs[chosen]], s=120, facecolors="none", edgecolors="red",
                 label=f"chosen, row {chosen}")
    figure.colorbar(scatter, ax=axes, label="power (mW)")
    axes.set_xlabel("gain v(out)/v(port) at 2.44 GHz (dB)")
    axes.set_ylabel("NF at 2.44 GHz (dB)")
    axes.set_title("NSGA-II front at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--population", type=int, default=48)
    parser.add_argument("--generations", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "optimize")
    parser.add_argument("--output", type=Path, default=spice.ROOT / "runs")
    args = parser.parse_args(argv)

    # model load
    start = time.time()
    probe = args.folder / "load"
    probe.mkdir(parents=True, exist_ok=True)
    (probe / ".spiceinit").write_text(SPICEINIT)
    spice.run(f"* model load\n{spice.header('tt')}vsup vdd 0 {{vdd}}\nr1 vdd 0 1k\n"
              ".control\nset num_threads=1\nop\n.endc\n.end\n", probe, "load")
    print(f"model load and one operating point: {time.time() - start:.2f} s")

    rng = np.random.default_rng(args.seed)
    initial, start_design = initial_population(rng, args.population)
    print("analytic start: W1 {:.0f} um, Ls {:.2f} nH, Lg {:.2f} nH, Ld {:.2f} nH, {:.1f} mA, fT {:.1f} GHz".format(
        start_design.w1 * 1e6, start_design.ls * 1e9, start_design.lg * 1e9, start_design.ld * 1e9,
        start_design.current * 1e3, start_design.omega_t / 2 / math.pi / 1e9))

    evaluator = Evaluator(args.folder, args.workers)

    def report(generation, result):
        feasible = result.violations <= 0
        front = result.front()
        best = result.objectives[front][:, 0].min() if front.size else float("nan")
        print(f"generation {generation}: {feasible.sum()} feasible, front {front.size}, least NF {best:.3f} dB, "
              f"{evaluator.failed} failed, {evaluator.seconds:.0f} s", flush=True)

    result = nsga2.optimise(evaluator, LOWER, UPPER, population=args.population, generations=args.generations,
                            seed=args.seed, initial=initial, report=report)
    rows = front_rows(result, evaluator)
    if not rows:
        print("no feasible point on the front", file=sys.stderr)
        return 1
    chosen = choose(rows)

    args.output.mkdir(parents=True, exist_ok=True)
    command = (f"python3 -m lna.optimize (make optimize), --workers {args.workers} --population {args.population} "
               f"--generations {args.generations} --seed {args.seed}, tt, {evaluator.seconds / 60:.1f} min, "
               f"{len(evaluator.records)} points, chosen row {chosen}")
    write_front(rows, chosen, args.output / "front.csv", command)
    plot_front(rows, chosen, args.output / "front.png")
    row = rows[chosen]
    print(f"chosen row {chosen}: " + ", ".join(f"{key} {value:.4g}" for key, value in row.items()))
    print(f"{len(evaluator.records)} points in {evaluator.seconds:.0f} s with {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
