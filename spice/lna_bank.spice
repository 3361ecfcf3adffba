.subckt lna_bank tank cap2 cap1 cap0 vdd vss
* sized for a 1.92 pF tank at code 3 (Ld 2.2 nH), 0.45 pF of it in the core and wiring
* switched unit 0.0487 x 1.92 pF = 94 fF, which is 5.7 % of the tank at code 0
* drawn unit 94 fF + 8 fF left in series with an open switch = 102 fF, 2 fF/um2 x 7.15 um x 7.15 um
* fixed 1.47 pF - 3 x 102 fF on - 4 x 10 fF off = 1.08 pF planned, 0.86 pF drawn
* The extracted core and bank hang some 0.2 pF more on the tank than planned (tank wiring, and
* metal4 over metal3 that the extraction counts beside each mim). The coils' loss, which rises
* through the band, pulls the gain peak some 1 % under the tank's resonance, so the four units are
* 10.35 um, which puts code 3 at 2.44 GHz at tt.

* fixed part, bottom plates on vss
xfixed1 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35
xfixed2 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35
xfixed3 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35
xfixed4 tank vss sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35

* each unit has its own 29 um switch (branch q about 26 at tt, 14 at ss_hot), scaled with the unit
* the pull-up and pull-down hold an open plate at vdd/2, so the switch's drain junction stays
* reverse-biased under the tank swing while plate plus swing stays under the supply
* every unit has its top plate on the tank and its bottom plate on the switch, which shorts the
* bottom plate's substrate capacitance when on and puts it in series when off

* branch 0, one unit
xcap0_1 tank plate0 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xswitch0_1 plate0 cap0 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xpullup0 vdd plate0 vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown0 plate0 vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 1, two units
xcap1_1 tank plate1 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcap1_2 tank plate1 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xswitch1_1 plate1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xswitch1_2 plate1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xpullup1 vdd plate1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown1 plate1 vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* branch 2, four units
xcap2_1 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcap2_2 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcap2_3 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcap2_4 tank plate2 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xswitch2_1 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xswitch2_2 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xswitch2_3 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xswitch2_4 plate2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.31 pd=30.16 ps=45.24
xpullup2 vdd plate2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xpulldown2 plate2 vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* code pins held at code 3 when open, by the plate pulls' 150 kOhm
* a 1k driver against a pull draws 9 to 16 uA over the corners and sits within 16 mV of its rail
xcodedown2 cap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup1 vdd cap1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xcodeup0 vdd cap0 vss sky130_fd_pr__res_high_po w=0.35 l=150
.ends lna_bank
