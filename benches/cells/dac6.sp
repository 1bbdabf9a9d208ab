telrix dac6 VC1 - VC2 at every code, fed by the ptat and the regulator
.include benches/cells/string_fixture.spice
.param code=0 en_initial='vdd'

* OTA, comparator and start timer mirrors not built here, their bias outputs at VDD
vota_load ib_ota vdd 0
vcmp_load ib_cmp vdd 0
vstart_load ib_start vdd 0

.control
save vc1 vc2 vtop code_level
set unit_mv = _mv
set unit_pct = _pct

* every code in one sweep, each point starting from the last
dc vcode 0 63 1
let difference_mv = 1000 * (v(vc1) - v(vc2))
let step_pct = 100 * (difference_mv[1,63] / difference_mv[0,62] - 1)
let index = 0
while index < 64
  let value = difference_mv[index]
  echo vc1_minus_vc2_code$&index$unit_mv = $&value
  let index = index + 1
end
let index = 1
while index < 64
  let value = step_pct[index - 1]
  echo step_code$&index$unit_pct = $&value
  let index = index + 1
end

* figures for the model
let vc1_v = mean(v(vc1))
let vc1_spread_mv = 1000 * (vecmax(v(vc1)) - vecmin(v(vc1)))
let vc2_code63_v = v(vc2)[63]
let vtop_v = mean(v(vtop))
let step_max_pct = vecmax(step_pct)
let step_min_pct = vecmin(step_pct)
let step_mean_pct = 100 * ((difference_mv[63] / difference_mv[0]) ^ (1 / 63) - 1)
let monotonic = step_min_pct gt 0
let ratio_63_0 = difference_mv[63] / difference_mv[0]
print vc1_v vc1_spread_mv vc2_code63_v vtop_v step_max_pct step_min_pct step_mean_pct monotonic ratio_63_0
.endc
.end
