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
