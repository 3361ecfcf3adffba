cumin-lna core gain at a fixed bias current
.include spice/coil.spice
.include benches/fixtures.spice

xdut rfin gate source tank out cascode vdd vss lna_core

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

xlg port rfin coil l={lg} q=15 rdc={lg_rdc}
xls source_sense 0 coil l={ls} q=15 rdc={ls_rdc}
xld vdd tank coil l={ld} q=10 rdc={ld_rdc}
vsense source source_sense 0
xmixer out vdd vss mixer_load

* bank at code 3 as one fixed mim of 1.47 pF
xbank tank vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1

* gate bias through the same rb as lna_bias, from an ideal source that the search below sets
vfeed feed 0 dc 0.65
xrb feed gate vss sky130_fd_pr__res_high_po w=1.41 l=4.0

* cascode node held 0.39 V above m1's gate, as the diode and rc of lna_bias hold it
vcascode cascode 0 dc 1.04

rsource src port 50 noisy=0
vsource src 0 dc 0 ac 2

.control
set num_threads=1

* secant search on the gate bias for 5 mA in m1, a fixed number of steps
* each op opens a new plot, so the search state is kept in shell variables
set low = 0.55
set high = 0.75
let lift = $low + 0.39
alter vfeed dc = $low
alter vcascode dc = $&lift
op
let current = i(vsense)
set current_low = "$&current"
let lift = $high + 0.39
alter vfeed dc = $high
alter vcascode dc = $&lift
op
let current = i(vsense)
set current_high = "$&current"
repeat 8
  let miss = abs($current_high - 5e-3)
  if miss gt 1e-6
    let next = $high + (5e-3 - $current_high)*($high - $low)/($current_high - $current_low)
    let lift = next + 0.39
    set low = $high
    set current_low = $current_high
    set high = "$&next"
    alter vfeed dc = $&next
    alter vcascode dc = $&lift
    op
    let current = i(vsense)
    set current_high = "$&current"
  end
end

let error_pct = 100*($current_high/5e-3 - 1)
if abs(error_pct) gt 0.5
  echo "error: the gate bias search ended $&error_pct % away from 5 mA"
  quit 1
end

ac lin 1 2.44g 2.44g
let gain_db = 20*log10(abs(v(out)/v(port)))
let id_m1_ma = 1e3*$current_high
let vgate = $high
print gain_db
print id_m1_ma
print vgate
.endc
.end
