cumin-lna top cell, gain peak at the ends of the bank with the core biased and the dac running
.include spice/coil.spice
.include benches/fixtures.spice

xdut rfin gate source tank out cascode iref idac bias3 bias2 bias1 bias0 cap2 cap1 cap0 vdd vss lna_top

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

xlg port rfin coil l={lg} q=15 rdc={lg_rdc}
xls source_sense 0 coil l={ls} q=15 rdc={ls_rdc}
xld vdd tank coil l={ld} q=10 rdc={ld_rdc}
vsense source source_sense 0
xmixer out vdd vss mixer_load

* gate bias through the same rb as lna_bias, from an ideal source that the search below sets
vfeed feed 0 dc 0.65
xrb feed gate vss sky130_fd_pr__res_high_po w=1.41 l=4.0
vcascode cascode 0 dc 1.04

* reference from the supply, dac output into about the voltage of the pmos diode in lna_bias
iref vdd iref dc 100u
vidac idac 0 dc {vdd - 0.6}

* bias code 8
rbias3_up bias3 vdd 1k
rbias3_dn bias3 vss 1g
rbias2_up bias2 vdd 1g
rbias2_dn bias2 vss 1k
rbias1_up bias1 vdd 1g
rbias1_dn bias1 vss 1k
rbias0_up bias0 vdd 1g
rbias0_dn bias0 vss 1k

* bank code, set below
rcap2_up cap2 vdd 1g
rcap2_dn cap2 vss 1k
rcap1_up cap1 vdd 1k
rcap1_dn cap1 vss 1g
rcap0_up cap0 vdd 1k
rcap0_dn cap0 vss 1g

rsource src port 50 noisy=0
vsource src 0 dc 0 ac 2

.control
set num_threads=1

* secant search on the gate bias for 5 mA in m1 at code 3, a fixed number of steps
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
let id_m1_ma = 1e3*$current_high
let idac_ua = -1e6*i(vidac)
print id_m1_ma idac_ua

foreach code 3 0 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let up2 = 1e3 + (1 - bit2)*1e9
  let dn2 = 1e3 + bit2*1e9
  let up1 = 1e3 + (1 - bit1)*1e9
  let dn1 = 1e3 + bit1*1e9
  let up0 = 1e3 + (1 - bit0)*1e9
  let dn0 = 1e3 + bit0*1e9
  alter rcap2_up = $&up2
  alter rcap2_dn = $&dn2
  alter rcap1_up = $&up1
  alter rcap1_dn = $&dn1
  alter rcap0_up = $&up0
  alter rcap0_dn = $&dn0

  * coarse sweep, 10 MHz
  ac lin 111 1.9g 3.0g
  let mag = abs(v(out))
  let index = vector(length(mag))
  let top = mag ge vecmax(mag)
  let peak_index = floor(mean(index*top)/mean(top) + 0.5)
  if (peak_index lt 1) | (peak_index gt length(mag) - 2)
    echo "error: code $code peaks outside 1.9 to 3.0 GHz"
    quit 1
  end
  let low = real(frequency[peak_index]) - 12e6
  let high = real(frequency[peak_index]) + 12e6

  * fine sweep, 1 MHz, then a parabola through the top three points
  ac lin 25 $&low $&high
  let mag = abs(v(out))
  let index = vector(length(mag))
  let top = mag ge vecmax(mag)
  let peak_index = floor(mean(index*top)/mean(top) + 0.5)
  if (peak_index lt 1) | (peak_index gt length(mag) - 2)
    echo "error: code $code has no peak inside its fine sweep"
    quit 1
  end
  let below = mag[peak_index - 1]
  let centre = mag[peak_index]
  let above = mag[peak_index + 1]
  let curvature = below - 2*centre + above
  if curvature ge 0
    echo "error: code $code has a flat top"
    quit 1
  end
  let spacing = real(frequency[1] - frequency[0])
  let peak = (real(frequency[peak_index]) + 0.5*spacing*(below - above)/curvature)/1e9
  echo "peak_ghz_$code = $&peak"
  let gain_db = 20*log10(centre)
  echo "peak_gain_db_$code = $&gain_db"
  if $code eq 0
    set first = "$&peak"
  end
  if $code eq 7
    set last = "$&peak"
  end
end

* reach into the 2.40 to 2.48 GHz window
let reach_mhz = 1000*($first - 2.40)
let reach_top = 1000*(2.48 - $last)
if reach_top lt reach_mhz
  let reach_mhz = reach_top
end
print reach_mhz
.endc
.end
