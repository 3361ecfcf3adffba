cumin-lna-diff gain peak against bank code
.include spice/coil.spice
.include benches/diff_fixtures.spice
.include benches/balun.spice
.include spice/cumin_lna_diff.spice
.include benches/diff_bench.spice
.include benches/drivers.spice
.include benches/codes.spice

.control
set num_threads=1
set widest = -1e9
set narrowest = 1e9
set nearest = 1e9

foreach code 0 1 2 3 4 5 6 7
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
  let out = v(out_p) - v(out_n)
  wrdata bank_code_{$code}.txt out v(port)
  let mag = abs(out)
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
  let mag = abs(v(out_p) - v(out_n))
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

  if $code gt 0
    let step = ($previous - peak)*1000
    if step gt $widest
      set widest = "$&step"
    end
    if step lt $narrowest
      set narrowest = "$&step"
    end
  end
  if $code eq 0
    set first = "$&peak"
  end
  let distance = abs(peak - 2.44)
  if distance lt $nearest
    set nearest = "$&distance"
    set centre = "$&peak"
    set centre_code = $code
  end
  set previous = "$&peak"
end

let max_step_mhz = $widest
let min_step_mhz = $narrowest
* reach of the end codes beyond the code nearest 2.44 GHz, which a trim at this corner would take,
* and beyond 2.44 GHz itself, which a coil that moves the tank must not use up
let centre_code = $centre_code
let span_pct = 100*($first - $previous)/$centre
let reach_up_pct = 100*($first/$centre - 1)
let reach_down_pct = 100*(1 - $previous/$centre)
let centre_reach_up_pct = 100*($first/2.44 - 1)
let centre_reach_down_pct = 100*(1 - $previous/2.44)
let coil_margin_pct = min(centre_reach_up_pct, centre_reach_down_pct)
print max_step_mhz min_step_mhz centre_code span_pct reach_up_pct reach_down_pct
print centre_reach_up_pct centre_reach_down_pct coil_margin_pct
.endc
.end
