.subckt lna_core rfin gate source tank out vdd vss
* junctions: 0.29 um contacted strips shared by fingers, drain on floor((nf+1)/2) strips, source on floor((nf+2)/2)

* input dc block, 5 pF
xcdc1 rfin gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc2 rfin gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc3 rfin gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc4 rfin gate sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* front row 18: W1 396 um, Ls 0.51 nH, Lg 6.2 nH, Ld 2.2 nH, 5.3 mA, in 150 fingers so that mb is 3 of them
xm1 drain gate source vss sky130_fd_pr__nfet_01v8 w=396 l=0.15 nf=150 ad=57.42 as=58.19 pd=439.5 ps=445.4

* cascode, same fingers as m1
xm2 tank vdd drain vss sky130_fd_pr__nfet_01v8 w=396 l=0.15 nf=150 ad=57.42 as=58.19 pd=439.5 ps=445.4

* de-q, 260 ohm for a loaded tank q of 3.5 with Ld 2.2 nH
xrq tank vdd vss sky130_fd_pr__res_high_po w=5.73 l=3.3

* output coupling, 1.5 pF
xcc tank coupled sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* ro, 4 x 120 ohm
xro1 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro2 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro3 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro4 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83

* rout, 1 kohm
xrout out vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13
.ends lna_core
