.subckt lna_bank tank cap2 cap1 cap0 vdd vss
* centred on the crossings of the ranges, not on tt: code 0 must peak 1.5 % above 2.44 GHz where the
* tank sits lowest (fs, 1.62 V, res low, cap high) and code 7 1.5 % below where it sits highest (sf,
* 1.98 V, res high, cap low), with 0.44 and 0.18 % to spare in lna_reach's run at 05fed56.
* Those two ends set both the fixed part and the unit, so the steps cannot shrink without giving
* up reach. The tank spreads by some 11 % between the two, mostly from the mim corner, which
* moves every unit by 11.5 % in area and 0.095 um an edge.
* unit 2 fF/um2 x 7.05 um x 7.05 um, which adds 86 fF a code to the extracted bank at tt once the
* open switches' share is taken off
* fixed four 10.73 um units, which put code 3 at 2.441 GHz at tt

* fixed part, bottom plates on vss
xfixed1 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.73 l=10.73
xfixed2 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.73 l=10.73
xfixed3 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.73 l=10.73
xfixed4 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.73 l=10.73

* each unit has its own 28.2 um switch (branch q about 26 at tt, 14 at ss_hot), scaled with the unit
* the pull-up and pull-down hold an open plate at vdd/2, so the switch's drain junction stays
* reverse-biased under the tank swing while plate plus swing stays under the supply
* every unit has its top plate on the tank and its bottom plate on the switch, which shorts the
* bottom plate's substrate capacitance when on and puts it in series when off

* branch 0, one unit
xcap0_1 tank plate0 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch0_1 plate0 cap0 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xpullup0 vdd plate0 vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown0 plate0 vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 1, two units
xcap1_1 tank plate1 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap1_2 tank plate1 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch1_1 plate1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xswitch1_2 plate1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xpullup1 vdd plate1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown1 plate1 vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 2, four units
xcap2_1 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_2 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_3 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xcap2_4 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
xswitch2_1 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xswitch2_2 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xswitch2_3 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xswitch2_4 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=28.2 l=0.15 nf=4 ad=4.089 as=6.133 pd=29.36 ps=44.04
xpullup2 vdd plate2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown2 plate2 vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* code pins held at code 3 when open, by the plate pulls' 150 kOhm
* a 1k driver against a pull draws 9 to 16 uA over the corners and sits within 16 mV of its rail
xcodedown2 cap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup1 vdd cap1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup0 vdd cap0 vss sky130_fd_pr__res_high_po w=0.35 l=150
.ends lna_bank
