AUBSIT first-integrator settling, full-scale steps up and down

* Supply and stimuli
vsupply vdd 0 {vdd}
* The clock stretches the cycles that start at 4.5 us (d = 1, down) and 9 us (d = 0, up),
* so cell A of the first integrator settles fully and its 450 ns value can be compared.
vclock clock_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 1u {vdd} 1.002u 0 1.5u 0 1.502u {vdd} 2u {vdd} 2.002u 0
+ 2.5u 0 2.502u {vdd} 3u {vdd} 3.002u 0 3.5u 0 3.502u {vdd} 4u {vdd} 4.002u 0
+ 4.5u 0 4.502u {vdd} 7.5u {vdd} 7.502u 0 8u 0 8.002u {vdd} 8.5u {vdd} 8.502u 0
+ 9u 0 9.002u {vdd} 12u {vdd} 12.002u 0 12.5u 0 12.502u {vdd} 13u {vdd} 13.002u 0)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 0.3u 0 0.302u {vdd} 2.52u {vdd} 2.522u 0)
rreset reset_source rsti 1k
* Comparator decides d = 1 for the cycles at 3.5, 4.5 and 8 us, then d = 0
vdecide decide_source 0 pwl(0 0.2 8.3u 0.2 8.31u 1.0)
rdecide decide_source y2 200k
vtrim trim_source 0 dc 0
rtrim0 vdd trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k
rtrim4 trim_source trim4 1k
rtrim5 vdd trim5 1k

* Blocks
xptat vdd 0 vpb vpbc aubsit_ptat
xvber vdd 0 vpb vpbc trim0 trim1 trim2 trim3 trim4 trim5 vnc vncc aubsit_vber
xbias vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc aubsit_bias
xclock vdd 0 clk ph1 ph1b ph2 ph2b ph1d ph2d aubsit_clkgen
xint1 vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc ph1 ph2 ph1d rsti d db y1 aubsit_int1
xint2 vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc ph1 ph2 ph1d rsti d db y1 y2_load aubsit_int2
xcomp vdd 0 vbpj vbpc vbnc y2 ph1 ph1b ph2 ph2b rsti d db bs aubsit_comparator
* Load the second integrator's output as the comparator input would
vhold y2_hold 0 0.6
rhold y2_load y2_hold 20k

* Shorten the steps, so that the settling error is read from a finely sampled gate voltage
.options trtol=1

* Estimate wire loads
cw1 ph1 0 60f
cw2 ph2 0 60f
cw3 ph1d 0 50f
cw4 d 0 40f
cw5 db 0 40f
cw6 y1 0 20f
cw7 y2 0 20f
cw8 rsti 0 50f
cw9 bs 0 30f

.control
set num_threads=1
save v(vdd) v(ph1) v(ph2) v(ph1d) v(d) v(db) v(xint1.gate_a)
save v(xint1.node) v(xint1.dump) v(xint2.node) v(xint2.dump)
save v(xint1.sample_a) v(xint1.sample_b) v(xint2.sample_a) v(xint2.sample_b)
tran 20n 13.5u 0 5n
* Name the windows of the steps and decisions
let step_down_after = 4.3e-6
let step_up_after = 8.8e-6
let decide_rise_after = 3.2e-6
let decide_fall_after = 8.7e-6
.include $ROOT/benches/settle_measure.ctl
quit
.endc
.end
