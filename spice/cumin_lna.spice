.subckt cumin_lna rfin source tank out iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss
xtop gate_in gate source_top tank_top out_top cascode iref idac bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss lna_top
xbias idac gate cascode source_top vdd vss lna_bias

* gate and input wiring resistance, kept beside the extraction because it is capacitance only
* Drawn core: 150 fingers of 2.64 by 0.15 um contacted at their top end, 848 ohm of poly each over
* three (one end, distributed), 1.88 ohm; 294 poly contacts at 152 ohm, 0.52 ohm; three met1
* straps of 22.6 by 1 um fed from one end, 0.31 ohm; trunk, vias and the Cdc plates, 0.05 ohm.
rgate rfin gate_in 2.8

* routes in lna_top from the core's nodes to the pins at the cell's edge, absent from the
* capacitance-only extraction. Each l sums its bars' partial inductance, 0.2 l (ln(2 l/(w + t))
* + 0.5 + (w + t)/(3 l)) nH with l in mm, and each r their squares at met3 and met4 47 and met5
* 29 mohm. rfin and gate are pinned on their own plates at the edge and have no route. lna_bias
* joins the core's own source and cascode nodes, as it will when drawn inside lna_top, so mb's
* source sits beside m1's and the cascode route carries no bias.
* The source route starts at the foot of the core's own trunk, which the extraction also leaves
* out. The whole trunk is counted, although the middle bus and its two rows join it at its top.
lsource source_top source_route 78p $ core trunk of met3 under met4 (t 2.08 um), 27 um by 3 um; met5, 22 um by 3.6 um up the trunk, then 86 um by 15 um
rsource source_route source 0.55
ltank tank_top tank_route 41p $ met5, 62 um by 6.5 um up beside the bank
rtank tank_route tank 0.28
lout out_top out_route 48p $ met4, 72 um by 8 um
rout out_route out 0.42

* wire loads, lna_bias, which is not drawn
cw_idac idac vss 10f
cw_cascode cascode vss 10f
cw_gate gate vss 10f

* bottom plate of the follow capacitor and its route to the core's source trunk
* The model of cap_mim_m3_1 has no bottom plate. The plate is 50.3 um square of met3 and the route
* up to 50 um of 3 um met3, at the 12.37 aF/um2 and 40.99 aF/um to substrate of the kit's Magic
* technology file (nominal corner), 39.5 fF and 6.2 fF. Its maximum corner gives 58.2 fF.
cw_follow source_top vss 46f
.ends cumin_lna
