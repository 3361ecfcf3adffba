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
     - 5 pF MIM block Cdc from ``rfin`` to M1's gate inside ``lna_core``,
       bias resistor on the gate side.
     - ``function`` bench at tt, which prints M1's drain current beside N
       times the DAC current.
   * - The gain budget was 6 to 15 dB low. A matched input at 5 mA gives
       fT/f near 8, so an unloaded tank gave 28 to 36 dB and IIP3 fell to
       -15 to -22 dBm.
     - IIP3
     - Gain budgeted as (fT/f)(R/Rs). The de-Q resistor Rq sets the tank at
       90 to 135 ohm, and the sizing holds gain between 13 and 22 dB.
     - ``gain`` row at every corner, ``runs/front.csv``; IIP3 waits for the
       model bench.
   * - mu could not reach 1.05 at the band edges, because |S11| and |S22|
       were near 0.99 at 0.1 GHz and |S11| near 1 at 10 GHz with Lg ahead of
       port 1.
     - mu_load, mu_source
     - Ports at the ``rfin`` and ``out`` pins, Rout of 1 kOhm and Ro of
       30 ohm. Rb went from the planned 1.5 kOhm to 0.75 kOhm, because
       1.5 kOhm left mu_source at 1.047 at 0.1 GHz in the ``trim`` bench at tt
       on the schematic.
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
     - ``model_gain`` row, once the model bench is built.
   * - A 7 mA core at code 15 gave 16.07 mW, and MB at 0.6 V against M1 at
       1.1 V drifted the mirror ratio.
     - power
     - Core capped at 6 mA at code 8, MB under a replica of M2.
     - ``power`` row at tt, mirror error in the ``function`` bench.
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
     - One top cell will place and route the core, DAC and bank, and its
       extraction carries the binding rows. The wire loads between blocks stay
       in the top netlist until then.
     - open: the layout is not drawn yet (``signoff/pending``).
   * - The trim compared an absolute LNA gain that the tester cannot read
       through its mixer and baseband.
     - trim
     - The reading carries a correction with a tolerance. The test limit is
       13 dB plus the tolerance, and bias code 8 is kept when the reading is
       within tolerance of the target.
     - ``tests/test_trim.py``.
   * - No simulated netlist held M1's gate or input wiring resistance, which
       costs about 0.2 dB of NF near the limit.
     - nf
     - An estimated series resistor at ``rfin`` in the top netlist, kept
       after extraction because extraction is capacitance only.
     - ``nf`` row; the value is recalculated from the drawn core.
