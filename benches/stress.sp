cumin-lna device voltages under the largest in-band input
.include spice/coil.spice
.include benches/fixtures.spice
.include spice/cumin_lna.spice
.include benches/lna_bench.spice
.include benches/drivers.spice
.include benches/codes.spice

* -20 dBm available, the datasheet's largest in-band input
.param tone_amp=63.25m

* inner nets by their names in the extracted top cell

.control
set num_threads=1
save v(tank) v(source) v(vss) v(xdut.gate) v(xdut.cascode) v(xdut.xtop.xcore_drain) v(cap2) v(cap1) v(cap0)
+ v(xdut.xtop.xbank_plate2) v(xdut.xtop.xbank_plate1) v(xdut.xtop.xbank_plate0)
tran 5p 600n 500n 25p

* m1 and m2
let m1_vds = vecmax(v(xdut.xtop.xcore_drain) - v(source))
let m1_vdg = vecmax(v(xdut.xtop.xcore_drain) - v(xdut.gate))
let m2_vds = vecmax(v(tank) - v(xdut.xtop.xcore_drain))
let m2_vdg = vecmax(v(tank) - v(xdut.cascode))

* bank switches, on or off by the default code
* An on switch's gate sits a supply above its drain, as every static gate does, so vgd is left out.
let bank_vds = vecmax(v(xdut.xtop.xbank_plate2) - v(vss))
let bank_vds = max(bank_vds, vecmax(v(xdut.xtop.xbank_plate1) - v(vss)))
let bank_vds = max(bank_vds, vecmax(v(xdut.xtop.xbank_plate0) - v(vss)))
let bank_vdg = vecmax(v(xdut.xtop.xbank_plate2) - v(cap2))
let bank_vdg = max(bank_vdg, vecmax(v(xdut.xtop.xbank_plate1) - v(cap1)))
let bank_vdg = max(bank_vdg, vecmax(v(xdut.xtop.xbank_plate0) - v(cap0)))
let tank_swing = (vecmax(v(tank)) - vecmin(v(tank)))/2

let device_v = max(max(max(m1_vds, m1_vdg), max(m2_vds, m2_vdg)), max(bank_vds, bank_vdg))
print m1_vds m1_vdg m2_vds m2_vdg bank_vds bank_vdg tank_swing device_v
.endc
.end
