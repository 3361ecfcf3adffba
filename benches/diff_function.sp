cumin-lna-diff power-up transient with the code pins left open
.include spice/coil.spice
.include benches/diff_fixtures.spice
.include benches/balun.spice
.include spice/cumin_lna_diff.spice
.include benches/diff_bench.spice
.include benches/drivers.spice

.control
set num_threads=1
save v(out_p) v(out_n) v(port) i(vsupply) i(vdrain_p) i(vdrain_n)

* the dac current alone pulls the pmos mirror's gates down from vdd, about 450 ns at ss_cold, so measure from 500 ns
* 100 ns holds exactly 244 periods of the tone, so the dft needs no window
* steps of at most 25 ps keep the extracted run to minutes; at tt they read 0.10 dB under 10 ps steps
tran 5p 600n 500n 25p
linearize v(out_p) v(out_n) v(port) i(vsupply) i(vdrain_p) i(vdrain_n)
let out = v(out_p) - v(out_n)
let drain = i(vdrain_p) + i(vdrain_n)

let phase = 2*pi*2.44e9*time
let out_re = 2*mean(out*cos(phase))
let out_im = 2*mean(out*sin(phase))
let port_re = 2*mean(v(port)*cos(phase))
let port_im = 2*mean(v(port)*sin(phase))
let gain_db = 10*log10((out_re^2 + out_im^2)/(port_re^2 + port_im^2))
let power_mw = -1e3*mean(i(vsupply))*@vsupply[dc]
let id_m1_ma = 1e3*mean(drain)

* drift of m1's current between the two halves of the window, to show that the bias has settled
let half = floor(length(time)/2)
let early = mean(drain[0,half-1])
let late = mean(drain[half,length(time)-1])
let settle_pct = 100*(late - early)/early

print gain_db
print power_mw
print id_m1_ma
print settle_pct
.endc
.end
