* Reference-block stand-in

* Sources I_P and w I_C of the stand-in design, in the same form as the conversion stand-in.
.param trim_code=32

* Source the PTAT current
bip 0 ptat_out i = {ptat_gain} * 2e-6 * (temper + 273.15) / 303.15
vsense_ip ptat_out 0 0

* Sink the weighted CTAT current
* Below 1.2 V it changes by a share of 0.1 (1 + k/63)(1 - T/60) a volt, which gives -0.6 % at
* code 0 and -1.2 % at code 63 at 0 C and 1.14 V, and half that at 30 C.
bic ctat_out 0 i = 2.5e-6 * (1 - 2.4e-3 * (temper - 30)) / (1 - 2.2e-3 * ({trim_code} - 32))
+ * (1 + 0.1 * (1 + {trim_code} / 63) * (1 - temper / 60) * min(0, {vdd} - 1.2))
vsense_ic 0 ctat_out 0
