.subckt cumin_lna rfin source tank out iref bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss
xcore gate_in gate source tank out cascode vdd vss lna_core
xbias idac gate cascode vdd vss lna_bias
xdac iref idac bias3 bias2 bias1 bias0 vdd vss lna_dac
xbank tank cap2 cap1 cap0 vdd vss lna_bank

* gate and input wiring resistance, kept after extraction because extraction is capacitance only
* 150 fingers of 17.6 squares at 48 ohm/sq, contacted at one end, give 1.9 ohm, poly contacts about 1 ohm
* the rest is input wiring and margin until the core is drawn; 5 ohm costs 0.4 dB of nf in a schematic .noise run at ss_hot and the default codes
rgate rfin gate_in 5

* wire loads, lna_core
cw_rfin gate_in vss 20f
cw_gate gate vss 15f
cw_source source vss 20f
cw_tank tank vss 30f
cw_out out vss 15f

* wire loads, lna_bias
cw_idac idac vss 10f
cw_cascode cascode vss 10f

* wire loads, lna_dac
cw_iref iref vss 10f

* wire loads, lna_bank
cw_bank tank vss 30f
.ends cumin_lna
