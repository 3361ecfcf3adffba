.subckt lna_diff_bank tank_p tank_n cap2 cap1 cap0 vdd vss
* centred as lna_bank is, on the crossings of the ranges rather than on tt. Code 0 must peak 1.5 %
* above 2.44 GHz where the tank sits lowest (fs, 1.62 V, 85 C, res low, cap high) and code 7 1.5 %
* below where it sits highest (sf, 1.98 V, -40 C, res high, cap low). lna_diff_reach's run of the
* bank bench on the schematic leaves 0.93 % to spare at either end and puts code 3 at 2.446 GHz at tt.
* The unit, held at lna_bank's step, sets the span and the fixed part the centre, so one end can
* gain reach only at the other's expense.

* fixed part, four 11.665 um units a side
* The bottom plates are joined and taken to vss through three 107 ohm resistors (36 ohm). The
* tanks' coils return at the board supply and their capacitance at the die's vss, so in the common
* mode the bond wires join the tank loop. The differential currents cancel in the shared plate, so
* the resistors damp the common mode alone. In the four-port run of the whole circuit on the
* schematic, the common-mode mu_source at ss_cold, cap 0 and bias 15 is 1.052 with 36 ohm, 1.045
* with 50 ohm, 1.020 with 79 ohm and 1.035 with 20 ohm.
xfixed1_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed2_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed3_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed4_p tank_p fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed1_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed2_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed3_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xfixed4_n tank_n fixed_plate sky130_fd_pr__cap_mim_m3_1 w=11.665 l=11.665
xdamp1 fixed_plate vss vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xdamp2 fixed_plate vss vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xdamp3 fixed_plate vss vss sky130_fd_pr__res_high_po w=5.73 l=0.6

* unit pairs: tank_p, unit, series switch, unit, tank_n, top plates on the tanks
* The series switch sits at the differential virtual ground, so each tank sees one unit. A unit of
* 6.91 um rather than lna_bank's 7.05 um gives each tank lna_bank's step (89.4 fF a code at tt
* against 89.5 fF, each bank alone at 2.44 GHz on the schematic), because an open series switch
* loads its plates less than lna_bank's 28.2 um switch does.
* The series switch is two 6.91 um fingers a unit, half of lna_bank's switch scaled with the unit,
* so each side sees lna_bank's on resistance. The on units' q at code 7 is 24.1 at tt and 21.4 at
* ss_cold (lna_bank 23.5 and 20.9) in the same run.
* Every other series switch is turned round, and branch 0's is two single fingers, so both plates
* carry the same diffusion. With every drain on the tank_p side, tank_n sat 14 fF above tank_p at
* code 0.
* Off, both plates sit at vdd/2 on their pulls. On, a 1 um shunt switch takes each plate to vss, so
* the series switch gets its full gate drive. It holds the plate within 12 mV of vss against the
* pulls at the four corners (operating point, bank alone on the schematic).

* branch 0, 1 unit pair
xcap0_1_p tank_p plate0_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap0_1_n tank_n plate0_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xswitch0_1a plate0_p cap0 plate0_n vss sky130_fd_pr__nfet_01v8 w=6.91 l=0.15 nf=1 ad=2.004 as=2.004 pd=14.4 ps=14.4
xswitch0_1b plate0_n cap0 plate0_p vss sky130_fd_pr__nfet_01v8 w=6.91 l=0.15 nf=1 ad=2.004 as=2.004 pd=14.4 ps=14.4
xshunt0_p plate0_p cap0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt0_n plate0_n cap0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup0_p vdd plate0_p vss sky130_fd_pr__res_high_po w=0.35 l=150
xpullup0_n vdd plate0_n vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown0_p plate0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown0_n plate0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 1, 2 unit pairs
xcap1_1_p tank_p plate1_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap1_1_n tank_n plate1_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap1_2_p tank_p plate1_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap1_2_n tank_n plate1_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xswitch1_1 plate1_p cap1 plate1_n vss sky130_fd_pr__nfet_01v8 w=13.82 l=0.15 nf=2 ad=2.004 as=4.008 pd=14.4 ps=28.8
xswitch1_2 plate1_n cap1 plate1_p vss sky130_fd_pr__nfet_01v8 w=13.82 l=0.15 nf=2 ad=2.004 as=4.008 pd=14.4 ps=28.8
xshunt1_p plate1_p cap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt1_n plate1_n cap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup1_p vdd plate1_p vss sky130_fd_pr__res_high_po w=0.35 l=150
xpullup1_n vdd plate1_n vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown1_p plate1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown1_n plate1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 2, 4 unit pairs
xcap2_1_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_1_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_2_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_2_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_3_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_3_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_4_p tank_p plate2_p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcap2_4_n tank_n plate2_n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xswitch2_1 plate2_p cap2 plate2_n vss sky130_fd_pr__nfet_01v8 w=13.82 l=0.15 nf=2 ad=2.004 as=4.008 pd=14.4 ps=28.8
xswitch2_2 plate2_n cap2 plate2_p vss sky130_fd_pr__nfet_01v8 w=13.82 l=0.15 nf=2 ad=2.004 as=4.008 pd=14.4 ps=28.8
xswitch2_3 plate2_p cap2 plate2_n vss sky130_fd_pr__nfet_01v8 w=13.82 l=0.15 nf=2 ad=2.004 as=4.008 pd=14.4 ps=28.8
xswitch2_4 plate2_n cap2 plate2_p vss sky130_fd_pr__nfet_01v8 w=13.82 l=0.15 nf=2 ad=2.004 as=4.008 pd=14.4 ps=28.8
xshunt2_p plate2_p cap2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt2_n plate2_n cap2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup2_p vdd plate2_p vss sky130_fd_pr__res_high_po w=0.35 l=150
xpullup2_n vdd plate2_n vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown2_p plate2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown2_n plate2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* code pins held at code 3 when open, as in lna_bank
xcodedown2 cap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup1 vdd cap1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup0 vdd cap0 vss sky130_fd_pr__res_high_po w=0.35 l=150
.ends lna_diff_bank
