.param tone_amp=6.325m tone_high=0
xdut rfin source tank out iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss cumin_lna

xlg port lg_end coil l={lg} q=15 rdc={lg_rdc}
vin_sense lg_end rfin 0
xls source_sense 0 coil l={ls} q=15 rdc={ls_rdc}
vsense source source_sense 0
xld vdd tank coil l={ld} q=10 rdc={ld_rdc}
xmixer out vdd vss mixer_load

* source: open-circuit ac 2, and a second tone in series for two-tone runs
rsource src port 50 noisy=0
vsource src tone 0 dc 0 ac 2 sin(0 {tone_amp} 2.44g 0 0 0)
vsecond tone 0 dc 0 sin(0 {tone_high} 2.445g 0 0 0)

* test currents, each switched on by an alter of its ac magnitude
isource_test 0 source dc 0 ac 0
itank_test 0 tank dc 0 ac 0
iout_test 0 out dc 0 ac 0
isupply_test vss vdd dc 0 ac 0

* ac short on the tank for the output network, held open until rtank_short is altered down
* 1 F carries no dc, so the operating point does not move
rtank_short tank tank_short 1g
ctank_short tank_short 0 1

* detached copies of ld and of the mixer pair on their own supply, for their own admittance
xld_copy ld_copy 0 coil l={ld} q=10 rdc={ld_rdc}
ild_copy 0 ld_copy dc 0 ac 1
vmixer_supply mixer_vdd 0 dc {vdd}
xmixer_copy mixer_copy mixer_vdd 0 mixer_load
imixer_copy 0 mixer_copy dc 0 ac 1
