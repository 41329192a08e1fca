* margin_hand.sp   one margin of muthra_fat_1 by a second deck, written by hand
* tt, 1.20 V, 25 C, on the extracted netlist. Three separate analyses:
*  1. operating point in state A=0 B=0 CI=1, where N1 holds its lowest 1,
*     with the outputs' levels
*  2. the CO inverter's transfer curve with N1 of a second instance held by a
*     plain source (own supply), and the input at which its output equals its input
*  3. A swept with B=1 CI=0 for the level at which CO crosses half VDD
.lib cornerMOSlv.lib mos_tt
.include muthra_fat_1.spice
.temp 25
vdd vdd 0 1.2
va a 0 dc 0
vb b 0 dc 0
vci ci 0 dc 1.2
xdut s co a b ci vdd 0 muthra_fat_1
vdd2 vdd2 0 1.2
xheld s2 co2 0 0 0 vdd2 0 muthra_fat_1
vn1 xheld.n1 0 dc 0.6
.control
set num_threads=1
op
let hand_n1_level = v(xdut.n1)
let hand_current_ua = -i(vdd) * 1e6
let hand_co = v(co)
let hand_s = v(s)
print hand_n1_level hand_current_ua hand_co hand_s
dc vn1 0.3 0.9 0.0005
meas dc hand_vm_co when v(co2)=v(xheld.n1)
alter vb dc=1.2
alter vci dc=0
dc va 0 1.2 0.001
meas dc hand_trip_a when v(co)=0.6
.endc
.end
