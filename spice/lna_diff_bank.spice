.subckt lna_diff_bank tank_p tank_n cap2 cap1 cap0 vdd vss
* each tank moves by the single-ended bank's step, because a unit on each side in series with its
* switch loads each tank by one unit against the differential virtual ground
* first cut: the single-ended units and fixed part on each side

* fixed part, bottom plates joined and taken to vss through 50 ohm
* The tank's inductors return at the board supply and its capacitance at the die's vss, so in the
* common mode the bond wires join the tank loop and the common-mode two-port came within 0.02 of
* instability at 2.1 GHz. The differential currents cancel in the shared plate, so the 50 ohm
* damps the common mode alone.
xfixed1_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed2_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed3_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed4_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed1_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed2_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed3_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xfixed4_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xdamp1 fixed_plate vss vss sky130_fd_pr__res_high_po w=5.73 l=0.48
xdamp2 fixed_plate vss vss sky130_fd_pr__res_high_po w=5.73 l=0.48

* every unit pair: tank_p, unit, series switch, unit, tank_n, top plates on the tanks
* The series switch sits at the virtual ground, so 14.1 um, half the single-ended switch, gives the
* same branch q. Off, both plates sit at vdd/2 on their pulls. On, a small shunt switch on each
* plate takes it to vss, so the series switch sees its full gate drive rather than vdd/2 under it.

* branch 0, 1 unit pair
xcap0_1_p tank_p plate0_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap0_1_n tank_n plate0_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch0_1 plate0_p cap0 plate0_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xshunt0_p plate0_p cap0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt0_n plate0_n cap0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup0_p vdd plate0_p vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown0_p plate0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpullup0_n vdd plate0_n vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown0_n plate0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 1, 2 unit pairs
xcap1_1_p tank_p plate1_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap1_1_n tank_n plate1_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch1_1 plate1_p cap1 plate1_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xcap1_2_p tank_p plate1_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap1_2_n tank_n plate1_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch1_2 plate1_p cap1 plate1_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xshunt1_p plate1_p cap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt1_n plate1_n cap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup1_p vdd plate1_p vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown1_p plate1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpullup1_n vdd plate1_n vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown1_n plate1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 2, 4 unit pairs
xcap2_1_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_1_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch2_1 plate2_p cap2 plate2_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xcap2_2_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_2_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch2_2 plate2_p cap2 plate2_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xcap2_3_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_3_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch2_3 plate2_p cap2 plate2_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xcap2_4_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_4_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch2_4 plate2_p cap2 plate2_n vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=2 ad=2.045 as=4.089 pd=14.68 ps=29.36
xshunt2_p plate2_p cap2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt2_n plate2_n cap2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup2_p vdd plate2_p vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown2_p plate2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpullup2_n vdd plate2_n vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown2_n plate2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* code pins held at code 3 when open, as in the single-ended bank
xcodedown2 cap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup1 vdd cap1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup0 vdd cap0 vss sky130_fd_pr__res_high_po w=0.35 l=150
.ends lna_diff_bank
