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

The drawn top cell `lna_top` is 275 by 342 um and holds the core, the DAC and the bank. The bias mirror `lna_bias` is used as its schematic. A LEF abstract of `lna_top` is written into `build/lef/lna_top.lef` by `make layout`.

## Pins

Every pin of `lna_top` lies on the cell's edge. The RF pins leave on the left, with `vss` between `source` and `cascode`, `tank` at the top beside the bank and `out` on the right. `rfin` and `gate` lie on the plates of Cdc, so each has a defined landing of 2 by 10 um at the left edge, which the LEF abstract gives as the whole pin, with the rest of the plate as obstruction. The RF and bias pins are `USE ANALOG` in the LEF.

| Pin | Direction | Edge | Layer | Description |
|---|---|---|---|---|
| `vdd`, `vss` | supply | bottom (`vdd` also top, `vss` also left) | met5 | 1.62 to 1.98 V |
| `rfin` | input | left | met3 | RF input, DC-blocked on chip by 10 pF, to Lg; the figures assume no pad or ESD capacitance here, and such capacitance must be tuned out with Lg |
| `source` | inout | left | met5 | M1's source, to Ls and the board ground |
| `tank` | inout | top | met5 | cascode drain and tank node, to Ld, whose supply end lands on the macro's `vdd` on the die, never on the board supply (see the application circuit) |
| `out` | output | right | met4 | mixer input, AC-coupled, held at vss through 1 kOhm |
| `iref` | input | right and bottom | met2 | 100 uA reference current into the pin |
| `bias3` to `bias0` | input | bottom | met2 | bias DAC code, static CMOS levels, held at 8 by pulls of about 150 kOhm when open |
| `cap2` to `cap0` | input | bottom | met2 | bank code, static CMOS levels, held at 3 by pulls of about 150 kOhm when open |

A driver of 1 kOhm overrides a pull at either level within 14.5 mV of its rail at every corner, drawing up to 14.5 uA (ff_cold). An open pin sits within 0.3 uV of its default level (`pins` bench of the sign-off run, extracted `lna_top`).

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current | 100 uA, drawn from vdd |
| largest in-band input | -20 dBm available |
| start-up | M1's current moves 0.045 % at most between the two halves of 500 to 600 ns after power-up (ss_cold, `trim` bench of the sign-off run, extracted `lna_top` with `lna_bias` on its schematic) |
| load | passive-mixer switch pair, two nfet_01v8 of 10/0.15 um with gates at vdd, each switch's far side held by 20 kOhm with 50 fF to vss; more capacitance there lowers the gain |

At the largest in-band input and 1.98 V no drain of M1, M2 or a bank switch sees more than 1.829 V against its source or gate (ff_cold, `stress` bench of the sign-off run, extracted).

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 5.6 nH at 2.44 GHz, Q 15 there, 0.1 ohm at DC | from the RF port to `rfin` |
| Ls | 0.8 nH at 2.44 GHz, Q 15 there, 0.05 to 1 ohm at DC | from `source` to the board ground |
| Ld | 2.2 nH at 2.44 GHz, Q 10 there, 0.1 ohm at DC, +-3 % | from the macro's `vdd` on the die to `tank`: an on-die coil, or a coil with its own connection to the `vdd` pad, counted in Ld; never from the board supply through the `vdd` bond wire |
| package | 1 nH and 0.3 ohm in series with each of `vdd` and `vss` | one bond wire each |

Each coil is given by its inductance at 2.44 GHz, where a part's self-resonance reads above its nominal value (a 5.6 nH 0402 part that self-resonates near 5 GHz reads about 7.35 nH there), so coils are chosen from their data at 2.44 GHz. The benches model each coil with its inductance and Q at 2.44 GHz, 0.1 ohm at DC and a skin-effect branch between the two, and the model reads more inductance below the band. M1's bias holds its mirror error under 3 % for any DC resistance of Ls from 0.05 to 1 ohm. The bank's end codes leave a reach of 2.7 % or more beyond 2.44 GHz at every corner and 1.7 % or more at the crossings where the tank sits lowest and highest, which covers +-3 % on Ld.

The tank current returns to the board through the `vss` bond wire, so at 2.44 GHz the macro's vss moves by about half of M1's gate voltage. Ld's supply end connects to the macro's `vdd` on the die (an on-die coil, or a coil with its own connection to the `vdd` pad, counted in Ld), as in every bench, and never to the board supply through the `vdd` bond wire. Returned there, Ld puts both bond wires in the tank's loop, because the tank's capacitance returns at the die's `vss`, and the amplifier misses S11, mu and the gain peak and is not stable. Every figure below includes that package.

## Performance

The table is written by `doc/results.py` (`make results`) from the last `make signoff` (`signoff run signoff/lna.toml`), and each cell is the worst figure at its corner. The transistor rows run on the extraction of `lna_top` (Magic, capacitance only) with `lna_bias` on its schematic and M1's calculated gate resistance of 2.8 ohm, which signoff labels "on the schematic" because `lna_bias` is not drawn. The IIP3 rows come from the Verilog-A model, whose parameters the `model` bench takes from the same extraction at each corner. Every row is after the trim, at the codes that the trim chose: cap 3 at tt, cap 1 at ss_hot and ss_cold and cap 5 at ff_cold, with bias 8 at every corner. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Mismatch rows run 30 fixed-seed samples at tt.

<!-- performance: written by doc/results.py from signoff run signoff/lna.toml at 05fed56; edit the script, not the table -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| voltage gain from the input port to the mixer input at 2.44 GHz | 13 dB min | 21.09 | 21.27 | 21.74 | 21.03 | extracted lna_top, lna_bias on its schematic, `trim` |
| noise figure at 2.44 GHz from .noise with a 50 ohm source at 290 K | 4.5 dB max | 2.561 | 3.034 | 2.018 | 2.043 | extracted lna_top, lna_bias on its schematic, `trim` |
| noise figure at 2.44 GHz at typical | 3 dB max, stretch | 2.561 |  |  |  | extracted lna_top, lna_bias on its schematic, `trim` |
| worst input reflection from 2.40 to 2.48 GHz | -8 dB max | -11.84 | -11.71 | -11.91 | -11.56 | extracted lna_top, lna_bias on its schematic, `trim` |
| least mu_load from 0.1 to 10 GHz | 1.05 min | 1.108 | 1.095 | 1.099 | 1.128 | extracted lna_top, lna_bias on its schematic, `trim` |
| least mu_source from 0.1 to 10 GHz | 1.05 min | 1.071 | 1.064 | 1.066 | 1.078 | extracted lna_top, lna_bias on its schematic, `trim` |
| frequency of the peak of the gain against the available source voltage, as the tester reads it | 2.4 to 2.48 GHz | 2.444 | 2.453 | 2.454 | 2.455 | extracted lna_top, lna_bias on its schematic, `trim` |
| widest move of the gain peak between adjacent capacitor codes | 80 MHz max | 61.63 | 63.76 | 63.17 | 57.74 | extracted lna_top, lna_bias on its schematic, `bank` |
| narrowest move of the gain peak between adjacent capacitor codes, each code lowering the peak, over fixed-seed mismatch samples | 0 MHz min | 38.62 |  |  |  | extracted lna_top, lna_bias on its schematic, `bank` |
| supply power with bias, DAC and reference current | 16 mW max | 9.903 |  |  |  | extracted lna_top, lna_bias on its schematic, `trim` |
| input third-order intercept for tones at 2.440 and 2.445 GHz, from the model | -14 dBm min | 2.922 | 2.716 | 3.024 | 2.784 | model, `model` |
| input third-order intercept, stretch limit, from the model | -10 dBm min, stretch | 2.922 | 2.716 | 3.024 | 2.784 | model, `model` |
| difference between the model's and the transistors' voltage gain at 2.44 GHz | 1 dB max | 0.290 | 0.273 | 0.123 | 0.383 | model, `model` |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit at its default codes | 13 dB min | 20.91 |  |  |  | extracted lna_top, lna_bias on its schematic, `function` |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit | 13 dB min | 20.89 | 21.11 | 21.57 | 20.84 | extracted lna_top, lna_bias on its schematic, `trim` |
| least reach of the end codes' peaks beyond 2.44 GHz, code 0 above and code 7 below, which covers a tolerance of +-3 % on Ld | 1.5 % min | 7.211 | 3.149 | 3.148 | 2.673 | extracted lna_top, lna_bias on its schematic, `bank` |
| tester's verdict on the part, 1 when the trim built for readings that agree within 0.1 dB puts the whole range of the chosen code's peak within 2.40 to 2.48 GHz | 1 min | 1.000 | 1.000 | 1.000 | 1.000 | extracted lna_top, lna_bias on its schematic, `trim` |
| least mu_source from 0.1 to 10 GHz over cap codes 0 and 7 with bias codes 0 and 15 | 1.05 min | 1.068 | 1.062 | 1.064 | 1.075 | extracted lna_top, lna_bias on its schematic, `trim` |
| largest departure of the tank capacitance that the model bench extracts at each bank code from the straight line in the code that the model assumes | 58 fF max | 4.280 | 4.310 | 4.330 | 4.220 | model, `model` |
| M1's current against 50 times the DAC output read in the PMOS diode, worst of codes 0, 8 and 15, with Ls's dc resistance at either end of 0.05 to 1 ohm | 3 % max | 0.142 | 1.314 | 1.450 | 1.604 | extracted lna_top, lna_bias on its schematic, `mirror` |
| least rise of M1's current from one bias code to the next, over fixed-seed mismatch samples | 0 % min | 2.833 |  |  |  | extracted lna_top, lna_bias on its schematic, `mirror` |
| spread of M1's current at bias code 8 over fixed-seed mismatch samples of the DAC, the mirror and M1 | 0.05 max | 0.0481 |  |  |  | extracted lna_top, lna_bias on its schematic, `mirror` |
| drift of M1's current between the two halves of the transient's window, 500 to 600 ns | 0.1 % max | 0.0030 | 0.0291 | 0.0450 | 0.0008 | extracted lna_top, lna_bias on its schematic, `trim` |
| M1's share of the output noise less Rb's, at 2.44 GHz after trim | 0 % min | 5.280 | 11.74 |  |  | extracted lna_top, lna_bias on its schematic, `trim` |
| largest distance of a code pin from the rail that drives it through 1 kOhm against the macro's own pull, 5 % of the lowest supply | 80 mV max | 11.32 | 8.966 | 9.512 | 14.49 | extracted lna_top, lna_bias on its schematic, `pins` |
| largest distance of an open code pin from the rail of its default code, bias 8 and cap 3 | 80 mV max | 0.0003 | 0.0003 | 0.0003 | 0.0003 | extracted lna_top, lna_bias on its schematic, `pins` |
| largest drain-source or drain-gate voltage on M1, M2 and the bank switches with a -20 dBm tone at 2.44 GHz, at the highest supply | 1.98 V max | 1.782 | 1.713 | 1.777 | 1.829 | extracted lna_top, lna_bias on its schematic, `stress` |
<!-- end of performance -->

Gain is v(out) over v(port), with `port` at the output of the 50 ohm source. The gain peak (the peak row, the bank tables and the trim) is that of v(out) against half the source's open-circuit voltage, and the peak of v(out) over v(port) lies lower, under 2.40 GHz at ff and 1.62 V: at cap 5 and bias 8 with the passives low, 2.397 GHz at both -40 and 85 C, where the gain peak reads 2.448 and 2.444 GHz (scratch `bank` runs at those two points, extracted `lna_top` with `lna_bias` on its schematic, v(out) over v(port) from the 10 MHz sweep). NF is taken from `.noise` with the source resistor noiseless and T0 = 290 K. mu follows Edwards and Sinsky with ports at `rfin` and `out`. IIP3 is in available dBm per tone from the worse third-order product. Power is vdd times the mean supply current of a power-up transient, the reference current included.

### Curves

![gain at each bank code](gain_codes.png)

![NF and S11 across the band](nf_s11.png)

![mu from 0.1 to 10 GHz](mu.png)

![two-tone output spectrum of the model](two_tone.png)

![M1's current against the bias code](bias_current.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the output folders of the last `make signoff`, and each names its bench and corners. The two-tone spectrum is the model's at tt in the sign-off run, with each tone at -28.0 dBm, 20 dB under the model's compression point.

## Trim

The tester reads gain through the receiver's own mixer and baseband at a fixed LO offset, because an analyser on `out` would load the tank. Readings are taken at 27 C and 1.8 V. `lna/trim.py` holds the procedure.

The procedure is built for readings that agree within 0.1 dB: each within 0.05 dB of an error common to them, of any size. The common error may differ from one cap code to the next.

1. A cap code is read at bias 8 at 1.90, 2.20, 2.44, 2.50, 2.70 and 3.00 GHz, and the gain's physical shape (a level, the tank's resonance and Q, the input's series resonance and Q, and a fixed tilt) is fitted to the readings in dB.
2. The peak's range is the set of peaks that readings within the tolerance allow, from the weights of the readings with the least sum of magnitudes, widened by 1.5 MHz under and 3.5 MHz over for the fit's own offset.
3. Starting at cap 3, the code moves by the fitted offset over the step, at most three times, and while the nearest peak lies over 25 MHz from 2.44 GHz or its range reaches out of the band the neighbouring code toward 2.44 GHz is read too, up to four codes.
4. The codes read are fitted together with a shared tank Q and input network, and each code keeps the overlap of its own range and its joint range.
5. Of the codes whose range lies within 2.40 to 2.48 GHz, the one whose peak is nearest 2.44 GHz is kept. Bias code 8 is kept while the reading at 2.44 GHz lies from 12.5 to 22.5 dB, and otherwise steps by the slope between code 8 and the end code, checked one code at a time.
6. The codes are written to the pins and held.

| Test limit | Value | Result |
|---|---|---|
| spread of the readings of one code about their common error | 0.1 dB or less (each within 0.05 dB) | the peak range no longer holds |
| a reading off the fitted shape | more than readings within the tolerance can leave | fit refused, next code |
| peak range at the chosen cap code | within 2.40 to 2.48 GHz | part fails |
| gain reading at 2.44 GHz | 12.5 dB or more after the bias step | part fails |

A trim takes six readings a code and up to four codes, 24 readings at most, and more when the bias steps. In the sign-off run (extracted) it took 6 readings at tt and 18 at the other corners and passed the part at every corner (`trim_pass` row). The room peak of the chosen code lay inside its range, with the fit 0.1 to 2.0 MHz low, and from 27 C and 1.8 V to the corner the peak moved by -4.5 to +6.1 MHz, which the `peak` row holds in the band.

Over 702 part shapes of the landed design (the bank bench's curves at the corners and 14 crossings, each scaled in frequency by up to +-1.5 % for Ld and with its input moved by up to +-5 %) and fixed, tilted, rippled and seeded random reading errors, the procedure gives these counts (`make trim-errors`, `runs/trim_reading_error.txt`, lna/trim.py at 967c63f). A good part has a code whose true peak lies within 30 MHz of 2.44 GHz.

![trim counts against the spread of the readings](trim_errors.png)

| Spread of the readings | Passed out of band | Good parts refused | Two or more codes off |
|---|---|---|---|
| 0.02 dB | 0 of 54756 | 0.66 % | 0 |
| 0.05 dB | 0 of 54756 | 0.66 % | 0 |
| 0.1 dB, as built | 0 of 54756 | 0.94 % | 0 |
| 0.2 dB | 299 of 54756 | 32.2 % | 9797 |

The parts refused within the tolerance are those whose nearest code peaks 25 to 30 MHz from 2.44 GHz, at the end codes and the widest steps. With readings that agree only to 0.2 dB the procedure passes parts whose peak is out of band, so the tester must hold 0.1 dB.

## Power at each bias code

Supply power at each DAC code, cap code 3, no RF input, from the operating point of the `mirror` bench in the sign-off run (extracted `lna_top`, Ls at 0.05 ohm DC), reference current included. The code pulls draw nothing at the default codes, and up to 201 uW (ff_cold, 1.98 V) with every pin driven against its pull. The DAC gives Iref (16 + code)/24 into the mirror, and M1 carries 50 times the DAC output.

<!-- power: written by doc/results.py from signoff run signoff/lna.toml at 05fed56; edit the script, not the table -->
| Bias code | tt (mW) | ss_hot (mW) | ss_cold (mW) | ff_cold (mW) | M1 at tt (mA) |
|---|---|---|---|---|---|
| 0 | 6.72 | 5.92 | 5.77 | 7.58 | 3.33 |
| 1 | 7.14 | 6.29 | 6.13 | 8.06 | 3.53 |
| 2 | 7.54 | 6.64 | 6.47 | 8.51 | 3.74 |
| 3 | 7.96 | 7.01 | 6.83 | 8.99 | 3.94 |
| 4 | 8.34 | 7.35 | 7.16 | 9.41 | 4.15 |
| 5 | 8.76 | 7.72 | 7.52 | 9.89 | 4.36 |
| 6 | 9.16 | 8.07 | 7.86 | 10.34 | 4.56 |
| 7 | 9.58 | 8.44 | 8.22 | 10.82 | 4.77 |
| 8 | 9.90 | 8.73 | 8.50 | 11.16 | 4.97 |
| 9 | 10.32 | 9.10 | 8.86 | 11.64 | 5.18 |
| 10 | 10.72 | 9.45 | 9.20 | 12.09 | 5.38 |
| 11 | 11.14 | 9.82 | 9.56 | 12.57 | 5.59 |
| 12 | 11.52 | 10.15 | 9.88 | 12.99 | 5.80 |
| 13 | 11.94 | 10.52 | 10.24 | 13.47 | 6.00 |
| 14 | 12.34 | 10.87 | 10.58 | 13.92 | 6.21 |
| 15 | 12.76 | 11.23 | 10.93 | 14.40 | 6.41 |
<!-- end of power -->

## Bank

Gain peak at each cap code with bias code 8, from the `bank` bench of the sign-off run (extracted). Codes are binary, cap0 the least significant bit. The bank spans 14.4 % at tt, about +-7 % against the specification's about +-11 %, and is centred over the corners and the crossings of the ranges, where the tank moves 10.9 to 12.1 % between its lowest and highest place. Its steps are 38 to 64 MHz, the least that three binary bits allow while the end codes reach 1.5 % beyond 2.44 GHz at both of those crossings. The last row is the reach that the end codes leave beyond 2.44 GHz, which covers +-3 % on Ld (1.5 % on the tank) at every corner.

<!-- bank: written by doc/results.py from signoff run signoff/lna.toml at 05fed56; edit the script, not the table -->
| Cap code | tt (GHz) | ss_hot (GHz) | ss_cold (GHz) | ff_cold (GHz) |
|---|---|---|---|---|
| 0 | 2.617 | 2.517 | 2.517 | 2.716 |
| 1 | 2.555 | 2.453 | 2.454 | 2.658 |
| 2 | 2.495 | 2.392 | 2.392 | 2.600 |
| 3 | 2.444 | 2.339 | 2.340 | 2.551 |
| 4 | 2.391 | 2.286 | 2.287 | 2.499 |
| 5 | 2.346 | 2.240 | 2.241 | 2.455 |
| 6 | 2.303 | 2.197 | 2.198 | 2.413 |
| 7 | 2.264 | 2.158 | 2.159 | 2.375 |
| code nearest 2.44 GHz | 3 | 1 | 1 | 5 |
| reach above it, code 0 (%) | 7.09 | 2.60 | 2.57 | 10.60 |
| reach below it, code 7 (%) | 7.36 | 12.02 | 12.00 | 3.28 |
| end codes' reach beyond 2.44 GHz (%) | 7.21 | 3.15 | 3.15 | 2.67 |
<!-- end of bank -->

## Mismatch and crossings

The bank's reach and steps at the crossings where the tank sits lowest and highest, and at fs, 1.98 V, -40 C with the resistors low and the capacitors high, where an earlier bank had no reach left above 2.44 GHz (`bank` bench of `signoff run signoff/lna_reach.toml`, extracted `lna_top` with `lna_bias` on its schematic):

<!-- crossings: written by doc/results.py from signoff run signoff/lna_reach.toml at 05fed56; edit the script, not the table -->
| Crossing | Code 0 (GHz) | Code 7 (GHz) | Widest step (MHz) | Narrowest step (MHz) | Reach beyond 2.44 GHz (%) |
|---|---|---|---|---|---|
| fs, 1.62 V, 85 C, res low, cap high | 2.487 | 2.139 | 61.2 | 38.0 | 1.94 |
| fs, 1.98 V, -40 C, res low, cap high | 2.498 | 2.147 | 61.2 | 38.6 | 2.39 |
| sf, 1.98 V, -40 C, res high, cap low | 2.758 | 2.399 | 62.3 | 39.3 | 1.68 |
<!-- end of crossings -->

Thirty fixed-seed mismatch samples at tt (sign-off run, extracted) give these worst figures. Every bank code lowers the peak by 38.6 MHz or more, every bias code raises M1's current by 2.83 % or more, and M1's current at code 8 spreads by a sigma/mean of 0.048. Five samples through the whole trim (`make trim-samples`, `runs/trim_samples.txt`, at 85548ce) all chose cap 3 and bias 8 in 6 readings and passed, with peaks from 2.4432 to 2.4446 GHz.

The shortest benches were run at the crossings of the ranges on the extraction (`make crossings`, `runs/crossings.txt`, at a9fe0d0): slow and cold at 1.62 V, fast and hot at 1.62 and 1.98 V, the passives at both ends against typical and extreme transistors, and the skewed process corners against the passives where the tank sits lowest and highest. The mirror bench runs there at Ls DC resistances of 0.05 and 1 ohm. Every row is met. The mirror error comes closest to its row, 1.62 % against 3 % at ff, 1.98 V and 85 C, and the bank's reach, 1.68 % against 1.5 % at sf, 1.98 V, -40 C with the resistors high and the capacitors low.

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

Every voltage is taken against the macro's own vss. The drain current is g1 vgs + cm dvgs/dt - gsb v(source) + g3 vgs^3, and it reaches the tank through a first-order lag. In the sign-off run the fits explain the block runs of the extraction to 4.7 to 6.0 % (input), 2.8 to 4.0 % (output) and 6.7 to 7.2 % (supply), and the tank's capacitance lies within 4.3 fF of a straight line in the code (`model_tank_linearity` row, 58 fF max).

To use it, compile the model and load it before the netlist is read:

```
openvaf model/lna.va -o lna.osdi          # or make build/osdi/lna.osdi
echo "osdi lna.osdi" >> .spiceinit
```

```
nlna rfin source tank out vdd vss lna_model
.model lna_model cumin_lna_model rg=2.8 cin=80.52f cdc=10.60p gb=1.197m cpg=236.1f cgs=461.6f csb=503.5f
+ g1=56.47m cm=-610.6f gsb=18.83m g3=-0.3660 acas=0.9604 tcas=14.07p cap_code=3 ct0=1.570p
+ ctstep=87.32f gp0=1.269m gpstep=112.3u cc=1.645p ro=28.86 rout=996.1 cout=0 gmix=236.2u
+ cmix=150.6f gdec=54.66m cdec=23.83p
```

These are the tt parameters of the sign-off run. The `model` bench writes the card for each corner into its run folder as `model_card.spice`. Set `gmix` and `cmix` to 0 when a mixer is connected to `out`. The model is linear apart from g3, has no noise and no DC operating point of its own, and holds for inputs up to its compression point.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| input 1 dB compression, transistors (dBm) | -8.10 | -7.38 | -8.72 |
| input 1 dB compression, model (dBm) | -8.02 | -8.11 | -8.36 |
| IIP3, transistors (dBm) | 2.27 | 2.15 | 1.72 |
| IIP3, model (dBm) | 2.92 | 2.72 | 2.78 |
| IM3 slope of the model (dB/dB) | 3.015 | 3.013 | 3.017 |

These come from `make two-tone` (`runs/two_tone.txt`, at 85548ce), where the transistors on the extraction run the same two tones as the model, 20 dB under the model's compression point, and a compression sweep in 2 dB steps. The model's intercept lies 0.57 to 1.06 dB above the transistors', and its small-signal gain 0.27 to 0.38 dB under theirs. The model compresses from 0.73 dB earlier to 0.36 dB later than the transistors, because its single cubic term, fitted well under compression, leaves out the transistors' higher-order terms and their rising average current. Its IIP3 should be read with up to 1.1 dB taken off, which leaves 15 dB of margin on the specification's -14 dBm.

## Known limits

| Limit | Reason |
|---|---|
| `lna_bias` is not drawn | its figures are on its schematic inside the extracted top cell |
| the trim needs readings that agree within 0.1 dB | with 0.2 dB between readings it can pass parts whose peak is out of band |
| the trim refuses 0.94 % of good parts at 0.1 dB | a part whose nearest code peaks 25 to 30 MHz from 2.44 GHz has a range that crosses a band edge |
| the bank's steps reach 64 MHz | three binary bits must reach 1.5 % beyond 2.44 GHz where the tank sits lowest and highest |
| M1's current moves with the supply | 12.3 to 18.1 %/V over the corners (`mirror` bench), after the trim at 1.8 V |
| extraction is capacitance only | coils stay lumped outside the macro |
| the model holds one bias code | it is taken at the trimmed bias code of each corner |
