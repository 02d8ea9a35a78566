* Conversion stand-in body

* The ideal reading 8256 I_P/(I_P + w I_C) of the stand-in design, as in the plain conversion
* stand-in, and a supply current from a kit device. Each stand-in that includes it forms its own
* reading from node ideal.
.param trim_code=32

* Model the density
bptat ptat 0 v = {ptat_gain} * 2.0 * (temper + 273.15) / 303.15
bctat ctat 0 v = 2.5 * (1 - 2.4e-3 * (temper - 30))
bweight weight 0 v = 1 / (1 - 2.2e-3 * ({trim_code} - 32))
bideal ideal 0 v = 8256 * v(ptat) / (v(ptat) + v(weight) * v(ctat))
rptat ptat 0 1meg
rctat ctat 0 1meg
rweight weight 0 1meg
rideal ideal 0 1meg

* Draw the supply current from a kit device
vdd supply 0 {vdd}
vgate gate 0 0.6
xcell supply gate 0 trim_stub_cell
bidd idd 0 v = -i(vdd) * 1e6
ridd idd 0 1meg

.tran 1n 4n
.meas tran idd_ua find v(idd) at=3n
