telrix dac_ldo string top against supply, loaded by the dac6 string and I_P
.include benches/cells/string_fixture.spice
.param code=32 en_initial='vdd'

* OTA, comparator and start timer mirrors not built here, their bias outputs at VDD
vota_load ib_ota vdd 0
vcmp_load ib_cmp vdd 0
vstart_load ib_start vdd 0

.control
save vdd vtop vrefp i(vip_meter)
op
let vtop_v = v(vtop)
let string_current_ua = 1e6 * i(vip_meter)
print vtop_v string_current_ua

* supply sweep
dc vdd 1.45 1.99 0.01
meas dc vtop_1p62_v find v(vtop) at = 1.62
meas dc vtop_1p98_v find v(vtop) at = 1.98
let dropout_1p62_mv = 1000 * (1.62 - vtop_1p62_v)
let vtop_loss_1p62_mv = 1000 * (vtop_1p98_v - vtop_1p62_v)
let line_regulation_mv_per_v = vtop_loss_1p62_mv / 0.36
print dropout_1p62_mv vtop_loss_1p62_mv line_regulation_mv_per_v

* lowest supply within 5 mV of the 1.98 V level
let edge = vtop_1p98_v - 0.005
meas dc vdd_min_v when v(vtop) = edge rise = last
let dropout_edge_mv = 1000 * (vdd_min_v - edge)
print dropout_edge_mv
.endc
.end
