cumin-lna-diff device voltages under the largest in-band input
.include spice/coil.spice
.include benches/diff_fixtures.spice
.include benches/balun.spice
.include spice/cumin_lna_diff.spice
.include benches/diff_bench.spice
.include benches/drivers.spice
.include benches/codes.spice

* -20 dBm available, the datasheet's largest in-band input
.param tone_amp=63.25m

.control
set num_threads=1
save v(tank_p) v(tank_n) v(source_p) v(source_n) v(vss) v(xdut.gate_p) v(xdut.gate_n) v(xdut.cascode)
+ v(xdut.xcore.drain_p) v(xdut.xcore.drain_n) v(cap2) v(cap1) v(cap0)
+ v(xdut.xbank.plate2_p) v(xdut.xbank.plate1_p) v(xdut.xbank.plate0_p)
+ v(xdut.xbank.plate2_n) v(xdut.xbank.plate1_n) v(xdut.xbank.plate0_n)
tran 5p 600n 500n 25p

* m1 and m2 of each half
let m1_vds = max(vecmax(v(xdut.xcore.drain_p) - v(source_p)), vecmax(v(xdut.xcore.drain_n) - v(source_n)))
let m1_vdg = max(vecmax(v(xdut.xcore.drain_p) - v(xdut.gate_p)), vecmax(v(xdut.xcore.drain_n) - v(xdut.gate_n)))
let m2_vds = max(vecmax(v(tank_p) - v(xdut.xcore.drain_p)), vecmax(v(tank_n) - v(xdut.xcore.drain_n)))
let m2_vdg = max(vecmax(v(tank_p) - v(xdut.cascode)), vecmax(v(tank_n) - v(xdut.cascode)))

* bank switches, on or off by the default code
* The series switch sits between the two plates of a pair, the shunt switches between each plate
* and vss. An on switch's gate sits a supply above its channel, so vgd is left out for it.
let series_vds = vecmax(abs(v(xdut.xbank.plate2_p) - v(xdut.xbank.plate2_n)))
let series_vds = max(series_vds, vecmax(abs(v(xdut.xbank.plate1_p) - v(xdut.xbank.plate1_n))))
let series_vds = max(series_vds, vecmax(abs(v(xdut.xbank.plate0_p) - v(xdut.xbank.plate0_n))))
let shunt_vds = max(vecmax(v(xdut.xbank.plate2_p) - v(vss)), vecmax(v(xdut.xbank.plate2_n) - v(vss)))
let shunt_vds = max(shunt_vds, max(vecmax(v(xdut.xbank.plate1_p) - v(vss)), vecmax(v(xdut.xbank.plate1_n) - v(vss))))
let shunt_vds = max(shunt_vds, max(vecmax(v(xdut.xbank.plate0_p) - v(vss)), vecmax(v(xdut.xbank.plate0_n) - v(vss))))
let bank_vdg = max(vecmax(v(xdut.xbank.plate2_p) - v(cap2)), vecmax(v(xdut.xbank.plate2_n) - v(cap2)))
let bank_vdg = max(bank_vdg, max(vecmax(v(xdut.xbank.plate1_p) - v(cap1)), vecmax(v(xdut.xbank.plate1_n) - v(cap1))))
let bank_vdg = max(bank_vdg, max(vecmax(v(xdut.xbank.plate0_p) - v(cap0)), vecmax(v(xdut.xbank.plate0_n) - v(cap0))))
let bank_vds = max(series_vds, shunt_vds)
let tank_swing = (vecmax(v(tank_p) - v(tank_n)) - vecmin(v(tank_p) - v(tank_n)))/2

let device_v = max(max(max(m1_vds, m1_vdg), max(m2_vds, m2_vdg)), max(bank_vds, bank_vdg))
print m1_vds m1_vdg m2_vds m2_vdg series_vds shunt_vds bank_vdg tank_swing device_v
.endc
.end
