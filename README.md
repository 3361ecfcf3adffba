# cumin-lna

cumin-lna is a 2.4 GHz single-ended cascode low-noise amplifier hard macro on SKY130 for the receiver of a wireless sensor-node chip. An nfet_01v8 common-source device with inductive source degeneration drives a cascode and a parallel tank, whose voltage is AC-coupled to the passive mixer. A current mirror biases the input device from a 100 uA reference. A 4-bit current DAC trims that bias and a 3-bit switched MIM bank tunes the tank, and a tester sets both codes once per part. The coils Lg, Ls and Ld are lumped models outside the macro. The core is sized by an NSGA-II search with ngspice as its evaluator.

```
 RF port --> Lg --> rfin  +------------------ lna_top (drawn) ------------------+
 (50 ohm)                 |  +--------------------------+                      |
                          |  |        lna_core          |--> out --> mixer     |
                          |  |  Cdc, M1, M2, Rq, Cc, Ro |--> tank --> Ld --> vdd
                          |  |  decoupling              |      |               |
                          |  +--------------------------+   lna_bank <-- cap2..cap0
                          |     ^ gate  ^ cascode   source --> Ls --> board ground
                          |     |       |                                      |
                          |  lna_dac --> idac                                  |
                          +-----^---------|-----------------------------------+
                              iref      lna_bias (schematic) <-- bias3..bias0 via lna_dac
```

`lna_top` holds the drawn core, DAC and bank. The bias mirror `lna_bias` stays on its schematic and joins the top cell at `idac`, `gate` and `cascode`.

![lna_top layout](doc/lna_top.png)

## Results

Every figure below comes from `signoff run signoff/lna.toml` (`make signoff`) on the circuits of this commit. The binding rows run on the extraction of the drawn top cell `lna_top` (Magic, capacitance only), with `lna_bias` on its schematic and M1's calculated gate resistance of 2.8 ohm in series at `rfin`. Because `lna_bias` is not drawn, signoff labels these figures 'on the schematic'. The figure in parentheses comes from `signoff sim signoff/lna.toml BENCH --schematic --samples 0` at the same corner, where the three blocks are their schematics with no wire loads. Binding rows are taken after the trim, which runs at 27 C and 1.8 V with the corner's process, and the codes are then held at the corner's temperature and supply.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | 13 min | 19.41 (16.62) | 19.46 (17.00) | 19.86 (17.48) | 19.15 (16.33) |
| NF at 2.44 GHz (dB) | 4.5 max | 2.50 (2.43) | 2.97 (2.82) | 1.95 (1.86) | 2.00 (1.96) |
| worst S11, 2.40 to 2.48 GHz (dB) | -8 max | -12.04 (-11.24) | -12.50 (-10.38) | -12.98 (-10.66) | -11.72 (-11.21) |
| least mu_load, 0.1 to 10 GHz | 1.05 min | 1.109 (1.108) | 1.095 (1.095) | 1.100 (1.099) | 1.128 (1.128) |
| least mu_source, 0.1 to 10 GHz | 1.05 min | 1.070 (1.075) | 1.062 (1.066) | 1.064 (1.070) | 1.078 (1.085) |
| gain peak (GHz) | 2.40 to 2.48 | 2.443 (2.426) | 2.411 (2.462) | 2.409 (2.460) | 2.467 (2.543) |
| widest bank step (MHz) | 80 max | 53.0 (71.9) | 59.4 (75.5) | 58.0 (74.9) | 44.0 (64.5) |
| supply power (mW) | 16 max at tt | 9.88 (9.89) |  |  |  |
| transient gain after trim (dB) | 13 min | 19.28 (16.64) | 19.28 (17.09) | 19.68 (17.56) | 19.06 (16.54) |
| mirror error, codes 0, 8, 15 (%) | 3 max | 0.61 (0.61) | 0.97 (5.73) | 1.32 (6.93) | 1.01 (6.81) |
| bias settling, 500 to 600 ns (%) | 0.1 max | 0.0008 (0.0006) | 0.0020 (0.0013) | 0.0018 (0.0012) | 0.0004 (0.0005) |
| M1's noise share less Rb's (%) | 0 min at tt, ss_hot | 5.78 (6.51) | 12.36 (12.42) |  |  |
| largest device voltage at 1.98 V (V) | 1.98 max | 1.713 | 1.658 | 1.719 | 1.762 |
| trim codes (cap, bias) | | 3, 8 | 2, 8 | 2, 8 | 4, 8 |
| NF at typical, stretch (dB) | 3.0 max | 2.50 (2.43) | | | |
| narrowest bank step, 30 mismatch samples (MHz) | 0 min | 35.5 | | | |
| least bias code step, 30 mismatch samples (%) | 0 min | 2.82 | | | |
| spread of M1's current at code 8, 30 samples (sigma/mean) | 0.05 max | 0.034 | | | |
| transient gain, default codes (dB) | 13 min | 19.28 (16.65) | | | |
| IIP3 from the model (dBm) | -14 min | 1.45 | 1.46 | 1.72 | 1.21 |
| IIP3 from the model, stretch (dBm) | -10 min | 1.45 | 1.46 | 1.72 | 1.21 |
| model gain error at 2.44 GHz (dB) | 1.0 max | 0.151 | 0.075 | 0.039 | 0.239 |

The extraction of `lna_top` (Magic) puts 288 fF of wiring on the tank against 60 fF that the schematic had estimated, and the bank's fixed part was cut for it, so the schematic peaks high and trims to code 7 at tt with less gain. The stress bench reads inner nets by their extracted names, so it has no schematic figure here. The model rows come from the Verilog-A model, whose parameters the `model` bench takes at each corner from block runs of the extraction, and have no schematic figure either. The mirror misses on the schematic, where M1 is one 150-finger device, because the kit's model gives such a device more current at the slow and fast corners than the same fingers apart, as the extraction and `lna_bias` have them (`doc/failures.rst`). Every part keeps bias code 8. `runs/crossings.txt` holds the crossings of the ranges, where every row is met.

Open items, with their reasons, are listed in `signoff/pending`.

## Setting up and running

The project needs ngspice 45, OpenVAF (`openvaf`, which compiles `model/lna.va` into `build/osdi/lna.osdi`), Magic, Netgen and KLayout with its Python module, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off tool. The Python packages are pinned in `requirements.txt` and are installed into `.venv` by the first `make` call. The layouts are drawn by `$PYTHON_EXE` (default `/opt/eda/bin/python3`), which must import `klayout.db`.

```
make signoff    # the main job: the layouts, then signoff run signoff/lna.toml
make check      # the tests: pytest, then signoff run on every configuration, then signoff/pending
```

`bash .ci/run` installs the system packages and runs `make check`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Longer runs stay out of CI and record their results in `runs/`:

| Target | Run | Record |
|---|---|---|
| `make optimize` | NSGA-II sizing on the product's netlists, about 30 min on 4 workers | `runs/front.csv`, `runs/front.png` |
| `make crossings` | `mirror`, `bank` and `function` at the crossings of the ranges | `runs/crossings.txt` |
| `make trim-samples` | the trim over five fixed-seed mismatch samples at tt | `runs/trim_samples.txt` |
| `make two-tone` | the transistors' compression sweep and two-tone run beside the model's, at tt, ss_hot and ff_cold, about 20 min | `runs/two_tone.txt` |
| `make plots` | the datasheet's curves from the last `make signoff` | `doc/*.png` |
| `make layout` | the GDS of every drawn cell into `build/gds` | |

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, -40 to 85 C |
| `rfin` | input | RF input, DC-blocked on chip, to Lg and the RF port |
| `source` | inout | M1 source, to Ls and the board ground |
| `tank` | inout | cascode drain and tank node, to Ld and vdd |
| `out` | output | mixer input, AC-coupled, held at vss through Rout |
| `iref` | input | 100 uA reference current into the pin |
| `bias3` to `bias0` | input | bias DAC code, static CMOS levels, default 8 |
| `cap2` to `cap0` | input | bank code, static CMOS levels, default 3 |

The largest in-band input is -20 dBm. At that level and 1.98 V no drain of M1, M2 or a bank switch sees more than 1.98 V against its source or gate (the `device_voltage` row); a `stress` run on the schematic at ff_cold with a -10 dBm tone, before the bias was reworked, gave 2.27 V on M2.

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 5.6 nH, Q 15 at 2.44 GHz | from the RF port to `rfin` |
| Ls | 0.8 nH, Q 15 | from `source` to the board ground |
| Ld | 2.2 nH, Q 10 | from `vdd` to `tank` |
| package | 1 nH and 0.3 ohm in series with each of `vdd` and `vss` | one bond wire each |
| load | passive-mixer switch pair, two nfet_01v8 of 10/0.15 um | gates at vdd |

Every bench reaches the macro through this package model (`benches/drivers.spice`). The coils are modelled as an inductor with a series resistor of 2 pi f L / Q at 2.44 GHz (`spice/coil.spice`), so Ls's 0.82 ohm also carries M1's DC current.

## Blocks

| Block | File | Contents |
|---|---|---|
| `lna_core` | `spice/lna_core.spice`, `layout/lna_core.py` | Cdc 10 pF, M1 and M2 at 396 um in 150 fingers of 2.64 um, Rq 260 ohm, Cc 1.5 pF, Ro 30 ohm, Rout 1 kOhm, 5 pF on `cascode`, 20 pF and a damped 40 pF of supply decoupling |
| `lna_dac` | `spice/lna_dac.spice`, `layout/lna_dac.py` | diode of 24 units, fixed 16 units, binary cells of 1, 2, 4 and 8 units at Iref/24, in a common-centroid array with a dummy ring |
| `lna_bank` | `spice/lna_bank.spice`, `layout/lna_bank.py` | fixed 0.90 pF, binary branches of 1, 2 and 4 units of 102 fF with 29 um switches, each plate held at vdd/2 by 150 kOhm to each rail |
| `lna_top` | `spice/lna_top.spice`, `layout/lna_top.py` | the three drawn blocks, joined |
| `lna_bias` | `spice/lna_bias.spice` | PMOS mirror at L = 2 um, MB of 6 fingers of M1 (N = 25) on 16.1 ohm, a replica of M2, the `cascode` node, Rb 1.2 kOhm, 20 pF decoupling; not drawn |
| top level | `spice/cumin_lna.spice` | `lna_top`, `lna_bias`, M1's calculated gate resistance (2.8 ohm) and the wire loads of `lna_bias` |

The DAC gives Iref (16 + code)/24, so code 8 gives the nominal 5 mA in M1 and code 15 gives 129 % of it. In a power-up transient on the schematic at ss_cold, M1's current came within 0.01 % of its final value 450 ns after power-up (`doc/failures.rst`), so the transients measure from 500 to 600 ns.

## Layout

The top cell is 275 by 343 um (94,135 um2 in `signoff run signoff/lna_top.toml`). The bank sits against the core's tank trunk, and the DAC sits beside the core's vss plate, away from the RF nodes. M1 and M2 are three mirrored row pairs of 50 fingers with an end dummy in each row, and M1's fingers are contacted at their top end alone, which gives the input its loss above 5 GHz. Each drawn block has its own configuration of kind analog with one row (`signoff/lna_core.toml`, `lna_dac.toml`, `lna_bank.toml`, `lna_top.toml`), and `signoff/lna.toml` simulates every binding row on the extraction of `lna_top` (capacitance only) with `lna_bias` on its schematic.

## Sizing

`lna/optimize.py` runs NSGA-II (`lna/nsga2.py`) from a first population spread around the inductive-degeneration design of `lna/analytic.py`. Each candidate is typed into copies of the product's netlists by instance name and measured with the benches' environment and the NF and S11 code of `lna/rf.py`, at tt, bias code 8 and cap code 3. It searches W1, Ls, Lg, Ld, the core current and the tank's loaded Q, minimises NF and power and maximises gain, under Lg + Ls of 15 nH or less, S11 of -10 dB or better across the band and gain from 13 to 22 dB. The recorded front (`runs/front.csv`, 1968 points, 46 rows) was run on the schematic with the coils and the 5 ohm gate estimate of that time (Lg 6.2 nH, Ls 0.51 nH). There it read the core as the `trim` bench did, 20.488 dB and 2.557 dB. Row 26 dominates the core by 0.03 dB of NF and 1 mW, at -10.55 dB of S11 against -14.2 dB, and the drawn core was kept for its S11 margin. The coils were then retuned on the extraction (see `doc/failures.rst`).

## Trim

`lna/trim.py` is the tester's procedure. It sees the part only through gain readings at a few frequencies, taken as v(out) over half the source's open-circuit voltage with the mixer in place, at 27 C and 1.8 V.

1. At cap 3 and bias 8, gain is read at 2.24, 2.44 and 2.64 GHz and a parabola is fitted to 1/|G|^2 against ln f. A fit whose curvature is not positive is refused. The fit also gives the range in which the peak can lie when every reading is off by up to 0.2 dB, widened by 6 MHz for the fit's own offset from the true peak.
2. The cap code moves by the fitted offset over the nominal 70 MHz step, at most twice. While the nearest peak is still over 25 MHz from 2.44 GHz or its range reaches out of the band, the neighbouring code toward 2.44 GHz is read too, up to four codes. Of the codes whose range lies in the band, the one whose peak is nearest 2.44 GHz is kept.
3. Bias code 8 is kept while the reading at 2.44 GHz lies from 12.5 to 20.0 dB. Under the floor the bias steps up, and over the ceiling down, to the code that the slope between code 8 and the end code predicts, checked one code at a time. In the sign-off run on the extraction, a corner's gain stands 1.86 to 2.95 dB over the room reading, so the floor keeps 13 dB. The ceiling is the reading at tt plus 3 dB.
4. The part fails, with its reason, when no cap code puts the whole range within 2.40 to 2.48 GHz or when the reading stays under the floor.

The gain curve is flat (tank loaded Q about 3.5, input Q about 1.6), so a 0.2 dB reading error moves the fitted peak by up to some 24 MHz at a band edge. Over the swept models of `tests/test_trim.py` with exact readings, every part passed peaks 22.5 MHz or more inside the band, and no part with a code peaking 29 MHz or more inside is refused. `python tests/trim_errors.py` counts the parts passed out of band, the good parts refused and the codes chosen two or more from the best over fixed, tilted and random reading errors (`runs/trim_reading_error.txt`).

## Model

`model/lna.va` is the LNA from `rfin` to `out` in Verilog-A, compiled by OpenVAF, with the same pins as the macro apart from the code and reference pins. The `model` bench trims the transistors at each corner, takes the model's parameters from small-signal block runs and a short power sweep of the extraction at the chosen codes (`lna/model.py`), and compares the model's gain at 2.44 GHz with the transistors'. IIP3 comes from the model's two-tone transient at 2.440 and 2.445 GHz, 20 dB under its own compression point, over a 200 ns window that holds whole periods of both tones. `make two-tone` runs the same two tones on the transistors of the extraction, where IIP3 reads 1.29, 1.38 and 0.95 dBm at tt, ss_hot and ff_cold against the model's 1.45, 1.46 and 1.21 dBm (`runs/two_tone.txt`). The datasheet gives the parameters and how to load them.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| `function` | deck `benches/function.sp` | power-up transient at the default codes with a -40 dBm tone, gain, power, settling |
| `bank` | deck `benches/bank.sp` | gain peak at each cap code, widest and narrowest step, span |
| `trim` | command `benches/trim.py` | the trim, then AC, noise with Rb's and M1's shares, S-parameters and a power-up transient at the chosen codes |
| `mirror` | deck `benches/mirror.sp` | M1's current at every bias code against 50 times the DAC output read in the PMOS diode |
| `stress` | deck `benches/stress.sp` | largest drain-source and drain-gate voltages of M1, M2 and the bank switches with a -20 dBm tone |
| `model` | command `benches/model.py` | the trim, block runs at the chosen codes, the Verilog-A model's parameters, its gain against the transistors' and its compression and two-tone runs |

The S-parameter ports sit at the `rfin` and `out` pins with Ls and Ld in place. mu is printed at 0.1, 1 and 10 GHz and at the four extreme code pairs. NF is taken from `.noise` with the source resistor noiseless and T0 = 290 K.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must fail its check.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/mb_fingers.patch` | MB's sixth finger left out, so M1 runs a fifth over its ratio | `mirror_error` at every corner (configuration `lna`) |
| `tests/faults/bank_bit_order.patch` | bank code pins wired in reverse bit order, in the layout and the schematic alike, which moves the model's tank capacitance at every code | `bank_step` at every corner, 167 to 218 MHz against 80 MHz in the fault run of `make signoff`, extracted (configuration `lna`) |
| `tests/faults/bank_drain_via.patch` | via stacks from the bank switches' drains to their plates left out | LVS (configuration `lna_bank`) |

## Documents

`doc/datasheet.md` is the datasheet, with the curves that `doc/plots.py` draws. `doc/design_review.rst` keeps the design review's cases and what covers each. `doc/failures.rst` keeps the design failures met so far, with cause and fix.
