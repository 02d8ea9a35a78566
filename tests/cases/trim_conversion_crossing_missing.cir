* Conversion stand-in that prints no reading at high supply
.include $ROOT/tests/cases/trim_conversion_body.cir

* Find the reading when ready rises, which it never does above 1.23 V
bready ready 0 v = ({vdd} < 1.23) * time / 2n
rready ready 0 1meg
bcode code 0 v = min(floor(v(ideal) + 0.5), 8191)
rcode code 0 1meg
.meas tran reading find v(code) when v(ready)=0.5
