cumin-lna power-up transient at the default codes
.include spice/coil.spice
.include benches/fixtures.spice
.include spice/cumin_lna.spice
.include benches/lna_bench.spice
.include benches/drivers.spice

.control
set num_threads=1
save v(out) v(port) i(vdd) i(vsense)

* the bias settles through rb and its decoupling in about 100 ns, so measure from 150 ns
* 100 ns holds exactly 244 periods of the tone, so the dft needs no window
tran 5p 250n 150n 5p
linearize v(out) v(port) i(vdd) i(vsense)

let phase = 2*pi*2.44e9*time
let out_re = 2*mean(v(out)*cos(phase))
let out_im = 2*mean(v(out)*sin(phase))
let port_re = 2*mean(v(port)*cos(phase))
let port_im = 2*mean(v(port)*sin(phase))
let gain_db = 10*log10((out_re^2 + out_im^2)/(port_re^2 + port_im^2))
let power_mw = -1e3*mean(i(vdd))*@vdd[dc]
let id_m1_ma = 1e3*mean(i(vsense))
* mirror ratio n of lna_bias times the dac current at code 8
let n_idac_ma = 50*0.1
let mirror_error_pct = 100*(id_m1_ma/n_idac_ma - 1)

print gain_db
print power_mw
print id_m1_ma
print n_idac_ma
print mirror_error_pct
.endc
.end
