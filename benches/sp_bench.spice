* two-port at the rfin and out pins, with ls, ld and the package in place and the bias running
xdut rfin source tank out iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss cumin_lna

xls source 0 coil l={ls} q=15 rdc={ls_rdc}
xld vdd tank coil l={ld} q=10 rdc={ld_rdc}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50
