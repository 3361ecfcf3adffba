.subckt cumin_lna rfin source tank out iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss
xtop gate_in gate source tank out cascode iref idac bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss lna_top
xbias idac gate cascode source vdd vss lna_bias

* gate and input wiring resistance, kept beside the extraction because it is capacitance only
* Drawn core: 150 fingers of 2.64 by 0.15 um contacted at their top end, 848 ohm of poly each over
* three (one end, distributed), 1.88 ohm; 294 poly contacts at 152 ohm, 0.52 ohm; three met1
* straps of 22.6 by 1 um fed from one end, 0.31 ohm; trunk, vias and the Cdc plates, 0.05 ohm.
rgate rfin gate_in 2.8

* wire loads, lna_bias, which is not drawn
cw_idac idac vss 10f
cw_cascode cascode vss 10f
cw_gate gate vss 10f
.ends cumin_lna
