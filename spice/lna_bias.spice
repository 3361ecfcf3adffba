.subckt lna_bias idac gate vdd vss
* pmos diode and mirror, l 0.5 um for a small vds error
xp1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xp2 mirror idac vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* replica of m2 at W1/50
* It runs in triode because mb's gate is tied to its drain. So mb's drain sits near mb's gate voltage, not at m1's drain.
xm2r mirror vdd master vss sky130_fd_pr__nfet_01v8 w=7.92 l=0.15 nf=3 ad=1.531 as=1.531 pd=11.72 ps=11.72

* mb, W1/50 in fingers of m1 (N = 50)
xmb master mirror vss vss sky130_fd_pr__nfet_01v8 w=7.92 l=0.15 nf=3 ad=1.531 as=1.531 pd=11.72 ps=11.72

* decoupling, 20 pF, so that rb ends on a low impedance down to 0.1 GHz, where mu_source is tightest
* only the dac current charges this node and cdc after power-up, so the bias takes about 300 ns at code 0
xcdec1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec3 mirror vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec4 mirror vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* rb, 0.75 kohm, so that |s11| at rfin, and with it mu_source, keeps room at 0.1 GHz with the resistor corner high
xrb mirror gate vss sky130_fd_pr__res_high_po w=1.41 l=2.6
.ends lna_bias
