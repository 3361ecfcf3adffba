.subckt lna_diff_bias idac gate_p gate_n cascode source_p source_n vdd vss
* pmos mirror, l 2 um, because the stack leg's drain sits up to 0.51 V above the diode's at ss_cold
* Even so the stack leg carries 0.7 % less than twice the diode's current there (schematic).
xp1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* stack leg, twice the dac current, into the replica of m2 over mb
xp2_1 feed idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
xp2_2 feed idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* cascode leg, once the dac current
xp3 cascode idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* replica of m2, split between m2's two rows, 10 fingers against mb's 6
* m1's fingers near the ends of its row carry less than those in the middle, where mb sits, so m1
* runs 1.0 to 1.5 % under 35 times mb at equal drain voltages. At 20 uA a finger the replica's higher
* vgs sets mb's drain 1 to 27 mV below m1's, the most at ff_cold, which centres the mirror error
* over the corners. With 14 fingers mb's drain sat above m1's at ss, and m1 ran 3.1 % short at
* ss_cold (schematic, benches/diff_mirror.sp).
* m2r_p: 5 fingers of 2.64 by 0.15 um within 105 of m2_p, typed by spice/fingers.py
xm2r_p_1 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=24.05 sb=26.25 sd=0.29
xm2r_p_2 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=24.49 sb=25.81 sd=0.29
xm2r_p_3 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=24.93 sb=25.37 sd=0.29
xm2r_p_4 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=25.37 sb=24.93 sd=0.29
xm2r_p_5 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=25.81 sb=24.49 sd=0.29
* m2r_n: 5 fingers of 2.64 by 0.15 um within 105 of m2_n, typed by spice/fingers.py
xm2r_n_1 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=24.05 sb=26.25 sd=0.29
xm2r_n_2 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=24.49 sb=25.81 sd=0.29
xm2r_n_3 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=24.93 sb=25.37 sd=0.29
xm2r_n_4 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=25.37 sb=24.93 sd=0.29
xm2r_n_5 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4594 as=0.4594 pd=3.516 ps=3.516 sa=25.81 sb=24.49 sd=0.29

* mb, split between m1's two rows, 3 fingers against each half's 105 (N = 35), so 200 uA at code 8
* gives 3.5 mA a half. Each half's sources join its m1's at its own source pin.
* mb_p: 3 fingers of 2.64 by 0.15 um within 105 of m1_p, typed by spice/fingers.py
xmb_p_1 master stack_p source_p vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=3.9067 ps=3.9067 sa=24.05 sb=25.37 sd=0.29
xmb_p_2 master stack_p source_p vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=3.9067 ps=3.9067 sa=24.49 sb=24.93 sd=0.29
xmb_p_3 master stack_p source_p vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=3.9067 ps=3.9067 sa=24.93 sb=24.49 sd=0.29
* mb_n: 3 fingers of 2.64 by 0.15 um within 105 of m1_n, typed by spice/fingers.py
xmb_n_1 master stack_n source_n vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=3.9067 ps=3.9067 sa=24.05 sb=25.37 sd=0.29
xmb_n_2 master stack_n source_n vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=3.9067 ps=3.9067 sa=24.49 sb=24.93 sd=0.29
xmb_n_3 master stack_n source_n vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=3.9067 ps=3.9067 sa=24.93 sb=24.49 sd=0.29

* cascode node: a diode at mb's density lifted by the dac current through rc
* rc of 3.9 kohm keeps the cascode leg's pmos 96 mV over its vdsat at code 15 at ss_hot and 126 mV
* at ss_cold, where 4.7 kohm left 9 and 36 mV. At code 0 at ff_cold m1 keeps 168 mV and mb 148 mV
* over theirs, and m2r keeps 195 mV at code 15 at ss_hot (schematic operating points).
xmc_1 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmc_2 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmc_3 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xrc cascode low vss sky130_fd_pr__res_high_po w=1.41 l=15.7

* each half of mb has its own gate, which follows its own source at rf
* The two sources swing in opposite directions, so one gate on both would leave the differential
* swing across each half's vgs, which mb would rectify.
* The stack leg charges the follow capacitors, the decoupling and both input dc blocks at power-up.
* With 5 pF here, 510 ohm to hold and 10 pF of decoupling, m1 still drifted 0.52 % between 500 and
* 600 ns at ss_cold (schematic, benches/diff_function.sp), so each capacitor is 2.5 pF. 260 ohm to
* hold also lifted the common-mode mu_source near 3.2 GHz at ss_cold and bias code 15 to 1.053, where
* 510 ohm, 5 pF and 10 pF gave 1.046, both with 5 pF on the cascode node.
xcfollow_p stack_p source_p sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xcfollow_n stack_n source_n sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xrfollow_p stack_p hold vss sky130_fd_pr__res_high_po w=2.85 l=1.0
xrfollow_n stack_n hold vss sky130_fd_pr__res_high_po w=2.85 l=1.0

* stack leg and replica drains parted from each gate by about 260 ohm
xrfeed_p feed stack_p vss sky130_fd_pr__res_high_po w=2.85 l=1.0
xrfeed_n feed stack_n vss sky130_fd_pr__res_high_po w=2.85 l=1.0

* decoupling at the rbs' far end, 5 pF
* Only the common mode reaches hold, because the differential currents cancel there. Without it the
* common-mode mu falls below 1 near 3.3 GHz at ss_cold.
xcdec hold vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* one rb, 1.2 kohm, to each gate
xrb_p hold gate_p vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrb_n hold gate_n vss sky130_fd_pr__res_high_po w=1.41 l=4.0
.ends lna_diff_bias
