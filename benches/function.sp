cumin-lna power-up transient with the code pins left open
.include spice/coil.spice
.include benches/fixtures.spice
.include spice/cumin_lna.spice
.include benches/lna_bench.spice
.include benches/drivers.spice

.control
set num_threads=1
save v(out) v(port) i(vsupply) i(vdrain)

* the dac current alone pulls the pmos mirror's gates down from vdd, about 450 ns at ss_cold, so measure from 500 ns
* 100 ns holds exactly 244 periods of the tone, so the dft needs no window
* steps of at most 25 ps keep the extracted run to minutes; at tt they read 0.10 dB under 10 ps steps
tran 5p 600n 500n 25p
linearize v(out) v(port) i(vsupply) i(vdrain)

let phase = 2*pi*2.44e9*time
let out_re = 2*mean(v(out)*cos(phase))
let out_im = 2*mean(v(out)*sin(phase))
let port_re = 2*mean(v(port)*cos(phase))
let port_im = 2*mean(v(port)*sin(phase))
let gain_db = 10*log10((out_re^2 + out_im^2)/(port_re^2 + port_im^2))
let power_mw = -1e3*mean(i(vsupply))*@vsupply[dc]
let id_m1_ma = 1e3*mean(i(vdrain))

* drift of m1's current between the two halves of the window, to show that the bias has settled
let half = floor(length(time)/2)
let early = mean(i(vdrain)[0,half-1])
let late = mean(i(vdrain)[half,length(time)-1])
let settle_pct = 100*(late - early)/early

print gain_db
print power_mw
print id_m1_ma
print settle_pct
.endc
.end
