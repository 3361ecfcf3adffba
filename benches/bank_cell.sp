cumin-lna capacitor bank alone, tank capacitance at codes 0 and 7
xbank tank cap2 cap1 cap0 vdd vss lna_bank

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* the tank sits at vdd through Ld, so it is driven at that level from 50 ohm
vdrive source 0 dc {vdd} ac 1
rdrive source tank 50

* code pins, 1k to their level and 1g to the other rail as in the system benches
rcap2_up cap2 vdd 1g
rcap2_dn cap2 vss 1k
rcap1_up cap1 vdd 1g
rcap1_dn cap1 vss 1k
rcap0_up cap0 vdd 1g
rcap0_dn cap0 vss 1k

.control
set num_threads=1
let omega = 2*pi*2.44e9

* code 0
ac lin 1 2.44g 2.44g
let admittance = (v(source) - v(tank))/(50*v(tank))
let c_zero = imag(admittance)/omega
let q_zero = imag(admittance)/real(admittance)
set c_zero = "$&c_zero"
set q_zero = "$&q_zero"

* code 7
alter rcap2_up = 1k
alter rcap2_dn = 1g
alter rcap1_up = 1k
alter rcap1_dn = 1g
alter rcap0_up = 1k
alter rcap0_dn = 1g
ac lin 1 2.44g 2.44g
let admittance = (v(source) - v(tank))/(50*v(tank))
let c_seven = imag(admittance)/omega
let q_seven = imag(admittance)/real(admittance)

let c_code0_ff = 1e15*$c_zero
let c_code7_ff = 1e15*c_seven
let tune_ratio = c_seven/$c_zero
echo "c_code0_ff = $&c_code0_ff"
echo "c_code7_ff = $&c_code7_ff"
echo "tune_ratio = $&tune_ratio"
echo "q_code0 = $q_zero"
echo "q_code7 = $&q_seven"
quit
.endc
.end
