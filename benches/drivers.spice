* board supply and package
* One bond wire of about 1 mm (1 nH, 0.3 ohm) reaches each of the macro's vdd and vss pins.
* Ld and the mixer sit on the die and return to those pins; Ls is the source pin's own bond
* wire to the board ground, and both rf ports are referred to that ground.
vsupply supply 0 dc {vdd} pwl(0 0 5n {vdd})
lbond_vdd supply bond_vdd 1n
rbond_vdd bond_vdd vdd 0.3
lbond_vss 0 bond_vss 1n
rbond_vss bond_vss vss 0.3

* reference current, from the die supply as an on-chip reference would draw it
iref vdd iref dc 100u pwl(0 0 5n 100u)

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
