* lumped lattice balun, 50 ohm single-ended to 100 ohm balanced at 2.44 GHz
* Each element's reactance is sqrt(50*100) = 70.7 ohm at 2.44 GHz. The bal_p arm (series coil,
* shunt capacitor) lags by 90 degrees and the bal_n arm (series capacitor, shunt coil) leads by
* 90 degrees, so the outputs are 180 degrees apart. gnd is the reference of both sides.
.subckt balun unbal bal_p bal_n gnd
xseries_p unbal bal_p coil l=4.61n q=15 rdc=0.1 $ 70.7 ohm at 2.44 GHz, an 0402 part's q and rdc
rseries_n unbal series_n 0.709 $ capacitor q of 100 as 1/(w c q) at 2.44 GHz
cseries_n series_n bal_n 0.92p $ -70.7 ohm at 2.44 GHz
rshunt_p bal_p shunt_p 0.709 $ capacitor q of 100 as 1/(w c q) at 2.44 GHz
cshunt_p shunt_p gnd 0.92p $ -70.7 ohm at 2.44 GHz
xshunt_n bal_n gnd coil l=4.61n q=15 rdc=0.1 $ 70.7 ohm at 2.44 GHz, an 0402 part's q and rdc
.ends balun
