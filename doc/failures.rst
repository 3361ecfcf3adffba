Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix that went in.

Bias too slow after power-up
----------------------------

The first ``function`` run at tt, on the schematic, read 2.3 mA in M1 against 5.0 mA expected,
and 15.8 dB of gain. The 20 pF decoupling on MB's gate and the 5 pF of Cdc
are charged by the DAC current alone, about 100 uA, so the bias needs some
200 ns at code 8 and 300 ns at code 0, where 100 ns had been planned. Cutting
the decoupling to 5 pF settled the bias in 150 ns but left mu_source at
1.047 at 0.1 GHz (next entry), so the 20 pF stayed and the transients now
measure from 400 to 500 ns. The ``function`` bench prints ``settle_pct``,
the drift of M1's current between the two halves of that window.

mu_source under 1.05 at 0.1 GHz
-------------------------------

The first ``trim`` run at tt, on the schematic, gave mu_source of 1.047 at 0.1 GHz against the
specification's limit of 1.05. At that frequency the gate is held only by Rb, and
1.5 kOhm leaves |S11| at ``rfin`` near 0.95, so mu_source, which is bounded
by 1/|S11|, has no room for the resistor corner. Rb went to 1.0 kOhm (1.069
at tt, 1.064 at ss_hot) and then to 0.75 kOhm, which gives 1.077 at ss_hot
for 0.16 dB more NF there.

M1 carries more than N times the DAC current
--------------------------------------------

MB's gate was tied to the drain of the replica of M2, whose gate sat at vdd,
so the replica ran in triode and MB's drain sat near 0.75 V against 0.91 V on
M1's drain at tt. In schematic runs at tt, ss_hot and ff_cold, M1's current
ran 0 to 19 % above N times the DAC current, most at ff_cold, and the error
moved with the supply after trim. The replica's gate and M2's gate now share
the decoupled ``cascode`` node, so both drains sit at the same voltage. The
``mirror`` bench reads 1.7 % at tt, 1.7 % at ss_hot, 2.6 % at ss_cold and
2.5 % at ff_cold, the worst of codes 0, 8 and 15, on the schematic.

PMOS mirror short of output resistance at ss_cold
-------------------------------------------------

With the new cascode node the PMOS legs sat 0.45 V apart in drain voltage at
ss_cold, and at L = 0.5 um the mirror's ratio error reached 4.5 % there. The
legs went to L = 1 um, which brought the ``mirror`` bench under 3 % at every
corner on the schematic.

Mirror error at the fast, hot, high-supply crossing
---------------------------------------------------

The crossings run (``make crossings``, schematic) read a mirror error of
3.45 % at ff, 1.98 V and 85 C, at code 0, over the 3 % row. M1 and MB sat
near the edge of saturation there, with 0.23 V across MB, and M2's higher
drain voltage lifted M1's drain 50 mV over MB's through drain-induced barrier
lowering. The PMOS stack leg also ran 0.7 % high, its drain 0.9 V under the
diode's. Rc went from 3.9 to 4.7 kOhm, which lifts both drains, and the
PMOS mirror from L = 1 to 2 um. The ``mirror`` bench then reads 2.84 % at that
crossing.

Mirror error from the ground bond wire
--------------------------------------

Once the package model was in the benches, the ``mirror`` bench at ff_cold
read 2.5 % at code 0, although the mirror itself matched better than at tt.
M1's source returns to the board through Ls while MB's returns through the
vss bond wire, which carries the rest of the die's current, so the two
sources sit a few millivolts apart. The error stays under the 3 % row, and
the DAC and mirror are kept on the quiet side of the vss pad in the layout.

Decoupling that rang with the bond wires
----------------------------------------

The first on-chip decoupling, 20 pF from vdd to vss, resonated with the two
1 nH bond wires near 0.76 GHz, and the ``trim`` bench at tt read mu_load of
-1.1 there. A further 40 pF in series with 10.8 ohm, near the
characteristic impedance of the bond wires and the decoupling, damps the
resonance. mu_load is then 1.108 at tt, least at 0.1 GHz, in a schematic
``trim`` run.

Cascode overstress at a -10 dBm input
-------------------------------------

A ``stress`` run at ff_cold and 1.98 V, on the schematic, with a -10 dBm tone
gave 2.27 V from drain to source on M2, with the tank swinging 0.78 V. At
-20 dBm the same run gave 1.87 V with 0.31 V of swing, and at -30 dBm 1.72 V.
The datasheet limits the in-band input to -20 dBm, and the ``device_voltage``
row holds every corner at 1.98 V to that input.

Bank sized for the wrong tank
-----------------------------

The bank was first sized for a 2.13 pF tank with Ld of 2.0 nH, before the
sizing chose Ld of 2.2 nH. With the core in place, a schematic run of the
bank bench at tt put code 3 at 2.325 GHz. The unit went from 7.5 to 7.15 um and the fixed part from
12.5 to 11.6 um on a side, which puts code 3 at 2.440 GHz in the ``bank`` bench at tt.

Model bins picked by total width in own runs
--------------------------------------------

Own ngspice runs without ``set ngbehavior=hsa`` picked the kit's model bins by
the total width of a multi-finger device rather than by its finger width. A
3-finger copy of M1 then carried 0.18 uA/um against 24 uA/um in M1. Every run
that ``lna/spice.py`` starts now writes a ``.spiceinit`` with that setting,
as the sign-off runs have it.

Tank low on the extracted top cell
----------------------------------

The first extraction of ``lna_top`` put the code-3 peak at 2.335 GHz at tt
against 2.492 GHz on the schematic, and the bank could no longer reach
2.40 GHz at the ss corners. The extracted tank carries 288 fF of wiring
against 60 fF estimated, and Magic counts metal4 over metal3 beside each MIM
as well, some 4 % of every unit. The bank's four fixed units went from 11.6 to
10.6 um.

Input match and high-frequency mu on the extraction
---------------------------------------------------

On the extracted top cell at tt, with the coils of the schematic (Lg 6.2 nH,
Ls 0.51 nH), S11 was -5.8 dB in band. M1 is simulated finger by finger
there, with more gate capacitance than the one-device schematic, and the
gate resistance calculated from the drawn fingers (0.95 ohm, contacted at
both ends) replaced the 5 ohm estimate, so the real part of the input
impedance fell. A larger Ls restored the match (Ls 0.95 nH gave -11.9 dB) but
left mu_source at 1.019 and mu_load at 1.078 at 10 GHz, because nothing at
the input was lossy there any more. M1's fingers are now contacted at their
top end alone, which gives 2.8 ohm of gate resistance, and the coils are
Lg 5.6 nH and Ls 0.8 nH. In scratch runs on the extraction at tt, 2.5 ohm
with those coils gave S11 of -11.1 dB, NF of 2.54 dB and a least mu_source of
1.069 at 0.64 GHz.

Slower power-up with the longer PMOS mirror
-------------------------------------------

With the PMOS mirror at L = 2 um its gates hold four times the charge, which
the DAC current alone must pull down from vdd. At ss_cold, on the schematic,
M1 carried 3 uA at 200 ns, 4.05 mA at 300 ns and 4.765 mA at 400 ns, and was
within 0.01 % of its final 4.773 mA from 450 ns, so ``settle_pct`` over the
old 400 to 500 ns window read 0.09 %. Every transient window now runs from
500 to 600 ns.

Mirror error on the extraction
------------------------------

The first sign-off run on the extracted top cell read a mirror error of 3.2 %
at tt and 10.2 % at ss_cold, where the schematic had read 1.6 % and 1.7 %.
The extraction simulates M1 and M2 as 150 single-finger devices, and the
kit shifts a device's threshold at the corners by its total width, so one
150-finger device does not carry what the same fingers apart carry. In scratch
ngspice runs of one nf=150 device against 150 single fingers at 5 mA and
0.4 V of drain voltage, the one device carried 5.9 % more at ss_hot, 7.3 % more
at ss_cold and 7.2 % less at ff_cold, and the same at tt. The design review's
run read 8.3 % more, 13.7 % more and 10.4 % less at the same corners. M1 and M2
are now written finger by finger too, typed out by ``spice/fingers.py``. MB, one 6-finger
device, therefore no longer matched M1's fingers.
With MB, its replica and MC also written finger by finger, two errors were
left: M1's source sits 4 mV up on Ls's series resistance, and M2's higher
drain voltage lifts M1's drain 30 to 40 mV over MB's. MB's source now sits on
21.5 ohm, 25 times Ls's resistance, and the replica has 11 fingers. The
``mirror`` bench on the extraction then reads 1.15 % at tt, 0.83 % at ss_hot,
0.76 % at ss_cold and 2.13 % at ff_cold.

Mirror error at the fast passives-high crossing
-----------------------------------------------

The crossings run on the extracted top cell (``make crossings``) met every row
but one. At ff, 1.8 V and 27 C with resistors and MIMs high, the mirror error
read 3.33 % against the 3 % row. MB's degeneration was then 21.5 ohm, 25 times
Ls's series resistance, which matches M1's source drop against the board
ground. MB's vss, however, rides above the board ground by the die's current
in the vss bond wire, so every corner read M1 high (0.76 to 2.13 % at the
four sign-off corners, -0.63 to 3.33 % at the crossings), and the resistor
corner moved the error by 1.9 %. MB's degeneration was tried at 18.4, 16.1
and 14.3 ohm (seven, eight and nine resistors) in ``mirror`` runs at tt,
ss_hot, ss_cold, ff_cold and three crossings, without mismatch. The worst
errors were 2.32 % (ff, 1.98 V, 85 C), 2.08 % (ss with resistors and MIMs
low) and 2.57 % (the same crossing). Eight resistors went in, and the next
``make crossings`` met every row, with the mirror error at 2.15 % at worst
(ss, 1.62 V, -40 C).

Sign-off run that timed out on the extraction
---------------------------------------------

The first ``signoff run`` on the extracted top cell gave no figure for any
``trim`` row: the bench's power-up transient, at steps of at most 5 ps over
600 ns, had not finished after the bench's 20 minutes, and ``function`` and
``stress`` ran over 20 CPU minutes each. The transients now take steps of at
most 25 ps, which read the gain at tt 0.10 dB under 10 ps steps on the
extraction (3.5 against 8.4 minutes), and the ``trim`` bench has 40 minutes.
The same run showed that the ``stress`` bench's probes of inner nets
(``xdut.xtop.xcore.drain``) do not exist in the flat extraction, where the
nets are ``xcore_drain`` and ``xbank_plate0`` to ``xbank_plate2``; the bench
now names them so. It also showed the planted fault on MB failing to catch
anything, because the ``mirror_error`` row missed without it (see the mirror
error on the extraction above).

Model parameters taken against a bouncing ground
------------------------------------------------

The first ``model`` bench at tt fitted the input network and the cascode to
node voltages taken against the board ground. The fits left 11 % of the gate
current unexplained, read Rb as 5.2 kOhm and gave the cascode a current gain
of 1.12. The macro's vss moves by about half of M1's gate voltage at
2.44 GHz, because the tank current returns through the vss bond wire
(1 nH, some 15 ohm), so a capacitor to vss is not a capacitor to ground. Every
node is now taken against vss, the model carries the supply decoupling between
its vdd and vss pins, and the model is run through the same package as the
transistors. The block-run equations then fit to 2 to 3 %.

Model gain 0.5 to 0.9 dB under the transistors
----------------------------------------------

The next ``model`` runs (``signoff sim signoff/lna.toml model`` at each
corner, extracted lna_top) read gain errors of 0.51, 0.88, 0.82 and 0.78 dB at
tt, ss_hot, ss_cold and ff_cold, inside the specification's 1 dB but with
little margin. Three causes were found. The fits weighed each point by its
current, so the run that drives 1 A into the source pin outweighed the RF
port's run. The decoupling was the whole admittance between vdd and vss, which
also holds the path through Ld and the tank. The tank's loss sat between the
tank and vdd in the model while it had been extracted against vss, and with
vss bouncing that moves 0.3 dB. Each fitted point is now weighed by its own
size, the decoupling is the chip's admittance less what the model shows
without decoupling, and the tank's loss returns to vss as extracted. The
errors fell to 0.15, 0.07, 0.04 and 0.24 dB. The model's swing between vdd
and vss is still 1.9 dB under the transistors' at tt, which the gain does not
see.

Mirror fitted to the coil model's DC resistance
-----------------------------------------------

The coil model put its whole loss of 2 pi f L / Q in series, so Ls carried
0.82 ohm at DC, and MB's 16.1 ohm of degeneration copied 25 times that drop.
With Ls's DC resistance at 0.05 ohm the mirror error read 3.7 to 5.9 % at
ss_cold in the design review's run, over the 3 % limit. The coils now carry a
stated DC resistance of 0.1 ohm with the rest of their loss in a skin-effect
branch, and MB's source joins M1's at the ``source`` pin, so both see the same
drop whatever the coil. In the sign-off run at fd24a3c the mirror error read 0.11 to
1.65 % over the corners with Ls's DC resistance at 0.05 and at 1 ohm.

MB rectifying the source pin's swing
------------------------------------

With its source on the ``source`` pin and its gate on the decoupled node, MB
saw the input's swing on its source and rectified it, which pulled M1's bias
down under a tone. A 5 pF MIM from MB's gate to the source pin makes the
gate follow. Taken from the decoupled node itself, that capacitor returned
Rb's loss to the source pin instead of vss, and mu_source fell to 1.047, so
MB's gate is parted from the decoupled node by a resistor.

Bias too slow with MB's gate behind a resistor
----------------------------------------------

That resistor sits in the path that charges the decoupling at power-up. At
1.2 kOhm the ``trim`` bench read a drift of 3.9 % between the two halves of
500 to 600 ns at ss_cold, and at 450 ohm 0.47 %, against 0.1 %. In scratch
runs of the same transient at ss_cold (extracted ``lna_top``), 150 ohm read
0.20 %, and 1 ohm read 0.005 % but raised the transient gain from 19.7 to
22.8 dB, because the decoupling then hangs on the source pin through the 5 pF
and changes the degeneration. The decoupling went from 20 to 10 pF with the
resistor at 450 ohm, which read 0.030 % at ss_cold and kept mu_source at
1.063 or more in the sign-off run at 939c26b.

Gain peak under the tank's resonance with the new coil model
-----------------------------------------------------------

With the coils' loss rising through the band as skin effect does, the gain
peak sits some 1 % under the tank's resonance. The bank's fixed units were
set to 10.35 um, which puts code 3 at 2.44 GHz at tt.

Trim passing parts out of band under 0.2 dB reading errors
----------------------------------------------------------

The first procedure, fitted at 2.34, 2.44 and 2.54 GHz, passed 318 of 6195
swept cases with the true peak out of band when the readings were off by
0.2 dB (``runs/trim_reading_error.txt``). A verdict on the range of peaks that
the readings allow at 0.2 dB, with the fit at 2.24 and 2.64 GHz, passed none
but refused 2031 good cases, a third, because the flat gain curve leaves a
window of some 20 MHz in the band against 53 MHz steps. The procedure is now
built for readings that agree within 0.02 dB about their common error, with
the fit at 2.315, 2.44 and 2.565 GHz. It passes none out of band at 0.02 dB,
and at 0.2 dB it still passes 129 cases of the design shape and 931 of the
extracted shape. Those cases stay as listed misses in the tests, and the item
stands in ``signoff/pending``.

Trim refusing the ss parts
--------------------------

At 0.02 dB the range of a fit is about 26 MHz wide, so about 54 MHz of the
band is left against a step of about 70 MHz at 27 C. In the sign-off run at
fd24a3c both ss corners trimmed to cap 1, fitted at 2.4682 GHz with a range to
2.4832 GHz, and were refused, while the ``trim`` bench read their peaks in band
at 2.4703 and 2.4654 GHz. The pin routes then lowered the tank, and at 759fa40
both ss corners pass at cap 1 with peaks at 2.4322 and 2.4280 GHz, but a part
whose tank lies between two codes is still refused. Smaller steps or a further
reading at the band edge would be needed. The item stands in
``signoff/pending``.

Bank reach lost to the tank's route
-----------------------------------

With the pins brought to the cell's edge, the tank first ran as a met5 band
to the left edge beside the other RF pins. The route's capacitance and
inductance lowered the tank by some 2.5 %, and in a ``bank`` run at ss_hot
(``signoff sim``, extracted ``lna_top``) the end code's reach beyond 2.44 GHz
fell to 1.11 % against the row's 1.5 %. The tank now leaves straight up at the
top edge beside the bank, which gave 2.18 % in the same run.


Bias joined behind the source route
-----------------------------------

When the pin routes' inductance and resistance went into
``spice/cumin_lna.spice``, ``lna_bias`` still joined the pin's end of the
source route, so MB's source sat 0.34 ohm and 63 pH away from M1's. At 5 mA
that is 1.7 mV on M1's source alone, some 2 to 3 % of mirror error. The
sign-off run was stopped, and the bias now joins the core's own source node,
as it will when drawn inside ``lna_top``.

Bit-order fault shorted by the new code routes
----------------------------------------------

The first sign-off run with the pins at the edge failed its two bit-order
fault entries, because the extraction of the patched copy found cap2 shorted
to cap1 and cap0. The code lines were given their columns by pin name, and
with the names reversed a column crossed a line. Columns now follow the lines'
order, which leaves the clean layout unchanged (no shape differs) and lets the
patched copy extract, so both entries are caught again.

Bank out of reach at a skewed crossing
--------------------------------------

The bank was centred on the four corners, and at fs, 1.98 V, -40 C with the
resistors low and the capacitors high code 0 peaked at 2.440 GHz, no reach
left above 2.44 GHz. A scan of the ``bank`` bench over the skewed process
corners against the passives (extracted ``lna_top``, ``signoff sim``) found
the tank lowest at fs, 1.62 V with the resistors low and the capacitors high
and highest at sf, 1.98 V with the resistors high and the capacitors low. The
bank was centred on those two, and ``signoff/lna_reach.toml`` holds its reach
there and at the failing case.

Trim shape that misread the extracted curves
--------------------------------------------

A fit of the tank and the input as two band-pass resonances missed the
extracted curves by up to 0.4 dB and put the peak up to 25 MHz off. The
input is now the low-pass of its series resonance on Cgs with a fixed tilt.
Holding the input's Q fixed then read the fs and cold crossings up to 17.5 MHz
low, so its Q is left free. Fitting each code of the shape table alone
sometimes swapped the tank and the input, so the table's fits start from the
code before, and the trim's joint fit tries both ways for each code.

Trim range that left the true peak outside
------------------------------------------

A range taken as the set of shapes that the readings allow, by a linear
programme on the readings' error box, let the true peak fall 2.7 MHz outside
it on the extracted curves, because the shape's own misfit used up the box.
The range now comes from the linearised weights of the readings, widened by
the fit's own offset on the extracted curves.

Trim search that under-moved on wide steps
------------------------------------------

The search moved by the fitted offset over a nominal 70 MHz step, and with
steps of 41 to 67 MHz it stopped a code short. It now divides by the step
measured between two fits and takes up to three moves.

Joint fit with a shared level
-----------------------------

Fitting every code read with one level read up to 62 MHz off on the extracted
curves and, in a 0.1 dB sweep, passed 1564 cases out of band, because the
fitted level moves by up to 0.89 dB a code. Each code keeps its own level and
tank resonance, and shares only the tank's Q and the input network.

Good parts refused by the trim
------------------------------

At 0.1 dB between readings the first shape-fit procedure refused 4.01 % of the
good parts of the landed design, against an aim of 1 %, and narrowing the
allowance for the fit's own offset to the landed design's curves left 2.59 %.
The refused parts sit 25 to 30 MHz from 2.44 GHz, where a range of about
+-13 MHz crosses a band edge, and the bank's steps cannot shrink. Bounding the
peak with the weights of least sum and fitting the codes read together brought
it to 0.94 %.

Common mode of the differential tanks
-------------------------------------

The first differential circuit had its fixed bank capacitors from each tank to
the die's vss, as the single-ended bank has them, while Ld_p and Ld_n return
at the board supply. In the common mode the tank loop then closes through the
vdd and vss bond wires, and the die's rails move against the board at 2.1 GHz,
where they drive M2's gate, M1's body and the tank's bottom plates. The
four-port run of the schematic at ss_cold read a common-mode mu_load of 0.016
at 2.08 GHz with the differential mode untouched (1.099), and the gain curve
carried a narrow spike of 28.6 dB at 1.94 GHz. The fixed capacitors' bottom
plates of both tanks are now joined and reach vss through 50 ohm, which carries
no differential current and damps the common mode alone. The same run then read
a common-mode mu_load of 1.099 and mu_source of 1.064. A resistor of up to
1 kohm in series with the cascode node's decoupling, tried first, left the
common-mode mu_load at 0.43.

With the bank and the bias sized, the trim bench's four-port runs read a
common-mode mu_source of 1.045 near 2.7 GHz at ff_cold with cap 0 and bias 15,
an extreme code pair. The cascode node carries only the common mode, and its
5 pF of decoupling set that dip. Scratch four-port runs read 1.050 with 2.5 pF
and 1.057 with 1.25 pF, while a series resistor in that decoupling or a larger
one made it worse and a lower damping resistor on the bank's plate moved it to
1.035. The node now has 1.25 pF, and a row holds the common mode at the
extreme codes.

The single-ended trim on the differential reading
-------------------------------------------------

The first differential trim bench used the single-ended shape profile, whose
tilt of f^-1.4 was fitted to the single-ended extracted curves. Through the
balun the differential response has almost no tilt, so the fits read 11 to
15 MHz low at every corner, the peak row failed at tt (2.4817 GHz), and at
ss_hot and ss_cold the fit was refused for an input Q of 5.72, outside its
limit of 5. The trim now takes a shape profile, and the differential one
(tilt -0.12, input Q up to 8, a smaller fit allowance) is fitted to
differential runs of the schematic at the four corners and 14 crossings. The
single-ended profile is unchanged.

First cut of the differential bias
----------------------------------

With the replica of M2 at 14 fingers (7 in each M2 row), MB's drain sat above
M1's at the ss corners, and M1's end fingers carry 1.0 to 1.5 % less than the
inner ones where MB sits, so the mirror bench read M1 3.08 % short at ss_cold
against 3 %. A replica of 10 fingers puts MB's drain 1 to 27 mV under M1's and
centres the error (1.74 % worst). With Rc at 4.7 kohm the cascode leg's PMOS
kept 9 mV over its saturation voltage at code 15 at ss_hot, and 3.9 kohm gives
96 mV. The stack leg charged two 5 pF follow capacitors and 10 pF of
decoupling, and M1 still drifted 0.52 % between 500 and 600 ns at ss_cold
against 0.1 %. The follow capacitors are now 2.5 pF each, the decoupling 5 pF
and each follow resistor 260 ohm, and the drift is 0.035 %. All are schematic
runs of the mirror and function benches.

First cut of the differential bank
----------------------------------

With the single-ended unit of 7.05 um each tank moved 93.2 fF a code against
the single-ended bank's 89.5 fF at tt, because the open series switch loads
its plates less than the single-ended switch does. The unit is 6.91 um
(89.4 fF). Every series switch had its drain on the `tank_p` side, so at code 0
`tank_n` sat 14 fF above `tank_p`. Every other switch is now turned round, and
branch 0's switch is two single fingers, so the two tanks match.
