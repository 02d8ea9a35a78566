AUBSIT reading shift over the supply range
.include $ROOT/benches/sensor.cir

* Convert at 1.14 V, then ramp to 1.26 V and convert again
vsupply vdd 0 pwl(0 1.14 136u 1.14 146u 1.26)
* Hold start through each conversion and drop it between them, as the handshake asks
vstart start_source 0 pwl(0 0 2.2u 0 2.202u {vdd} 140u {vdd} 140.002u 0
+ 152.2u 0 152.202u {vdd})
.tran 20n 284u
.meas tran reading_low find v(reading) at=133.8u
.meas tran reading_high find v(reading) at=283.8u

.control
set num_threads=1
save v(reading) v(done)
run
quit
.endc
.end
