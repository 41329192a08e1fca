* muthra_maj3_1 pin A rise capacitance, Q = C V, typ_1p20V_25C
* ------------------------------------------------------------------------------
* tests/cases/pin_cap_maj3.sp   hand deck for the input charge of pin A
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include muthra_maj3_1.spice
.temp 25

* supplies and side pins (B = 1, C = 0, so X follows A)
vdd vdd 0 1.2
vb  b   0 1.2
vc  c   0 0

* A ramps 0 to 1.2 V in 0.16 ns from 0.1 ns
va  a   0 pwl(0 0 0.1n 0 0.26n 1.2)

* output load
cx  x   0 23.4f

xdut x a b c vdd 0 muthra_maj3_1

.control
set num_threads=1
tran 1p 2.1n 0 5p

* charge from the start of the ramp until X has settled
meas tran charge_a integ i(va) from=0.1n to=2.1n
meas tran x_end find v(x) at=2.1n
let cap_a_rise = -charge_a / 1.2
print cap_a_rise
.endc
.end
