.subckt lna_diff_bias idac gate_p gate_n cascode source_p source_n vdd vss
* pmos mirror, l 2 um, because the stack leg's drain sits up to 0.9 V below the diode's at ff and 1.98 V
xp1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* stack leg, twice the dac current, into the replica of m2 over mb
xp2_1 feed idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
xp2_2 feed idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* cascode leg, once the dac current
xp3 cascode idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* replica of m2, split between m2's two rows, 14 fingers against mb's 6
* m2r_p: 7 fingers of 2.64 by 0.15 um within 105 of m2_p, typed by spice/fingers.py
xm2r_p_1 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=24.05 sb=27.13 sd=0.29
xm2r_p_2 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=24.49 sb=26.69 sd=0.29
xm2r_p_3 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=24.93 sb=26.25 sd=0.29
xm2r_p_4 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=25.37 sb=25.81 sd=0.29
xm2r_p_5 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=25.81 sb=25.37 sd=0.29
xm2r_p_6 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=26.25 sb=24.93 sd=0.29
xm2r_p_7 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=26.69 sb=24.49 sd=0.29
* m2r_n: 7 fingers of 2.64 by 0.15 um within 105 of m2_n, typed by spice/fingers.py
xm2r_n_1 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=24.05 sb=27.13 sd=0.29
xm2r_n_2 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=24.49 sb=26.69 sd=0.29
xm2r_n_3 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=24.93 sb=26.25 sd=0.29
xm2r_n_4 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=25.37 sb=25.81 sd=0.29
xm2r_n_5 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=25.81 sb=25.37 sd=0.29
xm2r_n_6 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=26.25 sb=24.93 sd=0.29
xm2r_n_7 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.4375 as=0.4375 pd=3.3486 ps=3.3486 sa=26.69 sb=24.49 sd=0.29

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
* rc of 4.7 kohm gives 0.47 V at code 8, so m1 and mb stay out of triode at code 0 with ff and 85 C,
* while m2r keeps at least 0.1 V over its vdsat at code 15 there
xmc_1 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmc_2 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmc_3 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xrc cascode low vss sky130_fd_pr__res_high_po w=1.41 l=19.2

* each half of mb has its own gate, which follows its own source at rf
* The two sources swing in opposite directions, so one gate on both would leave the differential
* swing across each half's vgs, which mb would rectify.
xcfollow_p stack_p source_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcfollow_n stack_n source_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrfollow_p stack_p hold vss sky130_fd_pr__res_high_po w=1.41 l=1.0
xrfollow_n stack_n hold vss sky130_fd_pr__res_high_po w=1.41 l=1.0

* stack leg and replica drains parted from each gate by about 260 ohm
xrfeed_p feed stack_p vss sky130_fd_pr__res_high_po w=2.85 l=1.0
xrfeed_n feed stack_n vss sky130_fd_pr__res_high_po w=2.85 l=1.0

* decoupling at the rbs' far end, 10 pF
xcdec1 hold vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec2 hold vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* one rb, 1.2 kohm, to each gate
xrb_p hold gate_p vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrb_n hold gate_n vss sky130_fd_pr__res_high_po w=1.41 l=4.0
.ends lna_diff_bias
