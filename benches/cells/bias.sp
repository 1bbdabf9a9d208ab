telrix bias mirror outputs into their own loads
.include benches/cells/string_fixture.spice
.param code=32 en_initial='vdd'

* OTA, comparator and start timer outputs read on their way to the loads
vota_meter ota_pin ib_ota 0
vcmp_meter cmp_pin ib_cmp 0
vstart_meter start_pin ib_start 0

* OTA, comparator and output buffer at rest, inputs at the virtual ground and the threshold
xota vg vg outp outn vcmo q qb ota_pin en vdd 0 ota_fd
xcmp outp vth decision cmp_pin en vdd 0 comp
xbuf decision en start_pin buffer_q buffer_qb clkout vdd 0 outbuf
cwire_outp outp 0 15f
cwire_outn outn 0 15f

.control
save ota_pin cmp_pin start_pin ib_ldo ib_ptat ibias_pin i(vin_meter) i(vota_meter) i(vcmp_meter) i(vstart_meter) i(vldo_meter) i(vptat_meter)
op
let ibias_ua = 1e6 * i(vin_meter)
let ib_ota_ua = 1e6 * i(vota_meter)
let ib_cmp_ua = 1e6 * i(vcmp_meter)
let ib_ldo_ua = 1e6 * i(vldo_meter)
let ib_ptat_ua = 1e6 * i(vptat_meter)
let ib_start_ua = 1e6 * i(vstart_meter)
print ibias_ua ib_ota_ua ib_cmp_ua ib_ldo_ua ib_ptat_ua ib_start_ua

* error against the 1:1 copies of the input branch
let ib_ota_error_pct = 100 * (ib_ota_ua / ibias_ua - 1)
let ib_cmp_error_pct = 100 * (ib_cmp_ua / ibias_ua - 1)
let ib_ldo_error_pct = 100 * (ib_ldo_ua / ibias_ua - 1)
let ib_ptat_error_pct = 100 * (ib_ptat_ua / ibias_ua - 1)
let ib_start_error_pct = 100 * (ib_start_ua / ibias_ua - 1)
print ib_ota_error_pct ib_cmp_error_pct ib_ldo_error_pct ib_ptat_error_pct ib_start_error_pct

* levels the loads hold the outputs at
let ibias_v = v(ibias_pin)
let ib_ota_v = v(ota_pin)
let ib_cmp_v = v(cmp_pin)
let ib_ldo_v = v(ib_ldo)
let ib_ptat_v = v(ib_ptat)
let ib_start_v = v(start_pin)
print ibias_v ib_ota_v ib_cmp_v ib_ldo_v ib_ptat_v ib_start_v
.endc
.end
