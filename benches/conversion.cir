* AUBSIT one conversion
.include $ROOT/benches/sensor.cir

* Supply the macro and raise start before the rising clock edge at 2.5 us
* The controller holds start to the end, as the handshake allows, so done stays high.
vsupply vdd 0 {vdd}
vstart start_source 0 pwl(0 0 2.2u 0 2.202u {vdd})
bsupply supply_ua 0 v=-1e6*i(vsupply)

* Convert
.tran 20n 134u
.meas tran reading find v(reading) at=133.8u
.meas tran idd_ua avg v(supply_ua) from=5u to=131u
