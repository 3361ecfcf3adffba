cumin-lna code pins against their pulls
.include spice/coil.spice
.include benches/fixtures.spice
.include spice/cumin_lna.spice
.include benches/lna_bench.spice
.include benches/drivers.spice

* every code pin driven through 1k to the rail away from its default, bias 7 and cap 4
rbias3_dn bias3 vss 1k
rbias2_up bias2 vdd 1k
rbias1_up bias1 vdd 1k
rbias0_up bias0 vdd 1k
rcap2_up cap2 vdd 1k
rcap1_dn cap1 vss 1k
rcap0_dn cap0 vss 1k

.control
set num_threads=1

* driven against the pulls
op
let low = max(max(v(bias3), v(cap1)), v(cap0)) - v(vss)
let high = v(vdd) - min(min(min(v(bias2), v(bias1)), v(bias0)), v(cap2))
let override_mv = 1e3*max(low, high)
let pull_ua = 1e3*max(low, high)
let pulls_ua = 1e3*(v(bias3) + v(cap1) + v(cap0) - 3*v(vss))
let pulls_ua = pulls_ua + 1e3*(4*v(vdd) - v(bias2) - v(bias1) - v(bias0) - v(cap2))
let pulls_uw = pulls_ua*(v(vdd) - v(vss))
let driven_ma = 1e3*i(vdrain)
set driven = "$&driven_ma"
print override_mv pull_ua pulls_uw
destroy all

* the same pins left open, so that the pulls alone set the code
alter rbias3_dn = 1t
alter rbias2_up = 1t
alter rbias1_up = 1t
alter rbias0_up = 1t
alter rcap2_up = 1t
alter rcap1_dn = 1t
alter rcap0_dn = 1t
op
let open_low = max(max(max(v(bias2), v(bias1)), v(bias0)), v(cap2)) - v(vss)
let open_high = v(vdd) - min(min(v(bias3), v(cap1)), v(cap0))
let default_mv = 1e3*max(open_low, open_high)
let open_ma = 1e3*i(vdrain)

* m1 at bias code 7 against code 8, 23/24 when the override holds
let code_ratio = $driven/open_ma
print default_mv open_ma code_ratio
.endc
.end
