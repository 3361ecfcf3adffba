.subckt lna_core rfin gate source tank out cascode vdd vss
* junctions: 0.29 um contacted strips shared by fingers, drain on floor((nf+1)/2) strips, source on floor((nf+2)/2)
* every mim has its top plate (c0) first and its metal3 bottom plate (c1) second

* input dc block, 10 pF, top plate on the gate
* The bottom plate's substrate capacitance lands on rfin, where the match absorbs it.
* 10 pF rather than 5 pF halves the series reactance that rb sees at 0.1 GHz, which lets rb rise.
xcdc1 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc2 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc3 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc4 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc5 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc6 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc7 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc8 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* W1 396 um at 5 mA from the first sizing front, in 150 fingers so that mb is 6 of them
xm1 drain gate source vss sky130_fd_pr__nfet_01v8 w=396 l=0.15 nf=150 ad=57.42 as=58.19 pd=439.5 ps=445.4

* cascode, same fingers as m1, gate on the decoupled cascode node
xm2 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=396 l=0.15 nf=150 ad=57.42 as=58.19 pd=439.5 ps=445.4

* de-q, 260 ohm for a loaded tank q of 3.5 with Ld 2.2 nH
xrq tank vdd vss sky130_fd_pr__res_high_po w=5.73 l=3.3

* output coupling, 1.5 pF, bottom plate on the tank, whose capacitance the bank trims out
xcc coupled tank sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* ro, 4 x 120 ohm
xro1 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro2 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro3 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro4 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83

* rout, 1 kohm
xrout out vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* cascode gate decoupling, 5 pF, so that m2's gate is an ac ground well below 1/gm2 at 2.44 GHz
xccas1 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas2 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas3 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas4 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* supply decoupling, 20 pF, so that the tank current closes on chip and not through the bond wires
xcsup1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsup2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsup3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsup4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* damped decoupling, 40 pF through 10.8 ohm, about sqrt(L/C) of the two bond wires
* The plain 20 pF alone resonates with the bond wires near 0.8 GHz, where mu_load goes negative.
xcdamp1 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp2 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp5 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp6 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp7 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp8 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrdamp1 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp2 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp3 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp4 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp5 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp6 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp7 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp8 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp9 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp10 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp11 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp12 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
.ends lna_core
