Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown on a concrete case and
the plan was changed. The last column names the bench, row or test that
covers the case in this project.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1's gate had a DC path to ground through Lg and the 50 ohm source, so
       the bias resistor could not lift it and M1 stayed off.
     - every row
     - MIM block Cdc from ``rfin`` to M1's gate inside ``lna_core`` (now
       10 pF), bias resistor on the gate side.
     - ``mirror`` bench, which prints M1's current against 50 times the
       DAC current read in the PMOS diode.
   * - The gain budget was 6 to 15 dB low. A matched input at 5 mA gives
       fT/f near 8, so an unloaded tank gave 28 to 36 dB and IIP3 fell to
       -15 to -22 dBm.
     - IIP3
     - Gain budgeted as (fT/f)(R/Rs). The de-Q resistor Rq sets the tank at
       90 to 135 ohm, and the sizing holds gain between 13 and 22 dB.
     - ``gain`` row at every corner, ``runs/front.csv``, and the ``iip3`` row
       from the model at every corner.
   * - mu could not reach 1.05 at the band edges, because |S11| and |S22|
       were near 0.99 at 0.1 GHz and |S11| near 1 at 10 GHz with Lg ahead of
       port 1.
     - mu_load, mu_source
     - Ports at the ``rfin`` and ``out`` pins, Rout of 1 kOhm and Ro of
       30 ohm. Rb went from the planned 1.5 kOhm to 0.75 kOhm, because
       1.5 kOhm left mu_source at 1.047 at 0.1 GHz in the ``trim`` bench at tt
       on the schematic. With Cdc at 10 pF it is now 1.2 kOhm.
     - ``mu_load`` and ``mu_source`` rows at every corner, with mu printed at
       0.1, 1 and 10 GHz and at the extreme codes.
   * - A parabola fitted in dB extrapolated beyond its points. At ss_hot the
       fit read 2.214 GHz for a peak at 2.339 GHz and the trim ended at code 7.
     - peak
     - Fit 1/|G|^2 in linear units and reject a fit whose curvature is not
       positive.
     - ``tests/test_trim.py`` (shifted tanks, the ss_hot case), ``peak`` row.
   * - The trim could stop just outside the band near a code boundary (code 3
       at 2.3997 GHz, offset rounding to no step, code 2 at 2.451 GHz).
     - peak
     - Stop only under a 25 MHz fitted offset, otherwise measure the
       neighbouring code and keep the nearer peak.
     - ``tests/test_trim.py`` (the boundary case), ``peak`` row.
   * - A 50 ohm analyser on ``out`` loads the tank and pulls code 3 to about
       2.06 GHz, so the tester could not measure the trimmed circuit.
     - trim
     - The tester reads gain through the receiver's mixer and baseband. The
       benches read ``out`` with the mixer load in place.
     - measure function of the ``trim`` bench.
   * - The model's gain was taken at the tank, 1.3 to 2.1 dB above the gain at
       ``out``.
     - model_gain
     - The model runs to ``out`` with Cdc, Cc, Ro, Rout and the measured mixer
       load.
     - ``model_gain`` row at every corner.
   * - A 7 mA core at code 15 gave 16.07 mW, and MB at 0.6 V against M1 at
       1.1 V drifted the mirror ratio.
     - power
     - Core capped at 6 mA at code 8, MB under a replica of M2.
     - ``power`` row at tt, ``mirror_error`` row.
   * - Negative figures under a lone max were refused (S11, supply current, a
       signed gain error).
     - CI
     - ``s11_db`` listed in ``as_printed``, power printed positive, gain error
       printed as a magnitude.
     - the sign-off run.
   * - A part trimmed once at 27 C and 1.8 V drifts with temperature and
       supply, but the benches trimmed again at every corner.
     - peak
     - The ``trim`` bench trims at 27 C and 1.8 V with the corner's process,
       then holds those codes at the corner's temperature and supply.
     - ``trim`` bench, ``peak`` row at every corner.
   * - Gain referred to v(port) hides part of each bank step, because the
       input resonance holds the peak back. A tester knows its source, not
       v(port).
     - peak, bank_step
     - Trim readings, the peak and the bank steps are read as v(out) over
       half the source's open-circuit voltage. The ``gain`` row keeps
       v(out)/v(port).
     - ``trim`` and ``bank`` benches.
   * - The three drawn blocks are never joined, so the tank wire between core
       and bank is in neither an extraction nor an estimate.
     - peak
     - The top cell ``lna_top`` places and routes the core, DAC and bank, and
       its extraction carries the binding rows.
     - every binding row, on the extraction of ``lna_top``.
   * - The trim compared an absolute LNA gain that the tester cannot read
       through its mixer and baseband.
     - trim
     - The reading carries a correction, and bias code 8 is kept while the
       corrected reading lies between a floor and a ceiling.
     - ``tests/test_trim.py``.
   * - No simulated netlist held M1's gate or input wiring resistance, which
       costs about 0.2 dB of NF near the limit.
     - nf
     - An estimated series resistor at ``rfin`` in the top netlist, kept
       after extraction because extraction is capacitance only.
     - ``nf`` row; the value is recalculated from the drawn core.

Review of the first circuit
---------------------------

The landed circuit was reviewed from its netlists and the logs of a complete
sign-off run. Each case below was fixed at its cause, and no limit moved.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica of M2 had its gate at vdd and sat in triode, so MB's drain
       did not follow M1's and M1's current moved with the supply after trim
       (4.70 mA at ss_cold and code 8, 7.42 mA at ff_cold and code 15).
     - power, gain
     - One decoupled node, ``cascode``, drives the gates of M2 and of its
       replica, set by a diode at MB's density lifted by the DAC current
       through 4.7 kOhm. The PMOS mirror is at L = 2 um, MB's source is
       degenerated by 25 times Ls's series resistance, and the replica has
       11 fingers against MB's 6 to offset M2's drain-induced barrier
       lowering. No loop is added, so there is no loop margin to show.
     - ``mirror`` bench and ``mirror_error`` row at every corner: M1's
       current against 50 times the current read in the PMOS diode, at codes
       0, 8 and 15.
   * - No on-chip decoupling, M2's gate on the vdd pin, and ideal supplies in
       every bench. With bond wires in the supply, mu_load fell to 0.25 in
       band.
     - mu_load, mu_source
     - 20 pF between vdd and vss and 40 pF through 10.8 ohm in the core, M2's
       gate on ``cascode`` with 5 pF, and a package of 1 nH and 0.3 ohm in
       series with each of vdd and vss in every bench.
     - ``mu_load`` and ``mu_source`` rows, judged with the package in
       ``benches/drivers.spice``.
   * - Rb was the largest noise source (31 % of the output noise against
       28 % for M1).
     - nf
     - Cdc went from 5 to 10 pF, so Rb rose from 0.75 to 1.2 kOhm for the
       same loss at 0.1 GHz.
     - ``rb_noise`` row (M1's share less Rb's) at tt and ss_hot, with both
       shares printed by the ``trim`` bench at every corner.
   * - Cdc's bottom plate sat on M1's gate.
     - nf, s11
     - Cdc's top plate is on the gate. Every MIM carries a comment on where
       its bottom plate sits and why.
     - LVS of the drawn core, which compares MIM terminals in order.
   * - The bias trim went to code 15 or to code 1 on a 0.6 dB difference
       from a schematic target, trading power for a resistor corner that
       current cannot mend.
     - power
     - Code 8 is kept while the room-temperature reading lies between a
       floor and a ceiling. Under the floor the bias steps up, and over the
       ceiling down, by the slope measured between code 8 and the end code.
     - ``tests/test_trim.py`` on both edges of both deadbands, power printed
       by the ``trim`` bench at every corner.
   * - The sizing ran its own copy of the core with an ideal bias.
     - nf
     - ``lna/optimize.py`` types each candidate into the product's netlists
       and reads NF and S11 with ``lna/rf.py``. In the recorded sizing run,
       on the schematic at tt with the coils and gate resistor of that
       time (Lg 6.2 nH, Ls 0.51 nH, 5 ohm), it read the core as the
       ``trim`` bench did (20.488 dB and 2.557 dB in both). The front's row 26 dominates the core by 0.03 dB of NF and
       1 mW at -10.55 dB of S11, and the drawn core was kept for its S11
       margin.
     - ``runs/front.csv`` and ``tests/test_optimize.py``.
   * - Mismatch was sampled on the bank alone.
     - gain
     - Fixed-seed samples on the DAC, the mirror and M1.
     - ``dac_monotonic`` and ``bias_spread`` rows over 30 samples, and
       ``runs/trim_samples.txt`` (``make trim-samples``), where five samples
       at tt all trim to cap 3 and bias 8 with peaks from 2.4419 to
       2.4443 GHz.
   * - Bank switches and the cascode were never checked against the device
       rating with the tank swinging.
     - reliability
     - The open bank plate is held at vdd/2 by a pull-down beside the
       pull-up. The datasheet limits the in-band input to -20 dBm.
     - ``device_voltage`` row at 1.98 V on every corner.
   * - Only tt printed ``settle_pct``, and a two-tone run at ss_hot was still
       settling.
     - iip3
     - The ``trim`` bench's transient prints ``settle_pct`` at every corner.
     - ``settle`` row at every corner.

Review of the landed macro
--------------------------

The macro signed off at four corners on its extracted core was reviewed from
its netlists, benches, trim procedure and the logs of a sign-off run. Each
case below was fixed at its cause or is listed in ``signoff/pending``, and no
limit moved.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim passed parts whose true peak was out of band when the
       tester's readings were 0.2 dB off: 318 of 6195 swept cases over fixed,
       tilted and random errors, one of them two codes from the best.
     - peak, yield
     - A verdict on the range of peaks that the readings allow, with the
       neighbouring code read while the range reaches out of the band. It is
       built for 0.02 dB between readings, because at 0.2 dB it refused a third
       of the good parts. At 0.2 dB it still passes 129 cases of the design
       shape and 931 of the extracted shape out of band (closed below), and at
       0.02 dB it refuses parts between two codes, as it refused both ss
       corners before the pin routes (closed below).
     - ``tests/test_trim_errors.py`` and ``python tests/trim_errors.py``, which
       print the three counts (``runs/trim_reading_error.txt``, before and
       after), the 0.2 dB cases as listed misses, ``trim_points`` and
       ``trim_pass`` printed by the ``trim`` bench, and the items
       ``trim_reading_error`` and ``trim_yield`` in ``signoff/pending``.
   * - The code pins had no state in silicon. With the pins at mid-rail the
       extraction peaked at 2.255 GHz with M1 at 5.96 mA.
     - every row
     - Pulls of about 150 kOhm of high_po in ``lna_dac`` and ``lna_bank``,
       drawn, to bias 8 and cap 3. The ``function`` bench leaves the pins
       open.
     - ``function_typical`` with open pins, ``pin_default`` (open pins within
       0.3 uV of their levels) and ``pin_override`` (a 1 kOhm driver against
       each pull within 14.5 mV of its rail) at every corner, and the pulls'
       201 uW printed by the ``pins`` bench.
   * - MB's degeneration copied a DC drop that the coil model invented (0.82
       ohm in Ls). With 0.05 ohm the mirror error read 3.7 to 5.9 % at
       ss_cold.
     - power, gain
     - Coils with their Q at 2.44 GHz and 0.1 ohm at DC, and MB's source on
       the ``source`` pin beside M1's, with its gate following the pin at RF
       through 5 pF.
     - ``mirror_error`` at every corner with Ls's DC resistance at 0.05 and
       1 ohm (1.54 % at most), M1's supply sensitivity printed by the
       ``mirror`` bench (12.3 to 18.1 %/V), and ``runs/crossings.txt``.
   * - The guard ring around M1 and M2 was strapped in metal on one bar.
     - mu, noise
     - Every bar is strapped in met1 and tied to the vss strap. The gate
       straps cross the left bar on met2, and the right bar is placed beyond
       the cascode trunk. The farthest bar is some 17 ohm from vss.
     - DRC and LVS in ``signoff/lna_core.toml`` and ``signoff/lna_top.toml``,
       and every row of ``signoff/lna.toml`` on the new extraction.
   * - The RF pins sat 71 to 98 um inside the cell and their routes were in
       no bench.
     - nf, s11
     - Every pin is brought to the cell's edge, the RF pins on the left with
       ``vss`` between them, ``tank`` at the top and ``out`` on the right. The
       routes are drawn, so extracted, and their estimated inductance and
       resistance sit in ``spice/cumin_lna.spice``. A LEF abstract is written
       from the GDS by ``lna/lef.py``.
     - the lef check of ``signoff/lna_top.toml``, and every row of
       ``signoff/lna.toml`` with the routes.
   * - The multi-finger sentence said that one nf=150 device carries more
       current at the slow and fast corners; it carries less at ff_cold.
     - documents
     - The README and ``doc/failures.rst`` give both signs, and M1 and M2 are
       written finger by finger, typed out by ``spice/fingers.py``.
     - every schematic run beside the extracted ones.
   * - No planted fault was caught by a figure of the model.
     - model
     - A row on the model's own assumption, ``model_tank_linearity``: the
       tank's capacitance at each bank code within 58 fF of the line in the
       code that the model assumes.
     - the ``[[fault]]`` entry ``bank_bit_order_model``, caught at every
       corner with 219 to 295 fF in the fault run of ``make signoff``.
   * - The pending list held items that were done and left out the undrawn
       ``lna_bias``.
     - CI
     - The done items were removed, and every open part is listed, the bias
       layout among them.
     - ``signoff/pending``, printed by ``make check``.
   * - The bank spans +-6.4 to +-6.9 % over the crossings against the
       specification's about +-11 %.
     - peak
     - The steps are kept at 42 to 60 MHz for the trimmed peak's margin, the
       span is stated beside the specification's figure, and the end codes'
       reach beyond 2.44 GHz is judged against a +-3 % Ld.
     - ``bank_reach`` at every corner (1.9 % at least, 1.5 % needed) and in
       ``runs/crossings.txt`` (2.25 % at least).

Review of the repaired macro
----------------------------

The macro with its code pulls, coil model, bias on the source pin, strapped
ring, pins on the edge, LEF abstract and a trim built for 0.02 dB was reviewed
from the change, the reviewer's own decks, a linearised estimate of the trim on
the extracted shape, sweeps of part shapes and reading errors, and bank runs at
crossings that the project did not run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim held only a near-ideal tester. The response is the product
       of two broad curves, so a tilt across the readings read as an offset of
       the peak. At 0.1 dB between readings it passed 52 of 6720 swept cases
       out of band and refused 8.3 % of the good parts, and at its own
       0.02 dB it refused 5.4 %.
     - peak, yield
     - Rq went from 260 to 900 ohm, which raises the tank's loaded Q from
       2.4 to 3.3 in the ``model`` bench's fit at tt. The trim reads six
       frequencies on both flanks, fits the gain's physical shape, bounds
       each code's peak with the weights of least sum, and fits the codes
       read together with a shared input network. It is built for readings
       that agree within 0.1 dB. Over 702 part shapes of the landed design
       at 0.1 dB it passes no part out of band and refuses 0.94 % of the
       good parts, after 4.01 % and 2.59 % in the first two procedures.
     - ``trim_pass`` at every corner, ``tests/test_trim.py`` (known shapes,
       both orders of unequal readings, missing and garbled readings),
       ``make trim-errors`` with the counts at 0.02 to 0.2 dB in
       ``runs/trim_reading_error.txt`` and the datasheet's curve.
   * - The bank lost its reach at a crossing. At fs, 1.98 V, -40 C with the
       resistors low and the capacitors high code 0 peaked at 2.440 GHz, and
       the spare reach sat on the low side.
     - peak
     - The bank is centred over the corners and the crossings where the
       tank sits lowest (fs, 1.62 V, 85 C, resistors low, capacitors high)
       and highest (sf, 1.98 V, -40 C, resistors high, capacitors low), with
       fixed units of 10.73 um and switched units of 7.05 um. The tank moves
       10.9 to 12.1 % between those two, so code 0 must sit 15.5 % above
       code 7 and three binary bits give steps of 38 to 64 MHz, not the
       40 MHz that the trim's budget hoped for. The trim is built for these
       steps.
     - ``bank_reach`` and ``bank_step`` at every corner and, in
       ``signoff/lna_reach.toml``, at the two crossings and the failing case
       (1.68 % at least), and ``runs/crossings.txt``.
   * - The follow capacitor hung the bias stack on M1's source. With its
       bottom plate of about 40 fF on the node mu_source read 1.055 at
       ss_cold, and 100 fF read 1.0496 at ss_hot.
     - mu_source
     - The stack leg's and the replica's drains reach MB's gate through
       260 ohm, which carries no DC current. The capacitor's bottom plate
       and its route, 46 fF from the kit's Magic figures, sit on the source
       node in ``spice/cumin_lna.spice``. Below 1 GHz the least mu_source is
       set by Rb and the input network, not by this node.
     - ``mu_source_extreme_codes`` at every corner (1.062 at least),
       ``mu_source``, ``settle`` and ``mirror_error``.
   * - The LEF's RF pins were signal pins as large as a MIM plate, so a
       router could land anywhere over Cdc.
     - integration
     - ``rfin`` and ``gate`` have a landing of 2 by 10 um at the left edge,
       drawn as a pin shape that the abstract takes as the whole pin, with
       the rest of the plate as obstruction. The RF and bias pins are
       ``USE ANALOG``.
     - the lef check of ``signoff/lna_top.toml`` and ``tests/test_lef.py``.
   * - The README's command for one bench at one corner stopped in a fresh
       shell with "No module named skrf".
     - documents
     - ``make sim BENCH=... CORNER=...`` puts the venv on PATH.
     - ``make sim BENCH=trim CORNER=tt`` run with an empty HOME and a bare
       PATH.
   * - The coil model gave its inductance at 2.44 GHz alone, the application
       circuit gave nominal values, and 27 um of the core's source trunk was
       in no netlist.
     - nf, mu
     - The coil model and the application circuit say that each coil is its
       inductance at 2.44 GHz. The trunk joins the source route's estimate,
       now 78 pH and 0.55 ohm.
     - the application circuit, and the ``mu_source`` and ``nf`` rows with
       the route.
   * - Ld's return, the peak's quantity and the loads at ``rfin`` and the
       mixer's far side went unsaid; Ld returned at the board supply is not
       stable.
     - stability
     - Stated in the application circuits, pin rows and result labels.
     - README and datasheet.

Review of the plan for the differential version
-----------------------------------------------

The plan for the differential version was reviewed before its circuits were
written, with the reviewer's own decks on the kit's models. The fixes below are
built into the schematic of ``cumin_lna_diff``, and the last column names
what covers each. The figures are from the schematic with estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A double-balanced mixer with all four switches on joins the two
       outputs through its IF nodes, and the gain from the port falls under
       13 dB.
     - gain
     - The bench's mixer holds one diagonal pair on and the other off, the
       state of one LO phase (``mixer_quad`` in
       ``benches/diff_bench.spice``). A scratch AC run at tt, cap 3 and bias
       8 read 10.1 dB with all four on, against 24.9 dB with one pair.
     - ``gain`` and ``function`` at every corner.
   * - A common-mode rejection row of 25 dB cannot be met by a
       pseudo-differential core, whose common-mode half circuit is its
       differential one.
     - scope
     - No rejection row and no tail device. Mode conversion is held over
       mismatch, and the common mode is held stable. The four-port runs of
       the trim bench read Scc21 6.8 to 7.0 dB under Sdd21 at 2.44 GHz in
       the sign-off run at e6a0d8f. The common mode, which sees the bond
       wires, is damped by the bank's shared fixed plate and a cascode
       decoupling of 1.25 pF (``doc/failures.rst``).
     - ``mode_conversion`` (at least 30 dB under Sdd21 over 30 samples at
       tt), ``mu_cm_load``, ``mu_cm_source`` and
       ``mu_cm_source_extreme_codes`` at every corner.
   * - The series-pair bank with pairs of twice the unit doubles the step,
       and with its plates at vdd/2 the on switch has almost no gate drive
       at ss_cold.
     - bank_step, nf
     - One unit on each side of a series switch, so each tank moves by the
       single-ended step, and a 1 um shunt switch on each plate that pulls
       it to vss on the same code. The unit is 6.91 um, because the open
       series switch loads its plates less than the single-ended switch.
       Branch Q is 24.1 at tt and 21.4 at ss_cold in scratch runs of the
       bank on the schematic.
     - ``bank_step``, ``bank_monotonic`` over 30 samples, ``bank_reach``,
       ``device_voltage`` on the series and shunt switches, and the planted
       fault ``tests/faults/diff_bank_shunt.patch``.
   * - MB as its own island at a row's end would carry 20 to 28 % less
       current a finger than M1, so M1 would run that much over its ratio.
     - power, mirror
     - MB and the replica of M2 sit inside the rows of M1 and M2 between
       grounded-gate dummies, and every finger carries the sa, sb and sd of
       its place in the row (``lna/fingers.py``, typed by
       ``spice/fingers.py``). M1's end fingers still carry 1.0 to 1.5 % less
       than the inner ones, which the replica's size centres over the
       corners.
     - ``mirror_error`` at every corner on the schematic with sa, sb and
       sd. The drawn bias's LVS follows with its layout
       (``lna_diff_layout`` in ``signoff/pending``).
   * - A second full configuration would take CI past 30 minutes.
     - CI
     - ``make check`` runs the two model configurations side by side, each
       into its own log that ends with its time. The four-port runs are
       limited to the trimmed codes and the four extreme code pairs, and the
       mismatch samples of mode conversion to one four-port run each.
     - the clean-clone CI time in the README, with each configuration's
       own time (1250 s in all at c29f3a3, ``lna`` 1082 s and ``lna_diff``
       837 s side by side).
