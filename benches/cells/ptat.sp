telrix ptat current into the dac6 string, and its start from enable
.include benches/cells/string_fixture.spice
.param code=32 en_initial=0

* OTA, comparator and start timer mirrors not built here, their bias outputs at VDD
vota_load ib_ota vdd 0
vcmp_load ib_cmp vdd 0
vstart_load ib_start vdd 0

* Use gear: with the trapezoidal method the meter current rings by 2% from
* step to step at ss_hot while every node voltage stands still.
.options method=gear

.control
save i(vip_meter) xptat.vr xptat.e8 ip
tran 1n 3u 0 5n
let ip_now_ua = 1e6 * i(vip_meter)
let ptat_drop_mv = 1000 * (v(xptat.vr) - v(xptat.e8))
meas tran ip_ua avg ip_now_ua from = 2.8u to = 3u
meas tran ip_early_ua avg ip_now_ua from = 2.4u to = 2.6u
meas tran ptat_voltage_mv avg ptat_drop_mv from = 2.8u to = 3u
meas tran ip_out_v avg v(ip) from = 2.8u to = 3u
let ip_drift_pct = 100 * (ip_ua - ip_early_ua) / ip_ua
print ip_drift_pct

* start-up, enable edge at 100.1 ns to the last sample outside a 1% band
let outside = abs(ip_now_ua / ip_ua - 1) gt 0.01
let ip_startup_us = 1e6 * vecmax(time * outside) - 0.1001
print ip_startup_us
.endc
.end
