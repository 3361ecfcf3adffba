import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import bench as trim_bench  # noqa: E402
from lna import model, trim  # noqa: E402
from lna.spice import SimulationError, run  # noqa: E402

OSDI = ROOT / "build" / "osdi" / "lna.osdi"
CENTRE = 2.44e9
LOW_TONE = 2.440e9
HIGH_TONE = 2.445e9
CODES = range(8)

# block runs: a band about the centre for the input and the tank, a wide sweep for the output network
BAND = np.linspace(2.24e9, 2.64e9, 9)
WIDE = (0.1e9, 10e9, 10)

# single-tone windows of 50 periods after 10 ns, sampled 64 times a period
PERIOD = 1 / CENTRE
SINGLE = {"step": PERIOD / 64, "start": 10e-9, "stop": 10e-9 + 50 * PERIOD}

# two-tone window of 200 ns, one period of the 5 MHz spacing, after 20 ns
TWO_TONE = {"step": 6.25e-12, "start": 20e-9, "stop": 220e-9}

# transistor power sweep, available dBm per tone: the first is the small-signal reference
SWEEP_DBM = (-40.0, -26.0, -20.0)

# model compression sweep, and the two-tone levels under the model's own compression point
MODEL_SWEEP_DBM = np.arange(-40.0, 16.0, 1.0)
BACKOFF_DB = (20.0, 25.0)


def band_ac():
    return f"ac lin {BAND.size} {BAND[0]:.6e} {BAND[-1]:.6e}"


def tran(window):
    return f"tran {window['step']:.6e} {window['stop']:.6e} {window['start']:.6e} {window['step']:.6e}"


def two_tone_control(dbm, name):
    """Both tones at dbm each, over the two-tone window, written to name.txt."""
    amplitude = model.available_amplitude(dbm)
    return "\n".join([
        "save v(out)",
        f"alterparam tone_amp = {amplitude:.6e}",
        f"alterparam tone_high = {amplitude:.6e}",
        "reset",
        tran(TWO_TONE),
        "linearize v(out)",
        f"wrdata {name}.txt v(out)",
    ])


def two_tone_result(folder, name, dbm):
    time, (out,) = model.read_real(folder / f"{name}.txt", 1)
    return model.two_tone_iip3(time, out, LOW_TONE, HIGH_TONE, dbm)


def without_ramps(text, count=2):
    """Sources with their power-up ramps taken off, so that a transient starts from the operating point."""
    flat, found = re.subn(r" pwl\([^)]*\)", "", text)
    if found != count:
        raise SimulationError(f"drivers: {found} ramps found where {count} were expected")
    return flat


def package(drivers):
    """The supply and its bond wires from the bench's drivers, which the model meets as the transistors do."""
    lines = [line for line in drivers.splitlines() if re.match(r"(vsupply|lbond_|rbond_)", line)]
    if len(lines) != 5:
        raise SimulationError(f"drivers: {len(lines)} supply and bond-wire lines found where 5 were expected")
    return without_ramps("\n".join(lines), 1)


class ModelBench(trim_bench.Bench):
    def __init__(self, folder, header):
        super().__init__(folder, header)
        drivers = trim_bench.source("benches/drivers.spice")
        codes = trim_bench.source("benches/codes.spice")
        blocks = trim_bench.source("benches/model_blocks.spice")
        self.blocks_body = blocks + drivers + codes
        self.sweep_body = blocks + without_ramps(drivers) + codes
        self.package = package(drivers)

    # transistor block runs

    def small_signal(self, cap, bias):
        """Input, tank, output-network and mixer runs at the trimmed codes, one ngspice run."""
        probes = ("v(rfin) v(xdut.gate_in) v(xdut.gate) v(source) i(vin_sense) i(vsense) v(tank) v(out) v(port) "
                  "v(ld_copy) v(mixer_copy) v(vss) v(vdd)")
        lines = [trim_bench.code_alters(cap, bias)]

        # the rf port drives, then a current into the source pin
        lines += [band_ac(), f"wrdata input_port.txt {probes}"]
        lines += ["alter @vsource[acmag] = 0", "alter @isource_test[acmag] = 1", band_ac(),
                  f"wrdata input_source.txt {probes}", "alter @isource_test[acmag] = 0"]

        # the tank at every code, rf port quiet
        lines += ["alter @itank_test[acmag] = 1"]
        for code in CODES:
            lines += [trim_bench.code_alters(code, bias), band_ac(), f"wrdata tank_c{code}.txt v(tank) v(ld_copy) v(mixer_copy) v(vss) v(vdd) v(xdut.gate) v(source)"]
        lines += ["alter @itank_test[acmag] = 0", trim_bench.code_alters(cap, bias)]

        # between vdd and vss, less what the bond wires take
        lines += ["alter @isupply_test[acmag] = 1", band_ac(), "wrdata supply.txt v(vdd) v(vss) i(vsupply)",
                  "alter @isupply_test[acmag] = 0"]

        # out with the tank shorted to ground
        start, stop, points = WIDE
        lines += ["alter rtank_short = 1m", "alter @iout_test[acmag] = 1",
                  f"ac dec {points} {start:.6e} {stop:.6e}", "wrdata output.txt v(out) v(mixer_copy)",
                  "alter rtank_short = 1g", "alter @iout_test[acmag] = 0"]
        self.simulate(self.header, self.blocks_body, "\n".join(lines), "blocks")

    def power_sweep(self, cap, bias, levels=SWEEP_DBM):
        """Fundamentals of out and of M1's gate-source voltage at each level, in available dBm."""
        lines = [trim_bench.code_alters(cap, bias), "save v(out) v(xdut.gate) v(source)"]
        for index, dbm in enumerate(levels):
            lines += [f"alterparam tone_amp = {model.available_amplitude(dbm):.6e}", "reset", tran(SINGLE),
                      "linearize v(out) v(xdut.gate) v(source)",
                      f"wrdata sweep_{index}.txt v(out) v(xdut.gate) v(source)", "destroy all"]
        self.simulate(self.header, self.sweep_body, "\n".join(lines), "sweep")
        found = []
        for index, dbm in enumerate(levels):
            time, (out, gate, source) = model.read_real(self.folder / f"sweep_{index}.txt", 3)
            found.append((dbm, model.tone(time, out, CENTRE), model.tone(time, gate - source, CENTRE)))
        return found

    def transistor_two_tone(self, cap, bias, dbm):
        lines = [trim_bench.code_alters(cap, bias), two_tone_control(dbm, "transistor_two_tone")]
        self.simulate(self.header, self.sweep_body, "\n".join(lines), "transistor_two_tone")
        return two_tone_result(self.folder, "transistor_two_tone", dbm)

    # the model itself

    def model_deck(self, parameters, control):
        return "\n".join([
            "cumin-lna behavioural model",
            self.header,
            trim_bench.source("spice/coil.spice"),
            trim_bench.source("benches/fixtures.spice"),
            ".param tone_amp=6.325m tone_high=0",
            self.package,
            "rsource src port 50 noisy=0",
            "vsource src tone 0 dc 0 ac 2 sin(0 {tone_amp} 2.44g 0 0 0)",
            "vsecond tone 0 dc 0 sin(0 {tone_high} 2.445g 0 0 0)",
            "xlg port rfin coil l={lg} q=15 rdc={lg_rdc}",
            "xls source 0 coil l={ls} q=15 rdc={ls_rdc}",
            "xld vdd tank coil l={ld} q=10 rdc={ld_rdc}",
            card(parameters),
            "nlna rfin source tank out vdd vss lna_model",
            "isupply_test vss vdd dc 0 ac 0",
            ".control",
            "set num_threads=1",
            control,
            ".endc",
            ".end",
            "",
        ])

    def simulate_model(self, parameters, control, name):
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI.relative_to(ROOT)} is not built (make {OSDI.relative_to(ROOT)})")
        self.runs += 1
        return run(self.model_deck(parameters, control), self.folder, f"{self.runs:02d}_{name}",
                   init=[f"osdi {OSDI}"])


def card(parameters):
    values = " ".join(f"{name}={value:.6e}" if isinstance(value, float) else f"{name}={value}"
                      for name, value in parameters.items())
    return f".model lna_model cumin_lna_model {values}"


def extract(folder, cap):
    """Model parameters from the block runs' tables, with every voltage taken against the macro's vss."""
    names = ["v_rfin", "v_gate_in", "v_gate", "v_source", "i_in", "i_source", "v_tank", "v_out", "v_port",
             "v_ld", "v_mixer", "v_vss", "v_vdd"]
    runs = []
    # ngspice keeps no current for a current source, so the test current is its ac magnitude, 0 then 1
    for table, test in (("input_port.txt", 0.0), ("input_source.txt", 1.0)):
        freq, vectors = model.read_complex(folder / table, len(names))
        found = dict(zip(names, vectors), freq=freq.real, i_test=np.full(freq.size, test, dtype=complex))
        for name in ("v_rfin", "v_gate_in", "v_gate", "v_source", "v_tank", "v_out", "v_vdd"):
            found[name] = found[name] - found["v_vss"]
        runs.append(found)
    joined = {name: np.concatenate([found[name] for found in runs]) for name in runs[0]}
    port = runs[0]
    freq = port["freq"]

    inputs = model.input_network(joined["freq"], joined["v_rfin"], joined["v_gate_in"], joined["v_gate"],
                                 joined["v_source"], joined["i_in"], joined["i_source"] - joined["i_test"])

    # mixer and output network
    wide_freq, (v_out, v_mixer) = model.read_complex(folder / "output.txt", 2)
    output = model.output_network(wide_freq, 1 / v_out, 1 / v_mixer)
    mixer = model.fit_admittance(freq, 1 / port["v_mixer"])

    # the chip between vdd and vss: the test current less the bond wires' share
    supply_freq, (v_vdd, v_vss, i_bond) = model.read_complex(folder / "supply.txt", 3)
    chip = (1 - i_bond) / (v_vdd - v_vss)

    # tank and cascode: at each node equation the test current feeds the tank's own admittance, ld, the
    # output network and the current that m1's channel draws through m2
    tank_runs = {}
    for code in CODES:
        tank_freq, vectors = model.read_complex(folder / f"tank_c{code}.txt", 7)
        found = dict(zip(["v_tank", "v_ld", "v_mixer", "v_vss", "v_vdd", "v_gate", "v_source"], vectors),
                     freq=tank_freq, i_tank=np.ones(tank_freq.size, dtype=complex))
        for name in ("v_tank", "v_vdd", "v_gate", "v_source"):
            found[name] = found[name] - found["v_vss"]
        tank_runs[code] = found

    def rest(found):
        """Test current less what ld and the output network take."""
        y_out = output.seen_from_tank(found["freq"], 1 / found["v_mixer"])
        return found["i_tank"] - (found["v_tank"] - found["v_vdd"]) / found["v_ld"] - y_out * found["v_tank"]

    for found in runs:
        found["i_tank"] = np.zeros(found["freq"].size, dtype=complex)
    trimmed = runs + [tank_runs[cap]]
    _, share = model.node_split([found["v_tank"] for found in trimmed],
                                  [inputs.channel(found["freq"], found["v_gate"], found["v_source"]) for found in trimmed],
                                  [rest(found) for found in trimmed])
    cascode = model.cascode(freq, share)

    tanks = {}
    for code, found in tank_runs.items():
        channel = inputs.channel(found["freq"], found["v_gate"], found["v_source"])
        y_own = (rest(found) - share * channel) / found["v_tank"]
        tanks[code] = (model.fit_admittance(found["freq"], y_own), model.parallel_tank(found["freq"], found["v_tank"]))
    capacitance = model.linear_in_code(list(CODES), [tanks[code][0].c for code in CODES])
    loss = model.linear_in_code(list(CODES), [tanks[code][0].g for code in CODES])

    parameters = {
        "rg": inputs.rg, "cin": inputs.cin, "cdc": inputs.cdc, "gb": inputs.gb, "cpg": inputs.cpg,
        "cgs": inputs.cgs, "csb": inputs.csb, "g1": inputs.g1, "cm": inputs.cm, "gsb": inputs.gsb, "g3": 0.0,
        "acas": cascode.gain, "tcas": cascode.tau,
        "cap_code": int(cap), "ct0": capacitance.start, "ctstep": capacitance.step,
        "gp0": loss.start, "gpstep": loss.step,
        "cc": output.cc, "ro": output.ro, "rout": output.rout, "cout": output.cout,
        "gmix": mixer.g, "cmix": mixer.c, "gdec": 0.0, "cdec": 0.0,
    }
    centre = int(np.argmin(abs(freq - CENTRE)))
    gain_db = 20 * math.log10(abs(port["v_out"][centre] + port["v_vss"][centre]) / abs(port["v_port"][centre]))
    report = {
        "inputs": inputs, "output": output, "mixer": mixer, "cascode": cascode, "tanks": tanks,
        "capacitance": capacitance, "loss": loss, "chip": (supply_freq, chip), "transistor_gain_db": gain_db,
    }
    return parameters, report


def decoupling(bench, parameters, chip):
    """The supply decoupling: what the chip shows between vdd and vss less what the model shows without it."""
    control = "\n".join([
        "alter @vsource[acmag] = 0",
        "alter @isupply_test[acmag] = 1",
        band_ac(),
        "wrdata model_supply.txt v(vdd) v(vss) i(vsupply)",
    ])
    bench.simulate_model(dict(parameters, gdec=0.0, cdec=0.0), control, "model_supply")
    freq, (v_vdd, v_vss, i_bond) = model.read_complex(bench.folder / "model_supply.txt", 3)
    if not np.allclose(freq, chip[0]):
        raise model.ExtractionError("decoupling: the model's supply run is not on the chip's frequencies")
    return model.fit_admittance(freq, chip[1] - (1 - i_bond) / (v_vdd - v_vss))


def model_gain(bench, parameters):
    control = "\n".join([
        band_ac(),
        "let ratio = v(out)/v(port)",
        "let gain_db = 20*log10(mag(ratio[4]))",
        'echo "model_band_gain_db = $&gain_db"',
        "wrdata model_ac.txt v(out) v(port)",
    ])
    found = bench.simulate_model(parameters, control, "model_ac")
    if abs(BAND[4] - CENTRE) > 1:
        raise SimulationError("model gain: the band's fifth point is not 2.44 GHz")
    return found["model_band_gain_db"]


def model_sweep(bench, parameters):
    lines = ["save v(out) v(port)"]
    for index, dbm in enumerate(MODEL_SWEEP_DBM):
        lines += [f"alterparam tone_amp = {model.available_amplitude(dbm):.6e}", "reset", tran(SINGLE),
                  "linearize v(out) v(port)", f"wrdata model_sweep_{index}.txt v(out) v(port)", "destroy all"]
    bench.simulate_model(parameters, "\n".join(lines), "model_sweep")
    gains = []
    for index, dbm in enumerate(MODEL_SWEEP_DBM):
        time, (out, port) = model.read_real(bench.folder / f"model_sweep_{index}.txt", 2)
        gains.append(20 * math.log10(abs(model.tone(time, out, CENTRE)) / (model.available_amplitude(dbm) / 2)))
    return np.array(gains)


def model_two_tone(bench, parameters, dbm, name):
    bench.simulate_model(parameters, two_tone_control(dbm, name), name)
    return two_tone_result(bench.folder, name, dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim, block runs, the model's gain and its two-tone IIP3")
    parser.add_argument("--transistors", action="store_true",
                        help="also the transistors' two-tone run and compression sweep (long)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = ModelBench(folder, Path(os.environ["SIGNOFF_HEADER"]).read_text())

    result = trim.trim(bench.measure, trim_bench.FLOOR_DB, trim_bench.CEILING_DB)
    print(f"cap_code = {result.cap}")
    print(f"bias_code = {result.bias}")
    if not result.ok:
        print(f"trim: {result.reason}", file=sys.stderr)

    # block runs at the trimmed codes
    bench.small_signal(result.cap, result.bias)
    parameters, report = extract(folder, result.cap)
    supply = decoupling(bench, parameters, report["chip"])
    parameters.update(gdec=supply.g, cdec=supply.c)
    sweep = bench.power_sweep(result.cap, result.bias)
    reference = sweep[0][1] / sweep[0][2]
    third = model.third_order([vgs for *_, vgs in sweep[1:]], [out / vgs for _, out, vgs in sweep[1:]],
                              abs(reference))
    parameters["g3"] = third.ratio * parameters["g1"]

    inputs = report["inputs"]
    print(f"g1_ms = {1e3 * inputs.g1:.3f}")
    print(f"cgs_ff = {1e15 * inputs.cgs:.1f}")
    print(f"ft_ghz = {inputs.ft_hz / 1e9:.2f}")
    print(f"cdc_pf = {1e12 * inputs.cdc:.3f}")
    print(f"rb_kohm = {1e-3 / inputs.gb:.3f}" if inputs.gb > 0 else "rb_kohm = inf")
    print(f"cpg_ff = {1e15 * inputs.cpg:.1f}")
    print(f"csb_ff = {1e15 * inputs.csb:.1f}")
    print(f"gsb_ms = {1e3 * inputs.gsb:.3f}")
    print(f"channel_lag_ps = {-1e12 * inputs.cm / inputs.g1:.3f}")
    print(f"input_misfit = {inputs.misfit:.4f}")
    print(f"cascode_gain = {report['cascode'].gain:.4f}")
    print(f"cascode_tau_ps = {1e12 * report['cascode'].tau:.3f}")
    output = report["output"]
    print(f"cc_pf = {1e12 * output.cc:.3f}")
    print(f"ro_ohm = {output.ro:.2f}")
    print(f"rout_ohm = {output.rout:.1f}")
    print(f"cout_ff = {1e15 * output.cout:.1f}")
    print(f"output_misfit = {output.misfit:.4f}")
    print(f"mixer_ms = {1e3 * report['mixer'].g:.4f}")
    print(f"mixer_ff = {1e15 * report['mixer'].c:.1f}")
    print(f"decoupling_pf = {1e12 * supply.c:.2f}")
    print(f"decoupling_ohm = {1 / supply.g:.2f}")
    print(f"decoupling_misfit = {supply.misfit:.4f}")
    for code in CODES:
        own, whole = report["tanks"][code]
        print(f"tank_pf_{code} = {1e12 * own.c:.4f}")
        print(f"tank_ohm_{code} = {1 / own.g:.1f}")
        print(f"tank_ghz_{code} = {whole.resonance_hz / 1e9:.4f}")
        print(f"tank_q_{code} = {whole.q:.3f}")
    print(f"tank_step_ff = {1e15 * report['capacitance'].step:.2f}")
    print(f"tank_code_misfit_ff = {1e15 * report['capacitance'].worst:.2f}")
    for (dbm, *_), compression in zip(sweep[1:], third.compression):
        print(f"transistor_gain_moved_pct_{-dbm:.0f}dbm = {100 * compression:.4f}")
    print(f"g3_over_g1 = {third.ratio:.4g}")
    print(f"g3 = {parameters['g3']:.4g}")

    # the model card that a receiver bench can load, for this corner and these codes
    (folder / "model_card.spice").write_text(
        f"* cumin_lna_model at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, written by benches/model.py\n"
        + card(parameters) + "\n")

    # the model against the transistors
    transistor_gain = report["transistor_gain_db"]
    modelled_gain = model_gain(bench, parameters)
    print(f"transistor_gain_db = {transistor_gain:.3f}")
    print(f"model_gain_db = {modelled_gain:.3f}")
    print(f"gain_error_db = {abs(modelled_gain - transistor_gain):.3f}")

    # compression, then two tones well under it
    gains = model_sweep(bench, parameters)
    p1db = model.compression_point(MODEL_SWEEP_DBM, gains)
    print(f"model_p1db_dbm = {p1db:.2f}")
    intercepts = [model_two_tone(bench, parameters, p1db - backoff, f"model_two_tone_{backoff:.0f}")
                  for backoff in BACKOFF_DB]
    slope = ((intercepts[0].im3_dbv - intercepts[1].im3_dbv) / (BACKOFF_DB[1] - BACKOFF_DB[0]))
    print(f"two_tone_dbm = {p1db - BACKOFF_DB[0]:.2f}")
    print(f"im3_slope = {slope:.3f}")
    print(f"iip3_dbm = {intercepts[0].dbm:.3f}")

    if args.transistors:
        levels = np.arange(-30.0, p1db + 6.0, 2.0)
        transistor_sweep = bench.power_sweep(result.cap, result.bias, levels)
        gains_db = [20 * math.log10(abs(out) / (model.available_amplitude(dbm) / 2))
                    for dbm, out, *_ in transistor_sweep]
        for dbm, gain in zip(levels, gains_db):
            print(f"transistor_tone_gain_db_{-dbm:.0f}dbm = {gain:.3f}")
        print(f"transistor_p1db_dbm = {model.compression_point(levels, gains_db):.2f}")
        transistor = bench.transistor_two_tone(result.cap, result.bias, p1db - BACKOFF_DB[0])
        print(f"transistor_im3_dbv = {transistor.im3_dbv:.2f}")
        print(f"model_im3_dbv = {intercepts[0].im3_dbv:.2f}")
        print(f"transistor_iip3_dbm = {transistor.dbm:.3f}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ExtractionError, trim.TrimError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
