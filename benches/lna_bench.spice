.param tone_amp=6.325m
xdut rfin source tank out iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss cumin_lna

xlg port rfin coil l={lg} q=15 rdc={lg_rdc}
xls source_sense 0 coil l={ls} q=15 rdc={ls_rdc}
xld vdd tank_feed coil l={ld} q=10 rdc={ld_rdc}
* m1's drain current, because mb's current returns through ls as well
vdrain tank_feed tank 0
vsense source source_sense 0
xmixer out vdd vss mixer_load

* source: open-circuit ac 2, so v(out) reads gain against the available voltage
rsource src port 50 noisy=0
vsource src 0 dc 0 ac 2 sin(0 {tone_amp} 2.44g 0 0 0)
