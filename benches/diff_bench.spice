.param tone_amp=6.325m
xdut rfin_p rfin_n source_p source_n tank_p tank_n out_p out_n iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss cumin_lna_diff

* balun, then lg on each half
xbalun port bal_p bal_n 0 balun
xlg_p bal_p rfin_p coil l={lg} q=15 rdc={lg_rdc}
xlg_n bal_n rfin_n coil l={lg} q=15 rdc={lg_rdc}

* ls of each half to the board ground, ld of each half from the board supply
xls_p source_sense_p 0 coil l={ls} q=15 rdc={ls_rdc}
xls_n source_sense_n 0 coil l={ls} q=15 rdc={ls_rdc}
vsense_p source_p source_sense_p 0
vsense_n source_n source_sense_n 0
xld_p supply tank_feed_p coil l={ld} q=10 rdc={ld_rdc}
xld_n supply tank_feed_n coil l={ld} q=10 rdc={ld_rdc}
* each m1's drain current
vdrain_p tank_feed_p tank_p 0
vdrain_n tank_feed_n tank_n 0
xmixer out_p out_n vdd vss mixer_quad

* source: open-circuit ac 2, so v(out_p, out_n) reads gain against the available voltage
rsource src port 50 noisy=0
vsource src 0 dc 0 ac 2 sin(0 {tone_amp} 2.44g 0 0 0)

* next stage: a double-balanced passive mixer in one lo phase
* One diagonal pair is held on by its gate bias and the other off, so each output drives its own
* if node. With all four on, the if nodes would join the two outputs.
.subckt mixer_quad out_p out_n vdd vss
xsw1 out_p vdd if_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9
xsw2 out_p vss if_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9
xsw3 out_n vdd if_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9
xsw4 out_n vss if_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9
rif_p if_p vss 20k
cif_p if_p vss 50f
rif_n if_n vss 20k
cif_n if_n vss 50f
.ends mixer_quad
