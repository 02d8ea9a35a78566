* Conversion stand-in that reads high when hot at high supply
.include $ROOT/tests/cases/trim_conversion_body.cir

* Move the reading by -10 codes at 1.14 V and by +30 codes at 1.26 V
bshift shift 0 v = -10 * max(0, 1.2 - {vdd}) / 0.06 + 30 * max(0, {vdd} - 1.2) / 0.06
bcode code 0 v = min(floor(v(ideal) + 0.5) + floor(v(shift) + 0.5), 8191)
rshift shift 0 1meg
rcode code 0 1meg
.meas tran reading find v(code) at=3n
