.subckt lna_top rfin gate source tank out cascode iref idac bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss
xcore rfin gate source tank out cascode vdd vss lna_core
xdac iref idac bias3 bias2 bias1 bias0 vdd vss lna_dac
xbank tank cap2 cap1 cap0 vdd vss lna_bank
.ends lna_top
