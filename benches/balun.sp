balun from a 50 ohm source into a 100 ohm balanced load
.include spice/coil.spice
.include benches/balun.spice

vsource source 0 dc 0 ac 1
rsource source unbal 50
xbalun unbal bal_p bal_n 0 balun
rload_p bal_p 0 50
rload_n bal_n 0 50

.control
set num_threads=1

* Loss is the available power of the 1 V source, 1/(4*50), over the differential power in the
* 100 ohm load, so common-mode power left by an imbalance counts as lost. Phase is the lag of
* bal_p behind bal_n, taken from 0 to 360 degrees so that it does not wrap near 180.
define loss(p, n) -10*log10(2*mag(p - n)^2)
define imbalance(p, n) db(p/n)
define lag(p, n) 180 + 180/pi*ph(-n/p)

* band in 10 MHz steps
ac lin 9 2.40g 2.48g
let loss_db = loss(v(bal_p), v(bal_n))
let imbalance_db = imbalance(v(bal_p), v(bal_n))
let phase_deg = lag(v(bal_p), v(bal_n))
print loss_db imbalance_db phase_deg
let worst_insertion_loss_db = vecmax(loss_db)
let worst_amplitude_imbalance_db = vecmax(abs(imbalance_db))
let worst_phase_error_deg = vecmax(abs(phase_deg - 180))
print worst_insertion_loss_db worst_amplitude_imbalance_db worst_phase_error_deg

* centre
ac lin 1 2.44g 2.44g
let insertion_loss_db = loss(v(bal_p), v(bal_n))
let amplitude_imbalance_db = imbalance(v(bal_p), v(bal_n))
let phase_difference_deg = lag(v(bal_p), v(bal_n))
print insertion_loss_db amplitude_imbalance_db phase_difference_deg
.endc
.end
