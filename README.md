# cumin-lna

cumin-lna is a 2.4 GHz single-ended cascode low-noise amplifier hard macro on SKY130 for the receiver of a wireless sensor-node chip. An nfet_01v8 common-source device with inductive source degeneration drives a cascode and a parallel tank, whose voltage is AC-coupled to the passive mixer. A current mirror biases the input device from a 100 uA reference. A 4-bit current DAC trims that bias and a 3-bit switched MIM bank tunes the tank, and a tester sets both codes once per part. The coils Lg, Ls and Ld are lumped models outside the macro. The core is sized by an NSGA-II search with ngspice as its evaluator.

```
 RF port --> Lg --> rfin  +--------------------------+  out --> mixer switch pair
 (50 ohm)                 |        lna_core          |
                          |  Cdc, M1, M2, Rq, Cc, Ro |  tank --> Ld --> vdd
                          +--------------------------+    |
                            ^            |                +-- lna_bank <-- cap2..cap0
                            |          source --> Ls --> vss
                        lna_bias
                            ^
 iref --> lna_dac ----------+
            ^
        bias3..bias0
```

## Results

Every figure below comes from `signoff run signoff/lna.toml` on the schematic with estimated wire loads and an estimated 5 ohm of gate and input wiring resistance. No block is drawn yet, so nothing here is extracted. Binding rows are taken after the trim, which runs at 27 C and 1.8 V with the corner's process, and the codes are then held at the corner's temperature and supply.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 2.44 GHz, v(out)/v(port) (dB) | 13 min | 20.11 | 20.18 | 20.73 | 20.54 |
| NF at 2.44 GHz (dB) | 4.5 max | 2.60 | 3.08 | 2.09 | 2.02 |
| NF at typical, stretch (dB) | 3.0 max | 2.60 | | | |
| worst S11, 2.40 to 2.48 GHz (dB) | -8 max | -13.51 | -12.87 | -13.35 | -13.17 |
| least mu_load, 0.1 to 10 GHz | 1.05 min | 1.108 | 1.095 | 1.099 | 1.128 |
| least mu_source, 0.1 to 10 GHz | 1.05 min | 1.082 | 1.077 | 1.080 | 1.085 |
| gain peak (GHz) | 2.40 to 2.48 | 2.440 | 2.449 | 2.447 | 2.446 |
| widest bank step (MHz) | 80 max | 66.2 | 67.6 | 67.5 | 63.4 |
| narrowest bank step, 30 mismatch samples (MHz) | 0 min | 44.2 | | | |
| supply power (mW) | 16 max at tt | 10.14 | 8.55 | 8.10 | 15.47 |
| transient gain, default codes (dB) | 13 min | 20.11 | | | |
| transient gain after trim (dB) | 13 min | 20.11 | 20.17 | 20.73 | 20.54 |
| trim codes (cap, bias) | | 3, 8 | 1, 8 | 1, 8 | 5, 15 |
| IIP3 from the model (dBm) | -14 min | not built | | | |
| model gain error (dB) | 1.0 max | not built | | | |

The least mu_source sits at 0.1 GHz at every corner. The ff_cold part reads 1 dB under the design gain at trim, because its resistor corner lowers Rq, so it takes bias code 15 and its power rises to 15.5 mW at 1.98 V. In the `function` run at tt, M1 carries 5.31 mA against 5.00 mA for N times the DAC's nominal current. Open items, with their reasons, are listed in `signoff/pending`.

## Setting up and running

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off tool. The Python packages are pinned in `requirements.txt` and are installed into `.venv` by the first `make` call.

```
make signoff    # the main job: signoff run signoff/lna.toml
make check      # the tests: pytest, then signoff run on every configuration, then signoff/pending
```

`bash .ci/run` installs the system packages and runs `make check`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Other targets are `make optimize`, which reruns the sizing and rewrites `runs/front.csv` and `runs/front.png`, and `make test`, which runs pytest alone.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, -40 to 85 C |
| `rfin` | input | RF input, DC-blocked on chip, to Lg and the RF port |
| `source` | inout | M1 source, to Ls and vss |
| `tank` | inout | cascode drain and tank node, to Ld and vdd |
| `out` | output | mixer input, AC-coupled, held at vss through Rout |
| `iref` | input | 100 uA reference current into the pin |
| `bias3` to `bias0` | input | bias DAC code, static CMOS levels, default 8 |
| `cap2` to `cap0` | input | bank code, static CMOS levels, default 3 |

## Blocks

| Block | File | Contents |
|---|---|---|
| `lna_core` | `spice/lna_core.spice` | Cdc 5 pF, M1 and M2 at 396 um in 150 fingers of 2.64 um, Rq 260 ohm, Cc 1.5 pF, Ro 30 ohm, Rout 1 kOhm |
| `lna_bias` | `spice/lna_bias.spice` | PMOS mirror, MB of 3 fingers under a replica of M2 (N = 50), Rb 0.75 kOhm, 20 pF decoupling |
| `lna_dac` | `spice/lna_dac.spice` | diode of 24 units, fixed 16 units, binary cells of 1, 2, 4 and 8 units at Iref/24 |
| `lna_bank` | `spice/lna_bank.spice` | fixed 1.08 pF, binary branches of 1, 2 and 4 units of 102 fF with 29 um switches and 150 kOhm pull-ups |
| top level | `spice/cumin_lna.spice` | the four blocks, the estimated gate resistance and the estimated wire loads of each block |

The coils are Lg = 6.2 nH and Ls = 0.51 nH at Q 15 and Ld = 2.2 nH at Q 10 (`benches/fixtures.spice`). The DAC gives Iref (16 + code)/24, so code 8 gives the nominal 5 mA in M1 and code 15 gives 129 % of it.

## Sizing

`lna/optimize.py` runs NSGA-II (`lna/nsga2.py`) from a first population spread around the inductive-degeneration design of `lna/analytic.py`. It searches W1, Ls, Lg, Ld and the core current, minimises NF and power and maximises gain, under Lg + Ls of 15 nH or less, S11 of -10 dB or better across the band and gain from 13 to 22 dB. The front is in `runs/front.csv` and `runs/front.png`, and the core takes row 18, the point nearest 20 dB with the least NF. The front's figures come from the sizing circuit at tt, which has an ideal bias, the planned 1.5 kOhm Rb and a tank recentred for every point, so they differ from the signed-off results above (Rb is now 0.75 kOhm).

## Trim

`lna/trim.py` is the tester's procedure. It sees the part only through gain readings at a few frequencies, taken as v(out) over half the source's open-circuit voltage with the mixer in place.

1. At cap 3 and bias 8, gain is read at 2.34, 2.44 and 2.54 GHz and a parabola is fitted to 1/|G|^2. A fit whose curvature is not positive is refused.
2. The cap code moves by the fitted offset over the nominal 70 MHz step, at most twice. Where the offset is still over 25 MHz, the neighbouring code is read too and the code whose peak is nearest 2.44 GHz is kept.
3. The reading at 2.44 GHz carries the mixer and baseband correction with a tolerance of 0.5 dB. Bias code 8 is kept when the reading is within the tolerance of the design gain of 21.1 dB (the reading at tt and code 8 on the schematic). Otherwise the lowest code that reaches it is set, or code 15.
4. The part fails, with its reason, when no cap code puts the peak within 2.40 to 2.48 GHz or when the reading stays under 13 dB plus the tolerance.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| `function` | deck `benches/function.sp` | power-up transient at the default codes with a -40 dBm tone, gain, power, M1's current against N times the DAC current, settling |
| `bank` | deck `benches/bank.sp` | gain peak at each cap code, widest and narrowest step, span |
| `trim` | command `benches/trim.py` | the trim, then AC, noise, S-parameters and a power-up transient at the chosen codes |

The S-parameter ports sit at the `rfin` and `out` pins with Ls and Ld in place. mu is printed at 0.1, 1 and 10 GHz and at the four extreme code pairs. NF is taken from `.noise` with the source resistor noiseless and T0 = 290 K.

## Documents

`doc/design_review.rst` keeps the design review's cases and what covers each. `doc/failures.rst` keeps the design failures met so far, with cause and fix.
