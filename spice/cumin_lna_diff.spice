.subckt cumin_lna_diff rfin_p rfin_n source_p source_n tank_p tank_n out_p out_n iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss
xcore gate_in_p gate_in_n gate_p gate_n source_core_p source_core_n tank_core_p tank_core_n out_core_p out_core_n cascode vdd vss lna_diff_core
xbank tank_core_p tank_core_n cap2 cap1 cap0 vdd vss lna_diff_bank
xbias idac gate_p gate_n cascode source_core_p source_core_n vdd vss lna_diff_bias
xdac iref idac bias3 bias2 bias1 bias0 vdd vss lna_dac

* Nothing of the differential macro is drawn yet. Each group below estimates one block's wiring from
* the single-ended lna_top's extraction at 05fed56, with what scales with m1's row taken at 0.7 of
* it, and its routes to the pins as drawn there.

* wire loads, lna_diff_core
* gate resistance of a half: 105 fingers of poly 2.69 ohm, contacts 0.74, straps and trunk 0.36
rgate_p rfin_p gate_in_p 3.8
rgate_n rfin_n gate_in_n 3.8
* cdc's plate edges and the metal beside them, about 4.7 % of its 10 pF
cw_cdc_p gate_in_p gate_p 470f
cw_cdc_n gate_in_n gate_n 470f
cw_rfin_p gate_in_p vss 80f
cw_rfin_n gate_in_n vss 80f
cw_gate_p gate_p vss 25f
cw_gate_n gate_n vss 25f
cw_source_p source_core_p vss 30f
cw_source_n source_core_n vss 30f
cw_tank_p tank_core_p vss 110f
cw_tank_n tank_core_n vss 110f
cw_out_p out_core_p vss 35f
cw_out_n out_core_n vss 35f
cw_cascode cascode vss 300f
* routes from each half to its pins, as the single-ended source, tank and out routes
lsource_p source_core_p source_route_p 78p
rsource_p source_route_p source_p 0.55
lsource_n source_core_n source_route_n 78p
rsource_n source_route_n source_n 0.55
ltank_p tank_core_p tank_route_p 41p
rtank_p tank_route_p tank_p 0.28
ltank_n tank_core_n tank_route_n 41p
rtank_n tank_route_n tank_n 0.28
lout_p out_core_p out_route_p 48p
rout_p out_route_p out_p 0.42
lout_n out_core_n out_route_n 48p
rout_n out_route_n out_n 0.42

* wire loads, lna_diff_bank
cw_bank_p tank_core_p vss 30f
cw_bank_n tank_core_n vss 30f

* wire loads, lna_diff_bias
* each follow capacitor's bottom plate and route on its own source
* A 2.5 pF plate is 35.4 um square of met3, 15.5 fF at the kit's 12.37 aF/um2, with the single-ended
* route's 6.2 fF.
cw_follow_p source_core_p vss 22f
cw_follow_n source_core_n vss 22f
cw_bias_cascode cascode vss 10f
cw_bias_gate_p gate_p vss 10f
cw_bias_gate_n gate_n vss 10f

* wire loads, lna_dac
cw_idac idac vss 95f
cw_iref iref vss 100f
.ends cumin_lna_diff
