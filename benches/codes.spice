* code drivers, default cap 3 and bias 8
* each pin sees 1k to its level and 1g to the other rail, so a code change is an alter of two values
rbias3_up bias3 vdd 1k
rbias3_dn bias3 vss 1g
rbias2_up bias2 vdd 1g
rbias2_dn bias2 vss 1k
rbias1_up bias1 vdd 1g
rbias1_dn bias1 vss 1k
rbias0_up bias0 vdd 1g
rbias0_dn bias0 vss 1k
rcap2_up cap2 vdd 1g
rcap2_dn cap2 vss 1k
rcap1_up cap1 vdd 1k
rcap1_dn cap1 vss 1g
rcap0_up cap0 vdd 1k
rcap0_dn cap0 vss 1g
