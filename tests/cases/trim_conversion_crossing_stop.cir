* Conversion stand-in that stops at low supply
.include $ROOT/tests/cases/trim_conversion_body.cir

* Stop the transient at 2 ns below 1.17 V
* The current source then turns against its own node, which has no solution, so ngspice ends
* with "timestep too small" as the sensor's conversions do.
bstop stop 0 i = ({vdd} < 1.17) * (time > 2n) * 1e-3 * sgn(v(stop) - 0.5)
rstop stop 0 1meg
bcode code 0 v = min(floor(v(ideal) + 0.5), 8191)
rcode code 0 1meg
.meas tran reading find v(code) at=3n
