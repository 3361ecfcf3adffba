# cumin-lna

cumin-lna is a 2.4 GHz single-ended cascode low-noise amplifier hard macro on SKY130 for the receiver of a wireless sensor-node chip. An nfet_01v8 common-source device with inductive source degeneration drives a cascode and a parallel tank, whose voltage is AC-coupled to the passive mixer. A current mirror biases the input device from a 100 uA reference. A 4-bit current DAC trims that bias and a 3-bit switched MIM bank tunes the tank, and a tester sets both codes once per part. The coils Lg, Ls and Ld are lumped models outside the macro. The core is sized by an NSGA-II search with ngspice as its evaluator. A differential version of the same core for a double-balanced mixer, `cumin_lna_diff` (configuration `lna_diff`), is built on the schematic and described under [Differential version](#differential-version).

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

The table is written by `doc/results.py` (`make results`) from `spec/values.csv` of the last `signoff run signoff/lna.toml` (`make signoff`), which ended `SIGNOFF PASS`. Each cell is the worst figure at that corner over its samples and bench parameters. The transistor rows run on the extraction of the drawn top cell `lna_top` (Magic, capacitance only), with `lna_bias` on its schematic beside it and M1's calculated gate resistance of 2.8 ohm in series at `rfin` and the pin routes' estimated inductance and resistance. Because `lna_bias` is not drawn, signoff labels every figure 'on the schematic'. The IIP3 and model rows come from the Verilog-A model, whose parameters the `model` bench takes at each corner from block runs of the same extraction. Binding rows are taken after the trim, which runs at 27 C and 1.8 V with the corner's process, and the codes are then held at the corner's temperature and supply.

<!-- results: written by doc/results.py from signoff run signoff/lna.toml at 05fed56; edit the script, not the table -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| voltage gain from the input port to the mixer input at 2.44 GHz | 13 dB min | 21.09 | 21.27 | 21.74 | 21.03 |
| noise figure at 2.44 GHz from .noise with a 50 ohm source at 290 K | 4.5 dB max | 2.561 | 3.034 | 2.018 | 2.043 |
| noise figure at 2.44 GHz at typical | 3 dB max, stretch | 2.561 |  |  |  |
| worst input reflection from 2.40 to 2.48 GHz | -8 dB max | -11.84 | -11.71 | -11.91 | -11.56 |
| least mu_load from 0.1 to 10 GHz | 1.05 min | 1.108 | 1.095 | 1.099 | 1.128 |
| least mu_source from 0.1 to 10 GHz | 1.05 min | 1.071 | 1.064 | 1.066 | 1.078 |
| frequency of the peak of the gain against the available source voltage, as the tester reads it | 2.4 to 2.48 GHz | 2.444 | 2.453 | 2.454 | 2.455 |
| widest move of the gain peak between adjacent capacitor codes | 80 MHz max | 61.63 | 63.76 | 63.17 | 57.74 |
| narrowest move of the gain peak between adjacent capacitor codes, each code lowering the peak, over fixed-seed mismatch samples | 0 MHz min | 38.62 |  |  |  |
| supply power with bias, DAC and reference current | 16 mW max | 9.903 |  |  |  |
| input third-order intercept for tones at 2.440 and 2.445 GHz, from the model | -14 dBm min | 2.922 | 2.716 | 3.024 | 2.784 |
| input third-order intercept, stretch limit, from the model | -10 dBm min, stretch | 2.922 | 2.716 | 3.024 | 2.784 |
| difference between the model's and the transistors' voltage gain at 2.44 GHz | 1 dB max | 0.290 | 0.273 | 0.123 | 0.383 |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit at its default codes | 13 dB min | 20.91 |  |  |  |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit | 13 dB min | 20.89 | 21.11 | 21.57 | 20.84 |
| least reach of the end codes' peaks beyond 2.44 GHz, code 0 above and code 7 below, which covers a tolerance of +-3 % on Ld | 1.5 % min | 7.211 | 3.149 | 3.148 | 2.673 |
| tester's verdict on the part, 1 when the trim built for readings that agree within 0.1 dB puts the whole range of the chosen code's peak within 2.40 to 2.48 GHz | 1 min | 1.000 | 1.000 | 1.000 | 1.000 |
| least mu_source from 0.1 to 10 GHz over cap codes 0 and 7 with bias codes 0 and 15 | 1.05 min | 1.068 | 1.062 | 1.064 | 1.075 |
| largest departure of the tank capacitance that the model bench extracts at each bank code from the straight line in the code that the model assumes | 58 fF max | 4.280 | 4.310 | 4.330 | 4.220 |
| M1's current against 50 times the DAC output read in the PMOS diode, worst of codes 0, 8 and 15, with Ls's dc resistance at either end of 0.05 to 1 ohm | 3 % max | 0.142 | 1.314 | 1.450 | 1.604 |
| least rise of M1's current from one bias code to the next, over fixed-seed mismatch samples | 0 % min | 2.833 |  |  |  |
| spread of M1's current at bias code 8 over fixed-seed mismatch samples of the DAC, the mirror and M1 | 0.05 max | 0.0481 |  |  |  |
| drift of M1's current between the two halves of the transient's window, 500 to 600 ns | 0.1 % max | 0.0030 | 0.0291 | 0.0450 | 0.0008 |
| M1's share of the output noise less Rb's, at 2.44 GHz after trim | 0 % min | 5.280 | 11.74 |  |  |
| largest distance of a code pin from the rail that drives it through 1 kOhm against the macro's own pull, 5 % of the lowest supply | 80 mV max | 11.32 | 8.966 | 9.512 | 14.49 |
| largest distance of an open code pin from the rail of its default code, bias 8 and cap 3 | 80 mV max | 0.0003 | 0.0003 | 0.0003 | 0.0003 |
| largest drain-source or drain-gate voltage on M1, M2 and the bank switches with a -20 dBm tone at 2.44 GHz, at the highest supply | 1.98 V max | 1.782 | 1.713 | 1.777 | 1.829 |
<!-- end of results -->

The trim chose cap 3 at tt, cap 1 at ss_hot and ss_cold and cap 5 at ff_cold, and bias code 8 at every corner, and the tester's verdict passed the part at every corner (`trim_pass`). The mirror row runs with Ls's DC resistance at 0.05 and at 1 ohm, and M1's current moves by 12.3 to 18.1 %/V with the supply over the four corners (`mirror` bench, `supply_sensitivity_pct_per_v`).

The tank sits lowest and highest at skewed process against the passives, outside the four corners. `signoff/lna_reach.toml` runs the `bank` bench alone at those two crossings and at fs, 1.98 V, -40 C with the resistors low and the capacitors high, where an earlier bank had no reach left above 2.44 GHz, and holds `bank_reach` and `bank_step` there (extracted `lna_top`, `lna_bias` on its schematic).

<!-- crossings: written by doc/results.py from signoff run signoff/lna_reach.toml at 05fed56; edit the script, not the table -->
| Crossing | Code 0 (GHz) | Code 7 (GHz) | Widest step (MHz) | Narrowest step (MHz) | Reach beyond 2.44 GHz (%) |
|---|---|---|---|---|---|
| fs, 1.62 V, 85 C, res low, cap high | 2.487 | 2.139 | 61.2 | 38.0 | 1.94 |
| fs, 1.98 V, -40 C, res low, cap high | 2.498 | 2.147 | 61.2 | 38.6 | 2.39 |
| sf, 1.98 V, -40 C, res high, cap low | 2.758 | 2.399 | 62.3 | 39.3 | 1.68 |
<!-- end of crossings -->

`runs/crossings.txt` holds the shortest benches at every crossing of the ranges (`make crossings`, at a9fe0d0), where every row is met. The bank's reach comes closest to its row there, 1.68 % against 1.5 % at sf, 1.98 V, -40 C with the resistors high and the capacitors low.

Open items, with their reasons, are listed in `signoff/pending`.

## Setting up and running

The project needs ngspice 45, OpenVAF (`openvaf`, which compiles `model/lna.va` into `build/osdi/lna.osdi`), Magic, Netgen and KLayout with its Python module, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off tool. The Python packages are pinned in `requirements.txt` and are installed into `.venv` by the first `make` call. The layouts are drawn by `$PYTHON_EXE` (default `/opt/eda/bin/python3`), which must import `klayout.db`. The LEF abstract is read back from the GDS by `lna/lef.py`, which runs in `.venv` with the pinned `klayout` package.

```
make signoff    # the main job: the layouts, then signoff run signoff/lna.toml
make check      # the tests: pytest, the two model configurations side by side, every other configuration, then signoff/pending
```

One bench at one corner, with the venv on PATH for the command benches, is `make sim BENCH=trim CORNER=ss_cold` (output in `build/sim/trim_ss_cold`). `CONFIG` and `SAMPLES` choose another configuration and a mismatch run.

`bash .ci/run` installs the system packages and runs `make check`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. On a clean clone of commit 3cbd8fa with an empty HOME, `bash .ci/run` took 1342 s on this machine. The two model configurations ran side by side: `lna` took 1185 s (spec 964 s, faults 221 s) and `lna_diff` 920 s (spec 899 s, faults 21 s), each from its own signoff log in `build/check/`. `lna_reach`'s spec check took 24 s and `lna_diff_reach`'s 16 s, and pytest ran 339 cases and 4 listed misses.

Longer runs stay out of CI and record their results in `runs/`:

| Target | Run | Record |
|---|---|---|
| `make optimize` | NSGA-II sizing on the product's netlists, about 30 min on 4 workers | `runs/front.csv`, `runs/front.png` |
| `make crossings` | `mirror`, `bank` and `function` at the crossings of the ranges, the skewed process corners against the passives among them | `runs/crossings.txt` |
| `make crossings-diff` | the same benches of the differential version, on the schematic | `runs/crossings_diff.txt` |
| `make trim-errors` | the trim over the swept part shapes under reading errors of 0.02 to 0.2 dB, about 25 min on 4 workers | `runs/trim_reading_error.txt` |
| `make trim-errors-diff` | the differential part shapes from their own runs on the schematic, then the trim's differential profile over them under the same reading errors | `tests/cases/trim_shapes_diff.csv`, `runs/trim_reading_error_diff.txt` |
| `make trim-samples` | the trim over five fixed-seed mismatch samples at tt | `runs/trim_samples.txt` |
| `make two-tone` | the transistors' compression sweep and two-tone run beside the model's, at tt, ss_hot and ff_cold, about 10 min | `runs/two_tone.txt` |
| `make plots` | the datasheet's curves from the last `make signoff` | `doc/*.png` |
| `make results-diff` | the differential results table from the last `signoff run signoff/lna_diff.toml` | `README.md` |
| `make layout` | the GDS of every drawn cell into `build/gds`, and the LEF abstract of `lna_top` into `build/lef` | |

## Ports

| Pin | Direction | Edge | Layer | Description |
|---|---|---|---|---|
| `vdd` | supply | bottom and top | met5 | 1.62 to 1.98 V, -40 to 85 C |
| `vss` | supply | bottom, and left between `source` and `cascode` | met5 | ground |
| `rfin` | input | left | met3 | RF input, DC-blocked on chip, to Lg and the RF port; the figures assume no pad or ESD capacitance here, and such capacitance must be tuned out with Lg |
| `source` | inout | left | met5 | M1 source, to Ls and the board ground |
| `tank` | inout | top | met5 | cascode drain and tank node, to Ld, whose supply end lands on the macro's `vdd` on the die, never on the board supply (see the application circuit) |
| `out` | output | right | met4 | mixer input, AC-coupled, held at vss through Rout |
| `iref` | input | right and bottom | met2 | 100 uA reference current into the pin |
| `bias3` to `bias0` | input | bottom | met2 | bias DAC code, static CMOS levels, held at 8 by pulls of about 150 kOhm when open |
| `cap2` to `cap0` | input | bottom | met2 | bank code, static CMOS levels, held at 3 by pulls of about 150 kOhm when open |
| `gate`, `cascode`, `idac` | inout | left, left, bottom | met4, met5, met2 | M1's gate, M2's gate and the DAC output, where `lna_bias` joins `lna_top` until it is drawn inside it |

`rfin` and `gate` lie on the plates of Cdc, so each has a defined landing of 2 by 10 um at the left edge, drawn as a pin shape, and the LEF abstract gives that landing alone as the pin and the rest of the plate as obstruction. The RF and bias pins (`rfin`, `gate`, `source`, `tank`, `out`, `cascode`, `iref`, `idac`) are `USE ANALOG` in the LEF.

The largest in-band input is -20 dBm. At that level and 1.98 V no drain of M1, M2 or a bank switch sees more than 1.98 V against its source or gate (the `device_voltage` row); a `stress` run on the schematic at ff_cold with a -10 dBm tone, before the bias was reworked, gave 2.27 V on M2.

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 5.6 nH at 2.44 GHz, Q 15 there, 0.1 ohm at DC | from the RF port to `rfin` |
| Ls | 0.8 nH at 2.44 GHz, Q 15, 0.1 ohm at DC | from `source` to the board ground |
| Ld | 2.2 nH at 2.44 GHz, Q 10, 0.1 ohm at DC, +-3 % | from the macro's `vdd` on the die to `tank`: an on-die coil, or a coil with its own connection to the `vdd` pad, counted in Ld; never from the board supply through the `vdd` bond wire |
| package | 1 nH and 0.3 ohm in series with each of `vdd` and `vss` | one bond wire each |
| load | passive-mixer switch pair, two nfet_01v8 of 10/0.15 um | gates at vdd, each switch's far side held by 20 kOhm with 50 fF to vss |

Every bench of `signoff/lna.toml` reaches the macro through this package model (`benches/drivers.spice`) and lands Ld's supply end on the macro's `vdd`, on the die side of the `vdd` bond wire; the drawn cells' own benches (`benches/*_cell.sp`) have an ideal supply and no package, and those of the core and the top cell land Ld on the cell's `vdd`. Returned to the board supply through that bond wire, Ld puts both bond wires in the tank's loop, because the tank's capacitance returns at the die's `vss`, and the amplifier misses S11, mu and the gain peak and is not stable. The differential version is benched with its coils at the board supply, under [Differential version](#differential-version). The coils are given by their inductance at 2.44 GHz, which a part's self-resonance raises above its nominal value (a 5.6 nH 0402 part that self-resonates near 5 GHz reads about 7.35 nH at 2.44 GHz), so they are chosen from their measured data at 2.44 GHz. The coil model (`spice/coil.spice`) reads its inductance at 2.44 GHz alone, and up to 2 r/w more below the band. It has the stated Q at 2.44 GHz, but only its DC resistance carries the DC current. The rest of its loss sits across a skin-effect branch with its corner at 1.22 GHz, so the loss falls towards the DC resistance below the band. An 0402 coil of a few nH reads about 0.1 ohm and a gold bond wire of about a millimetre some 0.05 ohm, and the bias holds its mirror error for any Ls DC resistance from 0.05 to 1 ohm.

## Blocks

| Block | File | Contents |
|---|---|---|
| `lna_core` | `spice/lna_core.spice`, `layout/lna_core.py` | Cdc 10 pF, M1 and M2 at 396 um in 150 fingers of 2.64 um, Rq 900 ohm, Cc 1.5 pF, Ro 30 ohm, Rout 1 kOhm, 5 pF on `cascode`, 20 pF and a damped 40 pF of supply decoupling |
| `lna_dac` | `spice/lna_dac.spice`, `layout/lna_dac.py` | diode of 24 units, fixed 16 units, binary cells of 1, 2, 4 and 8 units at Iref/24, in a common-centroid array with a dummy ring, and a 150 kOhm high_po pull on each code pin |
| `lna_bank` | `spice/lna_bank.spice`, `layout/lna_bank.py` | fixed 0.92 pF, binary branches of 1, 2 and 4 units of 99 fF with 28.2 um switches, each plate held at vdd/2 by 150 kOhm to each rail, and a 150 kOhm pull on each code pin |
| `lna_top` | `spice/lna_top.spice`, `layout/lna_top.py` | the three drawn blocks, joined |
| `lna_bias` | `spice/lna_bias.spice` | PMOS mirror at L = 2 um, MB of 6 fingers of M1 (N = 25) with its source on the `source` pin, a replica of M2, the `cascode` node, Rb 1.2 kOhm, 10 pF decoupling, 5 pF from MB's gate to the `source` pin behind 450 ohm, and 260 ohm from the stack leg's and the replica's drains to MB's gate; not drawn |
| top level | `spice/cumin_lna.spice` | `lna_top`, `lna_bias`, M1's calculated gate resistance (2.8 ohm), the pin routes' estimated inductance and resistance with the core's source trunk, and the wire loads of `lna_bias` with the follow capacitor's bottom plate (46 fF on the source node) |

The DAC gives Iref (16 + code)/24, so code 8 gives the nominal 5 mA in M1 and code 15 gives 129 % of it. MB's source joins M1's at the `source` pin, so both see the same drop across Ls whatever the coil's DC resistance, and no resistor is fitted to it. The source pin swings with the input, so MB's gate is tied to it through 5 pF and follows it at RF, and MB does not rectify the swing. The PMOS stack leg and the replica's drains reach MB's gate through 260 ohm, so that their capacitance does not hang on the degeneration node above the band, where mu_source has the least margin. The resistor carries no DC current and costs no headroom. In the sign-off run the bias settles within 0.045 % between the two halves of 500 to 600 ns after power-up (ss_cold, `trim` bench), and mu_source at the extreme codes is 1.062 or more (`mu_source_extreme_codes` row). The cascode leg's PMOS keeps only 35 mV over its saturation voltage at code 15, ss_cold and 1.62 V (a scratch operating point on the extracted deck).

M1 and M2 in `lna_core`, and MB, its replica and the cascode diode in `lna_bias`, are written finger by finger, as the extraction has them. M1 and M2 are typed out by `spice/fingers.py`. The kit shifts a device's threshold at the corners by its total width, so one nf=150 device does not carry what 150 single fingers carry. In the design review's run it carried 8.3 % more at ss_hot and 13.7 % more at ss_cold, but 10.4 % less at ff_cold.

The code pulls hold an open pin at its default level to well under a millivolt (`pins` bench, `pin_default` row). A driver of 1 kOhm overrides a pull at either level within 14.5 mV of its rail at every corner (`pin_override` row), drawing 14.5 uA at ff_cold. With every pin driven against its pull the pulls draw 201 uW at ff_cold and 1.98 V, which the power budget carries on top of the 9.9 mW at tt.

Rq of 900 ohm gives the tank a loaded Q of 3.3 at code 3 in the `model` bench's fit at tt (2.4 with the former 260 ohm), because a narrower response lets the trim place the peak from fewer and less exact readings. The gain rose to about 21 dB, under the 22 dB ceiling of the plan. The bank spans 7.3 % above 2.44 GHz and 7.2 % below at tt, 14.4 % in all, against the specification's span of about +-11 %. It is centred over the corners and the crossings of the ranges, not over the corners alone, because the tank sits lowest at fs, 1.62 V, 85 C with the resistors low and the capacitors high and highest at sf, 1.98 V, -40 C with the resistors high and the capacitors low, 10.9 to 12.1 % apart. Code 0 must reach 1.5 % above 2.44 GHz at the lowest and code 7 1.5 % below at the highest, for a tolerance of +-3 % on Ld, so code 0 sits at least 15.5 % above code 7. Seven binary steps over that span are 38 to 64 MHz over the corners against the 80 MHz limit (`bank_step` row), because binary weighting makes the steps near code 0 about 1.5 times those near code 7. Steps of 40 MHz or less would need a fourth bit or a smaller spread of the tank, and the trim is built for the steps that the reach leaves. The reach left beyond 2.44 GHz (`bank_reach` row) is 7.2 % at tt, 3.1 % at the ss corners and 2.7 % at ff_cold, and 1.7 to 2.4 % at the kept crossings.

## Layout

The top cell is 275 by 342 um (94,066 um2 in `signoff run signoff/lna_top.toml`). The bank sits against the core's tank trunk, and the DAC sits beside the core's vss plate, away from the RF nodes. M1 and M2 are three mirrored row pairs of 50 fingers with an end dummy in each row, and M1's fingers are contacted at their top end alone, which gives the input its loss above 5 GHz. A p+ tap ring with two middle bars surrounds M1 and M2, and every bar carries met1 with contacts along its length, tied to the vss strap. M1's gate straps cross the ring's left bar on met2, and the right bar lies beyond the cascode trunk. A met1 network estimate puts the farthest point of the ring about 17 ohm from the strap. The DAC's code pulls sit in a row above its array, and the bank's code pulls beside its plate pulls under the switch row. Each drawn block has its own configuration of kind analog with one row (`signoff/lna_core.toml`, `lna_dac.toml`, `lna_bank.toml`, `lna_top.toml`), and `signoff/lna.toml` simulates every binding row on the extraction of `lna_top` (capacitance only) with `lna_bias` on its schematic. `lna/lef.py` writes a LEF abstract of `lna_top` from its GDS at `make layout` (`build/lef/lna_top.lef`), with each pin on the labelled metal of its net and all other metal as obstruction, and the lef check of `signoff/lna_top.toml` judges it. Every pin lies on the cell's edge. The routes from the core to `source`, `tank` and `out` are drawn on met4 and met5, so the extraction holds their capacitance, and `spice/cumin_lna.spice` carries their estimated series inductance and resistance (78 pH and 0.55 ohm on `source` with the core's own source trunk of 27 um, 10 % of Ls, 41 pH and 0.28 ohm on `tank`, 48 pH and 0.42 ohm on `out`). Rq is drawn 15 um long on its 5.73 um body, where the extraction reads 915 ohm. `tank` leaves at the top beside the bank, because a route to the left edge lowered the tank by 2.5 % and left the bank 1.1 % of reach at ss_hot.

## Sizing

`lna/optimize.py` runs NSGA-II (`lna/nsga2.py`) from a first population spread around the inductive-degeneration design of `lna/analytic.py`. Each candidate is typed into copies of the product's netlists by instance name and measured with the benches' environment and the NF and S11 code of `lna/rf.py`, at tt, bias code 8 and cap code 3. It searches W1, Ls, Lg, Ld, the core current and the tank's loaded Q, minimises NF and power and maximises gain, under Lg + Ls of 15 nH or less, S11 of -10 dB or better across the band and gain from 13 to 22 dB. The recorded front (`runs/front.csv`, 1968 points, 46 rows) was run on the schematic with the coils and the 5 ohm gate estimate of that time (Lg 6.2 nH, Ls 0.51 nH). There it read the core as the `trim` bench did, 20.488 dB and 2.557 dB. Row 26 dominates the core by 0.03 dB of NF and 1 mW, at -10.55 dB of S11 against -14.2 dB, and the drawn core was kept for its S11 margin. The coils were then retuned on the extraction (see `doc/failures.rst`). The front predates the raise of Rq from 260 to 900 ohm for the trim and was not run again.

## Trim

`lna/trim.py` is the tester's procedure. It sees the part only through gain readings at a few frequencies, taken as v(out) over half the source's open-circuit voltage with the mixer in place, at 27 C and 1.8 V. It is built for readings that agree within 0.1 dB: each within 0.05 dB of an error common to them, of any size. The common error may differ from one cap code to the next, because each code's fit has a level of its own.

1. A cap code is read at bias 8 at 1.90, 2.20, 2.44, 2.50, 2.70 and 3.00 GHz, on both flanks of the response, and the gain's physical shape is fitted to the readings in dB: a level, the tank as a parallel resonance with its Q, the input as the second-order low-pass of its series resonance on Cgs with its Q, and a fixed tilt of f^-1.4 from the output coupling and the coils. A fit is refused when a reading lies further off the shape than readings within the tolerance can leave, or when the shape lies outside what this design takes.
2. The peak is the fitted shape's peak, corrected by the residuals with the weights of the readings whose sum of magnitudes is least (a small linear programme). Its range is 0.05 dB times that sum, widened by 1.5 MHz under and 3.5 MHz over for the fit's own offset, which on the extracted curves of the corners and crossings reads from 2.8 MHz low to 0.8 MHz high in a code's own fit and from 3.0 MHz low to 0.1 MHz high in the joint fit.
3. The search starts at cap 3 and moves by the fitted offset over the step, 70 MHz at first and then the step measured between two fits, at most three times. While the nearest peak lies over 25 MHz from 2.44 GHz or its range reaches out of the band, the neighbouring code toward 2.44 GHz is read too, up to four codes.
4. The codes read are then fitted together, with the tank's Q and the input network shared and each code's level and tank resonance its own. Each code keeps the overlap of its own range and its range from the joint fit, and is refused where they do not overlap.
5. Of the codes whose range lies within 2.40 to 2.48 GHz, the one whose peak is nearest 2.44 GHz is kept. Bias code 8 is kept while the reading at 2.44 GHz lies from 12.5 to 22.5 dB. Under the floor the bias steps up, and over the ceiling down, to the code that the slope between code 8 and the end code predicts, checked one code at a time.
6. The part fails, with its reason, when no cap code's range lies within the band or when the reading stays under the floor.

The `trim` bench prints the readings taken (`trim_points`), the peak and its range, the room peak of the chosen code from a fine AC run, and the verdict (`trim_pass`, a row at every corner). In the sign-off run the trim took 6 readings at tt and 18 at the other corners, and the room peak of the chosen code lay inside its range at every corner, with the fit from 0.1 to 2.0 MHz low (`trim_fit_offset_mhz`). From 27 C and 1.8 V to the corner the peak then moved by -4.5 to +6.1 MHz (`peak_drift_mhz`). The verdict is taken at room temperature, and the `peak` row holds the drifted peak in the band at every corner. A corner's gain stood 2.03 to 2.93 dB over the room reading, so the floor keeps 13 dB.

`make trim-errors` (`tests/trim_errors.py`) runs the trim over 702 part shapes: the bank bench's curves of the landed design at the four corners and 14 crossings, fitted with the trim's shape (`tests/cases/make_trim_shapes.py`, `tests/cases/trim_shapes_design.csv`), each scaled in frequency from -1.5 to +1.5 % for Ld's tolerance and with its input moved by -5, 0 and +5 % for Lg's tolerance and Cgs over the corners. The errors are every sign pattern over the six frequencies, a tilt both ways, ripples across frequency and seeded random draws, each reading within half the spread of an error common to them. A good part has a code whose true peak lies within 30 MHz of 2.44 GHz. These are the counts in `runs/trim_reading_error.txt`, from lna/trim.py at 967c63f.

| Spread of the readings | Cases | Passed out of band | Good parts refused | Two or more codes off |
|---|---|---|---|---|
| 0.02 dB | 54756 | 0 | 356 of 54132 (0.66 %) | 0 |
| 0.05 dB | 54756 | 0 | 359 of 54132 (0.66 %) | 0 |
| 0.1 dB, as built | 54756 | 0 | 509 of 54132 (0.94 %) | 0 |
| 0.2 dB | 54756 | 299 | 17420 of 54132 (32.2 %) | 9797 |

The parts still refused at 0.1 dB are those whose nearest code peaks 25 to 30 MHz from 2.44 GHz, at the bank's end codes and the widest steps. With exact readings 3 of 694 good parts are refused, each at code 0 some 28 MHz high with its input 5 % low, and one of them stays in `tests/test_trim_errors.py` as a listed miss. Beyond 0.1 dB the procedure is not built to hold, and at 0.2 dB it passes parts out of band; those cases are listed in the record, and the first fixed and the first rippled one stay in `tests/test_trim_errors.py` as listed misses. Three procedures were swept at 0.1 dB on the landed design: the shape fit with least-squares weights and an allowance of 3 and 4 MHz refused 4.01 % of good parts, the allowance narrowed to the landed design's offsets 2.59 %, and the least-sum weights with the joint fit 0.94 %.

## Model

`model/lna.va` is the LNA from `rfin` to `out` in Verilog-A, compiled by OpenVAF, with the same pins as the macro apart from the code and reference pins. The `model` bench trims the transistors at each corner, takes the model's parameters from small-signal block runs and a short power sweep of the extraction at the chosen codes (`lna/model.py`), and compares the model's gain at 2.44 GHz with the transistors'. IIP3 comes from the model's two-tone transient at 2.440 and 2.445 GHz, 20 dB under its own compression point, over a 200 ns window that holds whole periods of both tones. `make two-tone` runs the same two tones on the transistors of the extraction, where IIP3 reads 2.27, 2.15 and 1.72 dBm at tt, ss_hot and ff_cold against the model's 2.92, 2.72 and 2.78 dBm (`runs/two_tone.txt`, at 85548ce). The datasheet gives the parameters and how to load them.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| `function` | deck `benches/function.sp` | power-up transient with the code pins left open, so at the codes that the pulls hold, with a -40 dBm tone, gain, power, settling |
| `bank` | deck `benches/bank.sp` | gain peak at each cap code, widest and narrowest step, span |
| `trim` | command `benches/trim.py` | the trim, then AC, noise with Rb's and M1's shares, S-parameters and a power-up transient at the chosen codes |
| `mirror` | deck `benches/mirror.sp` | M1's current at every bias code against 50 times the DAC output read in the PMOS diode, at Ls DC resistances of 0.05 and 1 ohm, and M1's supply sensitivity |
| `pins` | deck `benches/pins.sp` | every code pin driven through 1 kOhm against its pull (bias 7, cap 4), each pin's distance from its rail, the pull current and power, and the open pins' distance from their default levels with M1's current |
| `stress` | deck `benches/stress.sp` | largest drain-source and drain-gate voltages of M1, M2 and the bank switches with a -20 dBm tone |
| `model` | command `benches/model.py` | the trim, block runs at the chosen codes, the Verilog-A model's parameters, its gain against the transistors' and its compression and two-tone runs |

The S-parameter ports sit at the `rfin` and `out` pins with Ls and Ld in place. mu is printed at 0.1, 1 and 10 GHz and at the four extreme code pairs. NF is taken from `.noise` with the source resistor noiseless and T0 = 290 K.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must fail its check. The figures are from the fault runs of the last `make signoff`, on the extraction.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/mb_fingers.patch` | MB's sixth finger left out, so M1 runs a fifth over its ratio | `mirror_error` at every corner and both Ls DC resistances, 17.3 to 20.5 % against 3 % (configuration `lna`) |
| `tests/faults/bank_bit_order.patch` | bank code pins wired in reverse bit order, in the layout and the schematic alike | `bank_step` at every corner, 217 to 231 MHz against 80 MHz (entry `bank_bit_order_steps`), and `model_tank_linearity` at every corner, 211 to 284 fF against 58 fF (entry `bank_bit_order_model`, a figure of the `model` bench) |
| `tests/faults/bank_drain_via.patch` | via stacks from the bank switches' drains to their plates left out | LVS (configuration `lna_bank`) |

The model assumes that the tank's capacitance is linear in the bank code. At the steepest point of the loaded tank 58 fF off that line spends half of the model's 1 dB of gain accuracy, so `model_tank_linearity` judges the model's own validity. On the clean design the tank lies within 4.3 fF of its line. In the design review's run with the reversed bit order, `model_gain` read 0.14 dB at tt and 0.25 dB at ff_cold, within its limit, so that row alone does not catch the slip.

## Differential version

`cumin_lna_diff` is the same core made differential, for a receiver whose mixer is double-balanced. Two halves of the core, each at 3.5 mA, share one cascode node and one supply decoupling, and each drives its own tank and output. The RF port stays a 50 ohm single-ended source, and a lumped LC lattice balun on the board turns it into a balanced drive of 100 ohm, so that each half sees 50 ohm. Gain is read as `out_p - out_n` against the port's available voltage, NF and S11 at the single-ended port with the balun in place, and mu on the differential-mode and common-mode two-ports between the `rfin` and `out` pin pairs. Nothing of it is drawn yet, so every figure below comes from the schematic with the wire loads that `spice/cumin_lna_diff.spice` estimates from the single-ended extraction, and the behavioural model is not built.

```
 RF port --> balun --> Lg_p --> rfin_p +------------ cumin_lna_diff (schematic) -------------+
 (50 ohm)   (board) \-> Lg_n --> rfin_n |  lna_diff_core: half p | half n --> out_p, out_n --> mixer quad
                                        |  source_p, source_n --> Ls_p, Ls_n --> board ground  |
                                        |  tank_p, tank_n --> Ld_p, Ld_n --> board supply      |
                                        |  lna_diff_bank across tank_p and tank_n <-- cap2..cap0
                                        |  lna_diff_bias (one Rb a gate), lna_dac <-- bias3..bias0
                                        +-------------------------------------------------------+
```

### Ports

The pins are those of the single-ended macro, with `rfin`, `source`, `tank` and `out` each split into a `_p` and an `_n` pin.

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, -40 to 85 C, one bond wire each |
| `rfin_p`, `rfin_n` | input | RF inputs, DC-blocked on chip, to Lg_p and Lg_n and the balun |
| `source_p`, `source_n` | inout | each half's M1 source, to its own Ls and the board ground |
| `tank_p`, `tank_n` | inout | each half's tank, to its own Ld and the board supply |
| `out_p`, `out_n` | output | mixer inputs, AC-coupled, held at vss through Rout |
| `iref` | input | 100 uA reference current into the pin |
| `bias3` to `bias0` | input | bias DAC code, held at 8 by pulls when open |
| `cap2` to `cap0` | input | bank code, held at 3 by pulls when open |

### Application circuit and bench

| Part | Value | Note |
|---|---|---|
| balun | lumped LC lattice, L = 4.61 nH at Q 15, C = 0.92 pF at Q 100 | 50 ohm single-ended to 100 ohm balanced at 2.44 GHz, `benches/balun.spice` |
| Lg_p, Lg_n | 8.6 nH at 2.44 GHz, Q 15, 0.1 ohm at DC | from each balun output to its `rfin` pin |
| Ls_p, Ls_n | 0.8 nH at 2.44 GHz, Q 15, 0.1 ohm at DC | from each `source` pin to the board ground |
| Ld_p, Ld_n | 2.2 nH at 2.44 GHz, Q 10, 0.1 ohm at DC | from the board supply to each `tank` pin |
| package | 1 nH and 0.3 ohm on each of `vdd` and `vss` | as for the single-ended macro |
| load | double-balanced passive mixer, four nfet_01v8 of 10/0.15 um | one diagonal pair on and the other off, one LO phase, each IF node held by 20 kOhm with 50 fF to vss |

The balun's own bench (`ngspice -b benches/balun.sp`, run by `tests/test_mixed_mode.py`, ideal capacitors with their loss resistors and the coil model) prints 0.461 dB of insertion loss at 2.44 GHz (0.465 dB at worst over the band), 175.6 degrees between its outputs, and 0.29 dB of amplitude imbalance at the band edges. The loss adds to the NF. With all four mixer switches on, the two outputs are joined through the IF nodes: a scratch AC run of the first circuit's schematic at tt (cap 3, bias 8) read 10.1 dB where the one-phase load reads 24.9 dB.

### Blocks

| Block | File | Contents |
|---|---|---|
| `lna_diff_core` | `spice/lna_diff_core.spice` | two halves of `lna_core`, each with M1 and M2 of 105 fingers of 2.64 um (0.7 of the single-ended W1) at 3.5 mA, Cdc 10 pF, Rq 900 ohm, Cc 1.5 pF, Ro 30 ohm and Rout 1 kOhm, one 1.25 pF cascode decoupling, which carries only the common mode, and the single-ended supply decoupling |
| `lna_diff_bank` | `spice/lna_diff_bank.spice` | 4 x 11.665 um fixed MIMs on each tank, whose bottom plates are joined and reach vss through 36 ohm, and binary branches of 1, 2 and 4 unit pairs (6.91 um unit, series switch of 13.82 um, unit) between `tank_p` and `tank_n`, each plate held at vdd/2 when off and pulled to vss by a 1 um shunt switch when on |
| `lna_diff_bias` | `spice/lna_diff_bias.spice` | the single-ended bias with MB split into 3 fingers in each M1 row (N = 35), each half's MB gate following its own source through 2.5 pF, the replica of M2 as 5 fingers in each M2 row, Rc 3.9 kOhm, 5 pF on the Rbs' shared node and one Rb of 1.2 kOhm to each gate |
| `lna_dac` | `spice/lna_dac.spice` | the single-ended DAC |
| top level | `spice/cumin_lna_diff.spice` | the four blocks and one labelled group of estimated wire loads a block |

The fixed capacitors' shared bottom plate carries no differential current, so its 36 ohm damps the common mode alone. Without it the tanks' capacitance returns at the die's vss while their coils return at the board supply, and a scratch four-port run of the first circuit's schematic at ss_cold read a common-mode mu_load of 0.016 at 2.08 GHz (`doc/failures.rst`). The series switch sits at the differential virtual ground, so each tank sees one unit a code, as in the single-ended bank, and the shunt switches give it its full gate drive. MB and the replica sit inside the rows of M1 and M2 between grounded-gate dummies, and every finger of M1, M2, MB and the replica carries the sa, sb and sd of its place in its row.

### Results

The table is written by `doc/results.py --differential` (`make results-diff`) from `spec/values.csv` of the last `signoff run signoff/lna_diff.toml`. Every figure is from the schematic with estimated wire loads. Each cell is the worst figure at that corner over its samples and bench parameters. Rows whose bench is not built read "not built" and stand in `signoff/pending`.

<!-- diff_results: written by doc/results.py from signoff run signoff/lna_diff.toml at e6a0d8f, schematic; edit the script, not the table -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| voltage gain from the single-ended input port, through the balun, to the differential mixer input at 2.44 GHz | 13 dB min | 25.68 | 25.54 | 26.57 | 25.95 | `trim` |
| noise figure at the single-ended input port, balun included, at 2.44 GHz from .noise with a 50 ohm source at 290 K | 4.5 dB max | 3.435 | 3.877 | 2.737 | 2.899 | `trim` |
| noise figure at 2.44 GHz at typical | 3 dB max, stretch | 3.435 |  |  |  | `trim` |
| worst reflection at the single-ended input port, balun included, from 2.40 to 2.48 GHz | -8 dB max | -20.14 | -21.26 | -19.35 | -18.33 | `trim` |
| least mu_load of the differential-mode two-port from 0.1 to 10 GHz | 1.05 min | 1.108 | 1.095 | 1.099 | 1.128 | `trim` |
| least mu_source of the differential-mode two-port from 0.1 to 10 GHz | 1.05 min | 1.079 | 1.069 | 1.073 | 1.093 | `trim` |
| frequency of the peak of the gain against the available source voltage, as the tester reads it | 2.4 to 2.48 GHz | 2.447 | 2.444 | 2.445 | 2.422 | `trim` |
| widest move of the gain peak between adjacent capacitor codes | 80 MHz max | 68.34 | 67.55 | 67.85 | 68.37 | `bank` |
| narrowest move of the gain peak between adjacent capacitor codes, each code lowering the peak, over fixed-seed mismatch samples | 0 MHz min | 44.81 |  |  |  | `bank` |
| supply power with bias, DAC and reference current | 16 mW max | 13.54 |  |  |  | `trim` |
| input third-order intercept for tones at 2.440 and 2.445 GHz, from the model | -14 dBm min | not built | not built | not built | not built | `model` |
| input third-order intercept, stretch limit, from the model | -10 dBm min, stretch | not built | not built | not built | not built | `model` |
| difference between the model's and the transistors' voltage gain at 2.44 GHz | 1 dB max | not built | not built | not built | not built | `model` |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit at its default codes | 13 dB min | 25.65 |  |  |  | `function` |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit | 13 dB min | 25.65 | 25.48 | 26.52 | 25.80 | `trim` |
| tester's verdict on the part, 1 when the trim built for readings that agree within 0.1 dB puts the whole range of the chosen code's peak within 2.40 to 2.48 GHz | 1 min | 1.000 | 1.000 | 1.000 | 1.000 | `trim` |
| least mu_load of the common-mode two-port between the rfin and out pin pairs from 0.1 to 10 GHz | 1.05 min | 1.108 | 1.095 | 1.099 | 1.128 | `trim` |
| least mu_source of the common-mode two-port between the rfin and out pin pairs from 0.1 to 10 GHz | 1.05 min | 1.061 | 1.057 | 1.059 | 1.065 | `trim` |
| least mu_source of the differential-mode two-port from 0.1 to 10 GHz over cap codes 0 and 7 with bias codes 0 and 15 | 1.05 min | 1.079 | 1.069 | 1.073 | 1.092 | `trim` |
| least mu_source of the common-mode two-port from 0.1 to 10 GHz over cap codes 0 and 7 with bias codes 0 and 15 | 1.05 min | 1.061 | 1.057 | 1.058 | 1.057 | `trim` |
| drift of both halves' M1 current between the two halves of the transient's window, 500 to 600 ns | 0.1 % max | 0.0025 | 0.0296 | 0.0396 | 0.0001 | `trim` |
| largest drain-source or drain-gate voltage on either half's M1 and M2 and on the bank's series and shunt switches with a -20 dBm tone at 2.44 GHz through the balun, at the highest supply | 1.98 V max | 1.857 | 1.760 | 1.823 | 1.893 | `stress` |
| smaller of Sdc21 and Scd21 under Sdd21 at 2.44 GHz, at the default codes, over fixed-seed mismatch samples | 30 dB min | 41.13 |  |  |  | `modes` |
| least reach of the end codes' peaks beyond 2.44 GHz, code 0 above and code 7 below, which covers a tolerance of +-3 % on Ld | 1.5 % min | 8.251 | 2.944 | 2.999 | 2.623 | `bank` |
| each half's M1 current against 35 times the DAC output read in the PMOS diode, worse half and worst of codes 0, 8 and 15, with each Ls's dc resistance at either end of 0.05 to 1 ohm | 3 % max | 0.226 | 1.394 | 1.677 | 1.739 | `mirror` |
| least rise of both halves' M1 current together from one bias code to the next, over fixed-seed mismatch samples | 0 % min | 3.017 |  |  |  | `mirror` |
| spread of both halves' M1 current together at bias code 8 over fixed-seed mismatch samples of the DAC, the mirror and M1 | 0.05 max | 0.0369 |  |  |  | `mirror` |
<!-- end of diff_results -->

The trim reads `out_p - out_n` through the balun with its differential shape profile (tilt -0.12, input Q up to 8, fit allowance 1.0 MHz under and 1.6 MHz over), fitted to differential runs of the schematic at the four corners and 14 crossings. Bias code 8 is kept while the room reading lies from 14.3 to 28.7 dB. In the run above it chose cap 3 at tt, cap 1 at ss_hot and ss_cold and cap 6 at ff_cold, bias code 8 at every corner, with 6 to 18 readings and its fitted peak 0.58 MHz low to 0.12 MHz high of the true one, and the tester's verdict passed the part at every corner. Over the differential part shapes of the landed bank (`make trim-errors-diff` at 75e140c, 702 shapes from runs of the schematic at 18 corners and crossings, 54756 cases at each tolerance) the trim passed no part out of band at 0.02, 0.05 and 0.1 dB and refused one good part of 51324 at 0.1 dB. At 0.2 dB, twice what it is built for, it passed 109 cases out of band and refused 22.5 % of the good parts (`runs/trim_reading_error_diff.txt`). Codes 13 to 15 pass 16 mW at tt, and the trim steps the bias there only for a part that reads far under the floor, which it then refuses.

The common-mode two-port keeps mu of 1.057 or more at the trimmed codes and at the four extreme code pairs at every corner, and the core's common-mode gain lies 6.8 to 7.0 dB under its differential gain at 2.44 GHz (four-port runs of the trim bench in the run above). Over 30 mismatch samples at tt the smaller of Sdc21 and Scd21 lies 41.7 dB or more under Sdd21 (`mode_conversion`). In the same run Rb's share of the output noise is 26.8 to 35.8 % against M1's 18.0 to 23.8 % at the four corners, so the single-ended row that holds Rb's share under M1's is not carried over, and the stretch NF of 3.0 dB at tt is missed (3.435 dB). `runs/crossings_diff.txt` (`make crossings-diff` at ead2d11, schematic) meets every row at every crossing.

### Benches

One bench at one corner is `make sim CONFIG=signoff/lna_diff.toml BENCH=trim CORNER=tt`.

| Bench | Kind | What it prints |
|---|---|---|
| `function` | deck `benches/diff_function.sp` | power-up transient at the default codes, differential gain, power, settling |
| `bank` | deck `benches/diff_bank.sp` | the differential gain's peak at each cap code, steps, span and reach |
| `trim` | command `benches/trim.py --differential` | the trim on the differential reading, then AC, noise, a four-port run at the chosen codes and the four extreme code pairs (differential- and common-mode mu), and a power-up transient |
| `mirror` | deck `benches/diff_mirror.sp` | each half's M1 current against 35 times the DAC output at every bias code, at Ls DC resistances of 0.05 and 1 ohm |
| `stress` | deck `benches/diff_stress.sp` | largest drain-source and drain-gate voltages of both halves' M1 and M2 and of the bank's series and shunt switches with a -20 dBm tone |
| `modes` | command `benches/modes.py` | a four-port run at the default codes, mode conversion against Sdd21 and common-mode mu, over mismatch samples |

The planted fault `tests/faults/diff_bank_shunt.patch` takes branch 0's shunt switches' gates from `cap1`, and `bank_step` fails at every corner in the fault run of the sign-off run at e6a0d8f (97.6 to 150.6 MHz against 80 MHz). `signoff/lna_diff_reach.toml` holds `bank_reach` and `bank_step` at the three crossings where the tank sits lowest and highest, and `make crossings-diff` runs the shortest differential benches at every crossing of the ranges (`runs/crossings_diff.txt`).

## Documents

`doc/datasheet.md` is the datasheet, with the curves that `doc/plots.py` draws. `doc/design_review.rst` keeps the design review's cases and what covers each. `doc/failures.rst` keeps the design failures met so far, with cause and fix.
