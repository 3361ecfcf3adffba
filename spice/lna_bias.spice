.subckt lna_bias idac gate cascode source vdd vss
* pmos mirror, l 2 um, because the stack leg's drain sits up to 0.9 V below the diode's at ff and 1.98 V
xp1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* stack leg, twice the dac current, into the replica of m2 over mb
xp2_1 feed idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
xp2_2 feed idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* cascode leg, once the dac current
xp3 cascode idac vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* mb, its replica of m2 and mc are written finger by finger, as m1 and m2 are, because the kit
* shifts a device's threshold at the corners by its total width

* replica of m2, gate on the cascode node, so that mb's drain sits where m1's does
* It has 13 fingers against mb's 6, so that its lower vgs lifts mb's drain towards m1's, which m2's
* drain-induced barrier lowering holds 20 to 30 mV higher. It must stay saturated with its drain at
* mb's vgs, which caps the cascode node at about vgs + vth.
xm2r_1 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_2 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_3 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_4 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_5 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_6 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_7 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_8 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_9 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_10 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_11 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_12 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xm2r_13 feed cascode master vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86

* mb, W1/25 in fingers of m1 (N = 25), 6 fingers to halve the mirror's mismatch
* Its sources join m1's at the source pin inside the macro, so both see the same drop across Ls,
* whatever the coil's dc resistance. Its 200 uA returns through Ls with m1's.
xmb_1 master stack source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmb_2 master stack source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmb_3 master stack source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmb_4 master stack source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmb_5 master stack source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmb_6 master stack source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86

* cascode node: a diode at mb's density lifted by the dac current through rc
* rc of 4.7 kohm gives 0.47 V at code 8, so m1 and mb stay out of triode at code 0 with ff and 85 C,
* while m2r keeps at least 0.1 V over its vdsat at code 15 there
xmc_1 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmc_2 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xmc_3 low low vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
xrc cascode low vss sky130_fd_pr__res_high_po w=1.41 l=19.2

* mb's gate follows its source at rf
* mb's source is the source pin, which swings with the input. With its gate held to vss, mb would
* rectify that swing and the mirror would pull m1's bias down, so 5 pF ties the gate to the pin
* and about 450 ohm parts it from the quiet node that rb hangs on. More resistance slows the
* start-up, because the decoupling then charges through it. Bottom plate on the source pin.
xcfollow stack source sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrfollow stack hold vss sky130_fd_pr__res_high_po w=1.41 l=1.0

* stack leg and replica drains parted from mb's gate
* Tied straight to the gate, the drain junctions of the stack leg and the replica (0.22 pF) hung
* on the source pin through the 5 pF and cost mu_source about 0.03 at 8 to 9 GHz. About 260 ohm
* parts them. It carries only mb's gate current, so it costs no headroom.
xrfeed feed stack vss sky130_fd_pr__res_high_po w=2.85 l=1.0

* decoupling at rb's far end, 10 pF, so that rb ends on a low impedance down to 0.1 GHz
* 20 pF, charged through the 450 ohm by the stack leg, left M1 0.47 % short of its final current
* at 500 ns at ss_cold. Bottom plates on vss, where their substrate capacitance does no harm.
xcdec1 hold vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec2 hold vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* rb, 1.2 kohm: its noise current enters the gate beside the source's, so it is as large as
* |s11| at rfin allows at 0.1 GHz with the resistor corner high, where rb alone gives the port its loss
xrb hold gate vss sky130_fd_pr__res_high_po w=1.41 l=4.0
.ends lna_bias
