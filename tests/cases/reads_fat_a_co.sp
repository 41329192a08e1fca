* muthra_fat_1 A to CO rising with B = 0, CI = 1, 96.6 ps and 6 fF, typ_1p20V_25C
* ------------------------------------------------------------------------------
* tests/cases/reads_fat_a_co.sp   hand deck for one read of the reads bench
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include muthra_fat_1.spice
.temp 25

* supplies and side pins (B = 0, CI = 1, so CO follows A)
vdd vdd 0 1.2
vb  b   0 0
vci ci  0 1.2

* 96.6 ps from 20 to 80 % is a ramp of 0.161 ns, from 0.1 ns
va  a   0 pwl(0 0 0.1n 0 0.261n 1.2)

* CO carries the read's load, S the least load of the grid
cco co  0 6f
cs  s   0 1f

xdut s co a b ci vdd 0 muthra_fat_1

.control
set num_threads=1
tran 0.1p 1.5n 0 1p
meas tran co_rise trig v(a) val=0.6 rise=1 targ v(co) val=0.6 rise=1
meas tran co_end find v(co) at=1.4n
.endc
.end
