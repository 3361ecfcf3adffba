* four-port at the rfin and out pairs, with ls and ld on the board, the package in place and the bias running
xdut rfin_p rfin_n source_p source_n tank_p tank_n out_p out_n iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss cumin_lna_diff

xls_p source_p 0 coil l={ls} q=15 rdc={ls_rdc}
xls_n source_n 0 coil l={ls} q=15 rdc={ls_rdc}
xld_p supply tank_p coil l={ld} q=10 rdc={ld_rdc}
xld_n supply tank_n coil l={ld} q=10 rdc={ld_rdc}

* ports in the order that lna.rf.mixed_mode takes
vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 out_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 out_n 0 dc 0 ac 1 portnum 4 z0 50
