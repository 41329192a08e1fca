muthra_fat_1 input levels at the output flips
* ------------------------------------------------------------------------------
* fat_flips.sp   muthra_fat_1 input levels at the output flips
* ------------------------------------------------------------------------------
* Filled in by run_cases.py: process, vdd, temp, half, netlist.

.lib cornerMOSlv.lib mos_{{process}}
.include {{netlist}}
.temp {{temp}}
.options rshunt=1e15

vdd vdd 0 {{vdd}}
va  a   0 0
vb  b   0 0
vc  ci  0 0
xdut co s a b ci vdd 0 muthra_fat_1

.control
set num_threads=1
let supply = {{vdd}}

* Names carry the swept input, then the other two inputs in order. The node
* at the CO flip is the carry inverter's own switching point.
foreach p 0 1
  foreach q 0 1
    let level = $p * supply
    alter vb dc = $&level
    let level = $q * supply
    alter vc dc = $&level
    dc va 0 {{vdd}} 0.001
    meas dc s_flip_a$p$q when v(s)={{half}} cross=1
    meas dc s_last_a$p$q when v(s)={{half}} cross=last
    if $p <> $q
      meas dc co_flip_a$p$q when v(co)={{half}} cross=1
      meas dc co_last_a$p$q when v(co)={{half}} cross=last
      meas dc n1_flip_a$p$q find v(xdut.n1) when v(co)={{half}} cross=1
    end
    destroy
  end
end
alter vb dc = 0
alter vc dc = 0

foreach p 0 1
  foreach q 0 1
    let level = $p * supply
    alter va dc = $&level
    let level = $q * supply
    alter vc dc = $&level
    dc vb 0 {{vdd}} 0.001
    meas dc s_flip_b$p$q when v(s)={{half}} cross=1
    meas dc s_last_b$p$q when v(s)={{half}} cross=last
    if $p <> $q
      meas dc co_flip_b$p$q when v(co)={{half}} cross=1
      meas dc co_last_b$p$q when v(co)={{half}} cross=last
      meas dc n1_flip_b$p$q find v(xdut.n1) when v(co)={{half}} cross=1
    end
    destroy
  end
end
alter va dc = 0
alter vc dc = 0

foreach p 0 1
  foreach q 0 1
    let level = $p * supply
    alter va dc = $&level
    let level = $q * supply
    alter vb dc = $&level
    dc vc 0 {{vdd}} 0.001
    meas dc s_flip_c$p$q when v(s)={{half}} cross=1
    meas dc s_last_c$p$q when v(s)={{half}} cross=last
    if $p <> $q
      meas dc co_flip_c$p$q when v(co)={{half}} cross=1
      meas dc co_last_c$p$q when v(co)={{half}} cross=last
      meas dc n1_flip_c$p$q find v(xdut.n1) when v(co)={{half}} cross=1
    end
    destroy
  end
end
alter va dc = 0
alter vb dc = 0

.endc
.end
