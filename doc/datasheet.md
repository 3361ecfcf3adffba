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

Every pin of `lna_top` lies on the cell's edge. The RF pins leave on the left, with `vss` between `source` and `cascode`, `tank` at the top beside the bank and `out` on the right.

| Pin | Direction | Edge | Layer | Description |
|---|---|---|---|---|
| `vdd`, `vss` | supply | bottom (`vdd` also top, `vss` also left) | met5 | 1.62 to 1.98 V |
| `rfin` | input | left | met3 | RF input, DC-blocked on chip by 10 pF, to Lg |
| `source` | inout | left | met5 | M1's source, to Ls and the board ground |
| `tank` | inout | top | met5 | cascode drain and tank node, to Ld and vdd |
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
| start-up | M1's current moves 0.039 % at most between the two halves of 500 to 600 ns after power-up (ss_cold, `trim` bench of the sign-off run, extracted `lna_top` with `lna_bias` on its schematic) |
| load | passive-mixer switch pair, two nfet_01v8 of 10/0.15 um with gates at vdd |

At the largest in-band input and 1.98 V no drain of M1, M2 or a bank switch sees more than 1.759 V against its source or gate (ff_cold, `stress` bench of the sign-off run, extracted).

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 5.6 nH, Q 15 at 2.44 GHz, 0.1 ohm at DC | from the RF port to `rfin` |
| Ls | 0.8 nH, Q 15 at 2.44 GHz, 0.05 to 1 ohm at DC | from `source` to the board ground |
| Ld | 2.2 nH, Q 10 at 2.44 GHz, 0.1 ohm at DC, +-3 % | from `vdd` to `tank` |
| package | 1 nH and 0.3 ohm in series with each of `vdd` and `vss` | one bond wire each |

The benches model each coil with its Q at 2.44 GHz, 0.1 ohm at DC and a skin-effect branch between the two. M1's bias holds its mirror error under 3 % for any DC resistance of Ls from 0.05 to 1 ohm. The bank's end codes leave a reach of 1.9 % or more beyond 2.44 GHz at every corner, which covers +-3 % on Ld.

The tank current returns to the board through the `vss` bond wire, so at 2.44 GHz the macro's vss moves by about half of M1's gate voltage. Every figure below includes that package.

## Performance

The table is written by `doc/results.py` (`make results`) from the last `make signoff` (`signoff run signoff/lna.toml`), and each cell is the worst figure at its corner. The transistor rows run on the extraction of `lna_top` (Magic, capacitance only) with `lna_bias` on its schematic and M1's calculated gate resistance of 2.8 ohm, which signoff labels "on the schematic" because `lna_bias` is not drawn. The IIP3 rows come from the Verilog-A model, whose parameters the `model` bench takes from the same extraction at each corner. Every row is after the trim, at the codes that the trim chose: cap 2 at tt, cap 1 at ss_hot and ss_cold and cap 3 at ff_cold, with bias 8 at every corner. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Mismatch rows run 30 fixed-seed samples at tt.

<!-- performance: written by doc/results.py from signoff run signoff/lna.toml at 759fa40; edit the script, not the table -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| voltage gain from the input port to the mixer input at 2.44 GHz | 13 dB min | 18.50 | 18.61 | 19.03 | 18.30 | extracted lna_top, lna_bias on its schematic, `trim` |
| noise figure at 2.44 GHz from .noise with a 50 ohm source at 290 K | 4.5 dB max | 2.642 | 3.140 | 2.094 | 2.108 | extracted lna_top, lna_bias on its schematic, `trim` |
| noise figure at 2.44 GHz at typical | 3 dB max, stretch | 2.642 |  |  |  | extracted lna_top, lna_bias on its schematic, `trim` |
| worst input reflection from 2.40 to 2.48 GHz | -8 dB max | -11.76 | -11.91 | -12.16 | -11.53 | extracted lna_top, lna_bias on its schematic, `trim` |
| least mu_load from 0.1 to 10 GHz | 1.05 min | 1.108 | 1.095 | 1.099 | 1.128 | extracted lna_top, lna_bias on its schematic, `trim` |
| least mu_source from 0.1 to 10 GHz | 1.05 min | 1.071 | 1.064 | 1.066 | 1.078 | extracted lna_top, lna_bias on its schematic, `trim` |
| frequency of the voltage-gain peak | 2.4 to 2.48 GHz | 2.449 | 2.432 | 2.428 | 2.467 | extracted lna_top, lna_bias on its schematic, `trim` |
| widest move of the gain peak between adjacent capacitor codes | 80 MHz max | 52.25 | 59.64 | 57.84 | 42.11 | extracted lna_top, lna_bias on its schematic, `bank` |
| narrowest move of the gain peak between adjacent capacitor codes, each code lowering the peak, over fixed-seed mismatch samples | 0 MHz min | 36.22 |  |  |  | extracted lna_top, lna_bias on its schematic, `bank` |
| supply power with bias, DAC and reference current | 16 mW max | 9.914 |  |  |  | extracted lna_top, lna_bias on its schematic, `trim` |
| input third-order intercept for tones at 2.440 and 2.445 GHz, from the model | -14 dBm min | 2.470 | 2.587 | 2.789 | 1.930 | model, `model` |
| input third-order intercept, stretch limit, from the model | -10 dBm min, stretch | 2.470 | 2.587 | 2.789 | 1.930 | model, `model` |
| difference between the model's and the transistors' voltage gain at 2.44 GHz | 1 dB max | 0.260 | 0.169 | 0.0590 | 0.401 | model, `model` |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit at its default codes | 13 dB min | 18.30 |  |  |  | extracted lna_top, lna_bias on its schematic, `function` |
| gain of a 2.44 GHz tone in a power-up transient of the whole circuit | 13 dB min | 18.48 | 18.57 | 18.98 | 18.30 | extracted lna_top, lna_bias on its schematic, `trim` |
| least reach of the end codes' peaks beyond 2.44 GHz, code 0 above and code 7 below, which covers a tolerance of +-3 % on Ld | 1.5 % min | 4.628 | 2.125 | 1.880 | 4.910 | extracted lna_top, lna_bias on its schematic, `bank` |
| largest departure of the tank capacitance that the model bench extracts at each bank code from the straight line in the code that the model assumes | 58 fF max | 4.320 | 4.330 | 4.360 | 4.260 | model, `model` |
| M1's current against 50 times the DAC output read in the PMOS diode, worst of codes 0, 8 and 15, with Ls's dc resistance at either end of 0.05 to 1 ohm | 3 % max | 0.238 | 1.398 | 1.537 | 1.490 | extracted lna_top, lna_bias on its schematic, `mirror` |
| least rise of M1's current from one bias code to the next, over fixed-seed mismatch samples | 0 % min | 2.877 |  |  |  | extracted lna_top, lna_bias on its schematic, `mirror` |
| spread of M1's current at bias code 8 over fixed-seed mismatch samples of the DAC, the mirror and M1 | 0.05 max | 0.0427 |  |  |  | extracted lna_top, lna_bias on its schematic, `mirror` |
| drift of M1's current between the two halves of the transient's window, 500 to 600 ns | 0.1 % max | 0.0022 | 0.0252 | 0.0386 | 0.0004 | extracted lna_top, lna_bias on its schematic, `trim` |
| M1's share of the output noise less Rb's, at 2.44 GHz after trim | 0 % min | 4.890 | 10.96 |  |  | extracted lna_top, lna_bias on its schematic, `trim` |
| largest distance of a code pin from the rail that drives it through 1 kOhm against the macro's own pull, 5 % of the lowest supply | 80 mV max | 11.32 | 8.966 | 9.512 | 14.49 | extracted lna_top, lna_bias on its schematic, `pins` |
| largest distance of an open code pin from the rail of its default code, bias 8 and cap 3 | 80 mV max | 0.0003 | 0.0003 | 0.0003 | 0.0003 | extracted lna_top, lna_bias on its schematic, `pins` |
| largest drain-source or drain-gate voltage on M1, M2 and the bank switches with a -20 dBm tone at 2.44 GHz, at the highest supply | 1.98 V max | 1.706 | 1.648 | 1.705 | 1.759 | extracted lna_top, lna_bias on its schematic, `stress` |
<!-- end of performance -->

Gain is v(out) over v(port), with `port` at the output of the 50 ohm source. NF is taken from `.noise` with the source resistor noiseless and T0 = 290 K. mu follows Edwards and Sinsky with ports at `rfin` and `out`. IIP3 is in available dBm per tone from the worse third-order product. Power is vdd times the mean supply current of a power-up transient, the reference current included.

### Curves

![gain at each bank code](gain_codes.png)

![NF and S11 across the band](nf_s11.png)

![mu from 0.1 to 10 GHz](mu.png)

![two-tone output spectrum of the model](two_tone.png)

![M1's current against the bias code](bias_current.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the output folders of the last `make signoff`, and each names its bench and corners. The two-tone spectrum is the model's at tt in the sign-off run, with each tone at -29.1 dBm, 20 dB under the model's compression point.

## Trim

The tester reads gain through the receiver's own mixer and baseband at a fixed LO offset, because an analyser on `out` would load the tank. Readings are taken at 27 C and 1.8 V. `lna/trim.py` holds the procedure. It needs readings at the three fit frequencies that agree within 0.02 dB once the fixture is calibrated there, and an error common to the three, of any size, does not move the fitted peak.

1. At cap 3 and bias 8, gain is read at 2.315, 2.44 and 2.565 GHz, and a parabola is fitted to 1/|G|^2 in linear units against f. A fit whose curvature is not positive is refused. The peak range is the lowest to the highest vertex when each reading is off by up to 0.02 dB about an error common to the three, widened by 4.5 MHz under and 8 MHz over.
2. The cap code moves by the fitted peak offset over the nominal 70 MHz step, at most twice. While the nearest peak is still over 25 MHz from 2.44 GHz or its range reaches out of the band, the neighbouring code toward 2.44 GHz is read too, up to four codes. Of the codes whose range lies in the band, the one whose peak is nearest 2.44 GHz is kept.
3. Bias code 8 is kept while the reading at 2.44 GHz lies from 12.5 to 20.0 dB. Under the floor the bias steps up, and over the ceiling down, to the code that the slope between code 8 and the end code predicts, checked one code at a time.
4. The codes are written to the pins and held.

| Test limit | Value | Result |
|---|---|---|
| peak range at the chosen cap code | within 2.40 to 2.48 GHz | part fails |
| spread of the three readings of a fit about their common error | 0.02 dB or less | the peak range no longer holds |
| gain reading at 2.44 GHz | 12.5 dB or more after the bias step | part fails |
| fit curvature of 1/\|G\|^2 | positive | fit refused, next code |

A trim takes three readings a fit and up to four fits, and more readings when the bias steps. In the sign-off run (extracted) it took 6 at tt, 3 at ff_cold and 9 at each ss corner, and the corner's gain stood 1.90 to 2.93 dB over the room reading at the same codes, so the floor holds 13 dB.

The range of a fit is about 26 MHz wide, which leaves about 54 MHz of the band against a step of about 70 MHz at 27 C. A part whose tank falls between two codes is refused, although one of its codes peaks in the band. Every corner of the sign-off run passes. Before the pin routes (fd24a3c) both ss corners were such parts: they trimmed to cap 1, fitted at 2.4682 GHz with a range up to 2.4832 GHz, and were refused, while their peaks lay at 2.4703 GHz (ss_hot) and 2.4654 GHz (ss_cold). Over swept tank models with about 53 MHz steps and readings that agree within 0.02 dB, no part passes with its peak out of band, and 285 of 6195 cases of the extracted shape are refused. With readings that agree only to 0.2 dB the procedure passes 129 of 6195 cases of the design shape and 931 of the extracted shape with the true peak out of band (`python tests/trim_errors.py`, `runs/trim_reading_error.txt`).

## Power at each bias code

Supply power at each DAC code, cap code 3, no RF input, from the operating point of the `mirror` bench in the sign-off run (extracted `lna_top`, Ls at 0.05 ohm DC), reference current included. The code pulls draw nothing at the default codes, and up to 201 uW (ff_cold, 1.98 V) with every pin driven against its pull. The DAC gives Iref (16 + code)/24 into the mirror, and M1 carries 50 times the DAC output.

<!-- power: written by doc/results.py from signoff run signoff/lna.toml at 759fa40; edit the script, not the table -->
| Bias code | tt (mW) | ss_hot (mW) | ss_cold (mW) | ff_cold (mW) | M1 at tt (mA) |
|---|---|---|---|---|---|
| 0 | 6.72 | 5.92 | 5.77 | 7.58 | 3.32 |
| 1 | 7.14 | 6.29 | 6.13 | 8.06 | 3.53 |
| 2 | 7.54 | 6.64 | 6.47 | 8.51 | 3.73 |
| 3 | 7.96 | 7.01 | 6.83 | 8.99 | 3.94 |
| 4 | 8.34 | 7.35 | 7.16 | 9.41 | 4.15 |
| 5 | 8.76 | 7.72 | 7.52 | 9.89 | 4.35 |
| 6 | 9.16 | 8.07 | 7.86 | 10.35 | 4.56 |
| 7 | 9.58 | 8.44 | 8.22 | 10.83 | 4.76 |
| 8 | 9.90 | 8.73 | 8.50 | 11.16 | 4.97 |
| 9 | 10.32 | 9.10 | 8.86 | 11.64 | 5.17 |
| 10 | 10.72 | 9.45 | 9.20 | 12.09 | 5.38 |
| 11 | 11.14 | 9.82 | 9.56 | 12.57 | 5.58 |
| 12 | 11.52 | 10.15 | 9.89 | 13.00 | 5.79 |
| 13 | 11.94 | 10.52 | 10.24 | 13.47 | 6.00 |
| 14 | 12.34 | 10.87 | 10.58 | 13.93 | 6.20 |
| 15 | 12.76 | 11.23 | 10.93 | 14.41 | 6.41 |
<!-- end of power -->

## Bank

Gain peak at each cap code with bias code 8, from the `bank` bench of the sign-off run (extracted). Codes are binary, cap0 the least significant bit. The bank spans about +-6.5 % against the specification's about +-11 %, because its steps are held at 42 to 60 MHz so that a trimmed peak stays in the band over temperature and supply. The last row is the reach that the end codes leave beyond 2.44 GHz, which covers +-3 % on Ld (1.5 % on the tank) at every corner.

<!-- bank: written by doc/results.py from signoff run signoff/lna.toml at 759fa40; edit the script, not the table -->
| Cap code | tt (GHz) | ss_hot (GHz) | ss_cold (GHz) | ff_cold (GHz) |
|---|---|---|---|---|
| 0 | 2.553 | 2.492 | 2.486 | 2.585 |
| 1 | 2.501 | 2.432 | 2.428 | 2.547 |
| 2 | 2.449 | 2.374 | 2.371 | 2.505 |
| 3 | 2.404 | 2.324 | 2.321 | 2.467 |
| 4 | 2.355 | 2.272 | 2.270 | 2.425 |
| 5 | 2.314 | 2.228 | 2.226 | 2.389 |
| 6 | 2.274 | 2.185 | 2.184 | 2.353 |
| 7 | 2.238 | 2.147 | 2.146 | 2.320 |
| code nearest 2.44 GHz | 2 | 1 | 1 | 4 |
| reach above it, code 0 (%) | 4.24 | 2.45 | 2.38 | 6.61 |
| reach below it, code 7 (%) | 8.64 | 11.73 | 11.63 | 4.32 |
| end codes' reach beyond 2.44 GHz (%) | 4.63 | 2.13 | 1.88 | 4.91 |
<!-- end of bank -->

## Mismatch and crossings

Thirty fixed-seed mismatch samples at tt (sign-off run, extracted) give these worst figures. Every bank code lowers the peak by 36.7 MHz or more, every bias code raises M1's current by 2.88 % or more, and M1's current at code 8 spreads by a sigma/mean of 0.043. Five samples through the whole trim (`make trim-samples`, `runs/trim_samples.txt`, at 939c26b, before the guard ring's straps and the pin routes) all chose cap 3 and bias 8 and passed, with peaks from 2.4349 to 2.4405 GHz.

The shortest benches were run at the crossings of the ranges on the extraction (`make crossings`, `runs/crossings.txt`, at 939c26b, before the guard ring's straps and the pin routes): slow and cold at 1.62 V, fast and hot at 1.62 and 1.98 V, and the passives at both ends against typical and extreme transistors. The mirror bench runs there at Ls DC resistances of 0.05 and 1 ohm. Every row is met. The mirror error comes closest to its row, 1.66 % against 3 % at ff, 1.98 V and 85 C, and the bank's reach, 2.25 % against 1.5 % with the resistors low and the capacitors high.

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

Every voltage is taken against the macro's own vss. The drain current is g1 vgs + cm dvgs/dt - gsb v(source) + g3 vgs^3, and it reaches the tank through a first-order lag. In the sign-off run the fits explain the block runs of the extraction to 3.3 to 5.0 % (input), 2.8 to 4.0 % (output) and 2.5 to 3.2 % (supply), and the tank's capacitance lies within 4.4 fF of a straight line in the code (`model_tank_linearity` row, 58 fF max).

To use it, compile the model and load it before the netlist is read:

```
openvaf model/lna.va -o lna.osdi          # or make build/osdi/lna.osdi
echo "osdi lna.osdi" >> .spiceinit
```

```
nlna rfin source tank out vdd vss lna_model
.model lna_model cumin_lna_model rg=2.8 cin=80.5f cdc=10.60p gb=1.151m cpg=230.4f cgs=461.0f csb=603.4f
+ g1=57.08m cm=-512.7f gsb=16.98m g3=-0.3897 acas=0.9830 tcas=13.04p cap_code=2 ct0=1.501p
+ ctstep=90.72f gp0=4.475m gpstep=111.4u cc=1.644p ro=28.82 rout=995.8 cout=0 gmix=236.2u
+ cmix=150.6f gdec=60.67m cdec=24.21p
```

These are the tt parameters of the sign-off run. The `model` bench writes the card for each corner into its run folder as `model_card.spice`. Set `gmix` and `cmix` to 0 when a mixer is connected to `out`. The model is linear apart from g3, has no noise and no DC operating point of its own, and holds for inputs up to its compression point.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| input 1 dB compression, transistors (dBm) | -7.77 | -7.28 | -8.40 |
| input 1 dB compression, model (dBm) | -9.10 | -8.81 | -9.95 |
| IIP3, transistors (dBm) | 1.44 | 1.75 | 0.71 |
| IIP3, model (dBm) | 1.83 | 2.01 | 1.16 |
| IM3 slope of the model (dB/dB) | 3.015 | 3.014 | 3.017 |

These come from `make two-tone` (`runs/two_tone.txt`, at 939c26b, before the guard ring's straps and the pin routes), where the transistors on the extraction run the same two tones as the model, 20 dB under the model's compression point, and a compression sweep in 2 dB steps. The model's intercept lies 0.26 to 0.45 dB above the transistors', and its small-signal gain 0.42 to 0.53 dB under theirs. The model compresses 1.3 to 1.6 dB early because its single cubic term, fitted 12 to 18 dB under the transistors' compression, keeps growing where the transistors' higher-order terms and their rising average current hold the gain up. The model is therefore pessimistic near compression, and its IIP3 should be read with the 0.45 dB above.

## Known limits

| Limit | Reason |
|---|---|
| `lna_bias` is not drawn | its figures are on its schematic inside the extracted top cell |
| the trim refuses a part whose tank lies between two codes | at 0.02 dB the fit's range leaves about 54 MHz of the band against a 70 MHz step, and both ss corners were refused with their peaks in band before the pin routes |
| the trim needs readings that agree within 0.02 dB | with 0.2 dB between readings it can pass parts whose peak is out of band |
| M1's current moves with the supply | 12.3 to 18.1 %/V over the corners (`mirror` bench), after the trim at 1.8 V |
| extraction is capacitance only | coils stay lumped outside the macro |
| the model holds one bias code | it is taken at the trimmed bias code of each corner |
