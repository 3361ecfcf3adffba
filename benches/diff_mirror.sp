cumin-lna-diff bias mirror and dac against code
.include spice/coil.spice
.include benches/diff_fixtures.spice
.include benches/balun.spice
.include spice/cumin_lna_diff.spice
.include benches/diff_bench.spice
.include benches/drivers.spice
.include benches/codes.spice

.control
set num_threads=1
set least_step = 1e9
set worst_error = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let up3 = 1e3 + (1 - bit3)*1e9
  let dn3 = 1e3 + bit3*1e9
  let up2 = 1e3 + (1 - bit2)*1e9
  let dn2 = 1e3 + bit2*1e9
  let up1 = 1e3 + (1 - bit1)*1e9
  let dn1 = 1e3 + bit1*1e9
  let up0 = 1e3 + (1 - bit0)*1e9
  let dn0 = 1e3 + bit0*1e9
  alter rbias3_up = $&up3
  alter rbias3_dn = $&dn3
  alter rbias2_up = $&up2
  alter rbias2_dn = $&dn2
  alter rbias1_up = $&up1
  alter rbias1_dn = $&dn1
  alter rbias0_up = $&up0
  alter rbias0_dn = $&dn0
  op

  * each half's m1 against 35 times the pmos diode's current, as each half's mb takes one dac current
  let id_p = i(vdrain_p)
  let id_n = i(vdrain_n)
  let idac = @m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8[id]
  let error_p_pct = 100*(id_p/(35*idac) - 1)
  let error_n_pct = 100*(id_n/(35*idac) - 1)
  let split_pct = 200*(id_p - id_n)/(id_p + id_n)
  let id_m1 = id_p + id_n
  let id_m1_ma = 1e3*id_m1
  echo "id_m1_ma_$code = $&id_m1_ma"
  let power_mw = -1e3*i(vsupply)*@vsupply[dc]
  echo "power_mw_$code = $&power_mw"
  echo "mirror_error_p_pct_$code = $&error_p_pct"
  echo "mirror_error_n_pct_$code = $&error_n_pct"
  echo "split_pct_$code = $&split_pct"
  if ($code eq 0) | ($code eq 8) | ($code eq 15)
    let size = max(abs(error_p_pct), abs(error_n_pct))
    if size gt $worst_error
      set worst_error = "$&size"
    end
  end
  if $code eq 8
    set code8 = "$&id_m1_ma"
    set split8 = "$&split_pct"
  end
  if $code gt 0
    let step_pct = 100*(id_m1/$previous - 1)
    if step_pct lt $least_step
      set least_step = "$&step_pct"
    end
  end
  set previous = "$&id_m1"
  destroy all
end

* both halves at code 8 across the supply range
alter rbias3_up = 1k
alter rbias3_dn = 1g
alter rbias2_up = 1g
alter rbias2_dn = 1k
alter rbias1_up = 1g
alter rbias1_dn = 1k
alter rbias0_up = 1g
alter rbias0_dn = 1k
alter @vsupply[dc] = 1.62
op
let id_low = i(vdrain_p) + i(vdrain_n)
set low = "$&id_low"
destroy all
alter @vsupply[dc] = 1.98
op
let id_high = i(vdrain_p) + i(vdrain_n)
let supply_sensitivity_pct_per_v = 100*(id_high - $low)/(0.18*(id_high + $low))

let mirror_error_pct = $worst_error
let least_code_step_pct = $least_step
let id_m1_code8_ma = $code8
let split_code8_pct = $split8
print mirror_error_pct least_code_step_pct id_m1_code8_ma split_code8_pct supply_sensitivity_pct_per_v
.endc
.end
