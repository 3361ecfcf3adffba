# cumin-lna datasheet

cumin-lna is a 2.4 GHz single-ended cascode low-noise amplifier hard macro on SKY130 for the receiver of a wireless sensor-node chip. An nfet_01v8 common-source device (M1) with inductive source degeneration drives a cascode (M2) into a parallel tank, and the tank voltage is AC-coupled to a passive mixer. A current mirror biases M1 from a 100 uA reference, a 4-bit current DAC trims that bias, and a 3-bit switched MIM bank tunes the tank. A tester sets both codes once per part. The coils Lg, Ls and Ld sit outside the macro. The macro contains no logic, so no logic bench or digital flow applies.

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

![lna_top layout](lna_top.png)

The drawn top cell `lna_top` is 275 by 343 um and holds the core, the DAC and the bank. The bias mirror `lna_bias` is used as its schematic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `rfin` | input | RF input, DC-blocked on chip by 10 pF, to Lg |
| `source` | inout | M1's source, to Ls and the board ground |
| `tank` | inout | cascode drain and tank node, to Ld and vdd |
| `out` | output | mixer input, AC-coupled, held at vss through 1 kOhm |
| `iref` | input | 100 uA reference current into the pin |
| `bias3` to `bias0` | input | bias DAC code, static CMOS levels, default 8 |
| `cap2` to `cap0` | input | bank code, static CMOS levels, default 3 |

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current | 100 uA, drawn from vdd |
| largest in-band input | -20 dBm available |
| start-up | about 450 ns at ss_cold, where a power-up transient on the schematic put M1 within 0.01 % of its final current from 450 ns (`doc/failures.rst`); in the sign-off run (extracted) M1's current moves 0.002 % at most between the two halves of 500 to 600 ns |
| load | passive-mixer switch pair, two nfet_01v8 of 10/0.15 um with gates at vdd |

At the largest in-band input and 1.98 V no drain of M1, M2 or a bank switch sees more than 1.762 V against its source or gate (ff_cold, `stress` bench of the sign-off run, extracted).

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 5.6 nH, Q 15 at 2.44 GHz | from the RF port to `rfin` |
| Ls | 0.8 nH, Q 15 | from `source` to the board ground |
| Ld | 2.2 nH, Q 10 | from `vdd` to `tank` |
| package | 1 nH and 0.3 ohm in series with each of `vdd` and `vss` | one bond wire each |

The tank current returns to the board through the `vss` bond wire, so at 2.44 GHz the macro's vss moves by about half of M1's gate voltage. Every figure below includes that package.

## Performance

The figures come from `make signoff` (`signoff run signoff/lna.toml`) on this design. The transistor rows run on the extraction of `lna_top` (Magic, capacitance only) with `lna_bias` on its schematic and M1's calculated gate resistance of 2.8 ohm, which signoff labels "on the schematic" because `lna_bias` is not drawn. The IIP3 rows come from the Verilog-A model, whose parameters the `model` bench takes from the same extraction at each corner. Every row is after the trim, at the codes that the trim chose.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| corner (process, supply, temperature) | | tt, 1.8 V, 27 C | ss, 1.62 V, 85 C | ss, 1.62 V, -40 C | ff, 1.98 V, -40 C | |
| trim codes (cap, bias) | | 3, 8 | 2, 8 | 2, 8 | 4, 8 | `trim` |
| voltage gain at 2.44 GHz (dB) | 13 min | 19.41 | 19.46 | 19.86 | 19.15 | extracted, `trim` |
| NF at 2.44 GHz (dB) | 4.5 max | 2.50 | 2.97 | 1.95 | 2.00 | extracted, `trim` |
| NF at typical, stretch (dB) | 3.0 max | 2.50 | | | | extracted, `trim` |
| worst S11, 2.40 to 2.48 GHz (dB) | -8 max | -12.04 | -12.50 | -12.98 | -11.72 | extracted, `trim` |
| least mu_load, 0.1 to 10 GHz | 1.05 min | 1.109 | 1.095 | 1.100 | 1.128 | extracted, `trim` |
| least mu_source, 0.1 to 10 GHz | 1.05 min | 1.070 | 1.062 | 1.064 | 1.078 | extracted, `trim` |
| gain peak (GHz) | 2.40 to 2.48 | 2.443 | 2.411 | 2.409 | 2.467 | extracted, `trim` |
| widest bank step (MHz) | 80 max | 53.0 | 59.4 | 58.0 | 44.0 | extracted, `bank` |
| supply power (mW) | 16 max at tt | 9.88 | | | | extracted, `trim` |
| IIP3, tones at 2.440 and 2.445 GHz (dBm) | -14 min | 1.45 | 1.46 | 1.72 | 1.21 | model, `model` |
| IIP3, stretch (dBm) | -10 min | 1.45 | 1.46 | 1.72 | 1.21 | model, `model` |
| model gain error at 2.44 GHz (dB) | 1.0 max | 0.151 | 0.075 | 0.039 | 0.239 | model against extracted, `model` |
| transient gain after trim (dB) | 13 min | 19.28 | 19.28 | 19.68 | 19.06 | extracted, `trim` |
| M1's current against 50 times the DAC output (%) | 3 max | 0.61 | 0.97 | 1.32 | 1.01 | extracted, `mirror` |
| bias settling, 500 to 600 ns (%) | 0.1 max | 0.0008 | 0.0020 | 0.0018 | 0.0004 | extracted, `trim` |
| largest device voltage at 1.98 V (V) | 1.98 max | 1.713 | 1.658 | 1.719 | 1.762 | extracted, `stress` |

Gain is v(out) over v(port), with `port` at the output of the 50 ohm source. NF is taken from `.noise` with the source resistor noiseless and T0 = 290 K. mu follows Edwards and Sinsky with ports at `rfin` and `out`. IIP3 is in available dBm per tone from the worse third-order product. Power is vdd times the mean supply current of a power-up transient, the reference current included.

### Curves

![gain at each bank code](gain_codes.png)

![NF and S11 across the band](nf_s11.png)

![mu from 0.1 to 10 GHz](mu.png)

![two-tone output spectrum of the model](two_tone.png)

![M1's current against the bias code](bias_current.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the output folders of the last `make signoff`, and each names its bench and corners. The two-tone spectrum is the model's at tt in the sign-off run, with each tone at -29.5 dBm, 20 dB under the model's compression point.

## Trim

The tester reads gain through the receiver's own mixer and baseband at a fixed LO offset, because an analyser on `out` would load the tank. Readings are taken at 27 C and 1.8 V. `lna/trim.py` holds the procedure.

1. At cap 3 and bias 8, gain is read at 2.24, 2.44 and 2.64 GHz, and a parabola is fitted to 1/|G|^2 in linear units against ln f. A fit whose curvature is not positive is refused. The peak range is the lowest to the highest vertex when every reading is off by up to 0.2 dB, widened by 6 MHz on each side.
2. The cap code moves by the fitted peak offset over the nominal 70 MHz step, at most twice. While the nearest peak is still over 25 MHz from 2.44 GHz or its range reaches out of the band, the neighbouring code toward 2.44 GHz is read too, up to four codes. Of the codes whose range lies in the band, the one whose peak is nearest 2.44 GHz is kept.
3. Bias code 8 is kept while the reading at 2.44 GHz lies from 12.5 to 20.0 dB. Under the floor the bias steps up, and over the ceiling down, to the code that the slope between code 8 and the end code predicts, checked one code at a time.
4. The codes are written to the pins and held.

| Test limit | Value | Result |
|---|---|---|
| peak range at the chosen cap code | within 2.40 to 2.48 GHz | part fails |
| error of any gain reading | 0.2 dB or less | the peak range no longer holds |
| gain reading at 2.44 GHz | 12.5 dB or more after the bias step | part fails |
| fit curvature of 1/\|G\|^2 | positive | fit refused, next code |

The gain reading is taken against half the source's open-circuit voltage and in the sign-off run (extracted) it read 2.4 dB under the gain of the Performance table at tt. In the sign-off run the gain at every corner stood 1.86 to 2.95 dB over the room reading at the same codes, so the floor holds 13 dB. In the sign-off run, which used the earlier fit at 2.34, 2.44 and 2.54 GHz without the peak range, a trim took three to nine readings.

## Power at each bias code

Supply power at each DAC code, cap code 3, no RF input, from the operating point of the `mirror` bench in the sign-off run (extracted `lna_top`), reference current included. The DAC gives Iref (16 + code)/24 into the mirror, and M1 carries 50 times the DAC output.

| Bias code | tt (mW) | ss_hot (mW) | ss_cold (mW) | ff_cold (mW) | M1 at tt (mA) |
|---|---|---|---|---|---|
| 0 | 6.70 | 5.94 | 5.77 | 7.52 | 3.33 |
| 1 | 7.10 | 6.29 | 6.12 | 7.96 | 3.53 |
| 2 | 7.50 | 6.64 | 6.46 | 8.40 | 3.74 |
| 3 | 7.89 | 7.00 | 6.80 | 8.84 | 3.94 |
| 4 | 8.29 | 7.35 | 7.15 | 9.28 | 4.15 |
| 5 | 8.69 | 7.70 | 7.49 | 9.72 | 4.35 |
| 6 | 9.08 | 8.06 | 7.83 | 10.16 | 4.55 |
| 7 | 9.48 | 8.41 | 8.17 | 10.60 | 4.76 |
| 8 | 9.87 | 8.76 | 8.51 | 11.04 | 4.96 |
| 9 | 10.27 | 9.11 | 8.85 | 11.48 | 5.16 |
| 10 | 10.66 | 9.46 | 9.19 | 11.92 | 5.36 |
| 11 | 11.06 | 9.81 | 9.53 | 12.36 | 5.57 |
| 12 | 11.45 | 10.16 | 9.87 | 12.80 | 5.77 |
| 13 | 11.84 | 10.51 | 10.21 | 13.23 | 5.97 |
| 14 | 12.24 | 10.86 | 10.55 | 13.67 | 6.17 |
| 15 | 12.63 | 11.21 | 10.88 | 14.11 | 6.38 |

## Bank

Gain peak at each cap code with bias code 8, from the `bank` bench of the sign-off run (extracted). Codes are binary, cap0 the least significant bit.

| Cap code | tt (GHz) | ss_hot (GHz) | ss_cold (GHz) | ff_cold (GHz) |
|---|---|---|---|---|
| 0 | 2.595 | 2.528 | 2.524 | 2.634 |
| 1 | 2.542 | 2.469 | 2.466 | 2.593 |
| 2 | 2.489 | 2.411 | 2.409 | 2.549 |
| 3 | 2.443 | 2.361 | 2.359 | 2.510 |
| 4 | 2.395 | 2.310 | 2.308 | 2.467 |
| 5 | 2.354 | 2.267 | 2.266 | 2.431 |
| 6 | 2.314 | 2.226 | 2.224 | 2.395 |
| 7 | 2.279 | 2.189 | 2.187 | 2.362 |

## Mismatch and crossings

Thirty fixed-seed mismatch samples at tt (sign-off run, extracted) give these worst figures. Every bank code lowers the peak by 35.5 MHz or more, every bias code raises M1's current by 2.82 % or more, and M1's current at code 8 spreads by a sigma/mean of 0.034. Five samples through the whole trim (`make trim-samples`, `runs/trim_samples.txt`, run while MB's degeneration was 21.5 ohm) all chose cap 3 and bias 8, with peaks from 2.4419 to 2.4443 GHz.

The shortest benches were run at the crossings of the ranges on the extraction (`make crossings`, `runs/crossings.txt`): slow and cold at 1.62 V, fast and hot at 1.62 and 1.98 V, and the passives at both ends against typical and extreme transistors. Every row is met there. The mirror error comes closest to its row, 2.15 % against 3 % at ss, 1.62 V and -40 C.

## Behavioural model

`model/lna.va` is the LNA from `rfin` to `out` in Verilog-A, for receiver simulations where the transistors are too slow. It has the same pins as the macro except the code and reference pins, and it takes the same external coils, package and source. The bank code is a parameter, and the bias code is the one at which the parameters were taken.

| Part | Parameters | Taken from |
|---|---|---|
| input | rg, cin, cdc, gb, cpg, cgs, csb | AC runs of the transistors with the RF port and then a current into `source` driving |
| M1 | g1, cm, gsb | the same runs, at the source node |
| third order | g3 | the transistors' gain at -26 and -20 dBm against -40 dBm, in 50-period transients |
| cascode | acas, tcas | tank currents of the same runs |
| tank | ct0, ctstep, gp0, gpstep | a current into `tank` at each bank code, less Ld, the output network and M1 |
| output | cc, ro, rout, cout | a current into `out` with the tank shorted, 0.1 to 10 GHz |
| mixer | gmix, cmix | a detached copy of the mixer pair |
| supply | gdec, cdec | a current between `vdd` and `vss`, less the bond wires and the model without decoupling |

Every voltage is taken against the macro's own vss. The drain current is g1 vgs + cm dvgs/dt - gsb v(source) + g3 vgs^3, and it reaches the tank through a first-order lag. In the sign-off run the fits explain the block runs of the extraction to 1.5 to 3.1 % (input) and 2.6 to 3.0 % (supply), and the tank's capacitance lies within 5.2 fF of a straight line in the code.

To use it, compile the model and load it before the netlist is read:

```
openvaf model/lna.va -o lna.osdi          # or make build/osdi/lna.osdi
echo "osdi lna.osdi" >> .spiceinit
```

```
nlna rfin source tank out vdd vss lna_model
.model lna_model cumin_lna_model rg=2.8 cin=80.7f cdc=10.59p gb=1.026m cpg=230.0f cgs=473.1f csb=387.2f
+ g1=57.94m cm=-289.2f gsb=14.39m g3=-0.4362 acas=0.9865 tcas=9.110p cap_code=3 ct0=1.503p
+ ctstep=88.79f gp0=4.546m gpstep=47.4u cc=1.595p ro=29.64 rout=1001 cout=0 gmix=236.2u
+ cmix=150.6f gdec=73.40m cdec=24.93p
```

These are the tt parameters of the sign-off run. The `model` bench writes the card for each corner into its run folder as `model_card.spice`. Set `gmix` and `cmix` to 0 when a mixer is connected to `out`. The model is linear apart from g3, has no noise and no DC operating point of its own, and holds for inputs up to its compression point.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| input 1 dB compression, transistors (dBm) | -8.22 | -7.83 | -8.75 |
| input 1 dB compression, model (dBm) | -9.56 | -9.43 | -9.94 |
| IIP3, transistors (dBm) | 1.29 | 1.38 | 0.95 |
| IIP3, model (dBm) | 1.45 | 1.46 | 1.21 |
| IM3 slope of the model (dB/dB) | 3.015 | 3.014 | 3.017 |

These come from `make two-tone` (`runs/two_tone.txt`), where the transistors on the extraction run the same two tones as the model, 20 dB under the model's compression point, and a compression sweep in 2 dB steps. The two intercepts differ by 0.09 to 0.25 dB. The model compresses 1.2 to 1.6 dB early because its single cubic term, fitted 12 to 18 dB under the transistors' compression, keeps growing where the transistors' higher-order terms and their rising average current hold the gain up. The model is therefore pessimistic near compression and agrees in the small-signal region where IIP3 is taken.

## Known limits

| Limit | Reason |
|---|---|
| `lna_bias` is not drawn | its figures are on its schematic inside the extracted top cell |
| extraction is capacitance only | coils stay lumped outside the macro |
| the model holds one bias code | it is taken at the trimmed bias code of each corner |
