cumin-lna bias dac alone, output current against code into the pmos diode of the bias mirror
xdac iref idac bias3 bias2 bias1 bias0 vdd vss lna_dac

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* reference current, from the supply as the system benches draw it
iref vdd iref dc 100u

* load as in lna_bias, read through a sense source
vsense load idac 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* code pins, 1k to their level and 1g to the other rail as in the system benches
rbias3_up bias3 vdd 1g
rbias3_dn bias3 vss 1k
rbias2_up bias2 vdd 1g
rbias2_dn bias2 vss 1k
rbias1_up bias1 vdd 1g
rbias1_dn bias1 vss 1k
rbias0_up bias0 vdd 1g
rbias0_dn bias0 vss 1k

.control
set num_threads=1
set worst = 0

foreach code 0 8 15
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

  * one unit is iref/24, and the fixed part adds 16 units to the code
  let ideal = 100e-6*(16 + $code)/24
  let error = 100*(i(vsense)/ideal - 1)
  let idac_ua = 1e6*i(vsense)
  let v_iref = v(iref)
  let v_idac = v(idac)
  echo "idac_ua_$code = $&idac_ua"
  echo "error_pct_$code = $&error"
  echo "v_iref_$code = $&v_iref"
  echo "v_idac_$code = $&v_idac"
  let size = abs(error)
  if size gt $worst
    set worst = "$&size"
  end
  destroy all
end

let error_pct = $worst
print error_pct
.endc
.end
