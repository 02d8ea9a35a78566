* Conversion stand-in that prints a fraction at high supply
.include $ROOT/tests/cases/trim_conversion_body.cir

* Add half a code above 1.23 V
bcode code 0 v = min(floor(v(ideal) + 0.5), 8191) + 0.5 * ({vdd} > 1.23)
rcode code 0 1meg
.meas tran reading find v(code) at=3n
