AUBSIT decimator in d_cosim

vdd vdd 0 {vdd}

* clock pin through 1 kOhm and a kit buffer
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clksrc clkpin 1k
cclkpin clkpin 0 20f
xckbuf clk clkpin vdd 0 sg13g2_buf_2
cclk clk 0 20f

* decisions: 1 in even cycles from cycle 4, changing 5 ns after the rising edge
vbs bssrc 0 pulse(0 {vdd} 4.005u 0.5n 0.5n 1u 2u)
xbsbuf bs bssrc vdd 0 sg13g2_buf_2
cbs bs 0 20f

* control: reset released at 0.2 us, start raised at 1.7 us and dropped at 139.7 us
* The edge at 1 us sees start low, so the edge at 2 us accepts it. start falls at 48.7 us and rises
* again at 50.7 us, during the conversion, which must start nothing, and done then stays high until
* the edge at 140 us sees start low.
vrstn rstn 0 pwl(0 0 0.2u 0 0.201u {vdd})
vstart start 0 pwl(0 0 1.7u 0 1.701u {vdd} 48.7u {vdd} 48.701u 0 50.7u 0 50.701u {vdd}
+ 139.7u {vdd} 139.701u 0)

* decimator, with one input and one output bridge group each
abridge [clk rstn start bs] [dclk drstn dstart dbs] tocore
adec [dclk drstn dstart dbs] [dreset d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddone] decimator
afrom [dreset ddone d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [resetout doneout o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] fromcore
.model tocore adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model fromcore dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aubsit_decimator.vvp"]

* RSTI reaches the analog side through a kit buffer
xrbuf rsti resetout vdd 0 sg13g2_buf_2
crsti rsti 0 50f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(rsti) v(doneout) v(o12) v(o11) v(o10) v(o9) v(o8) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
tran 20n 145u

* Time RSTI against the CLK edges at 2 us and 4 us
meas tran vsupply max v(clk) from=1u to=2u
let half = vsupply / 2
meas tran clkrise when v(clk)=$&half rise=1 td=1.9u
meas tran clkrelease when v(clk)=$&half rise=1 td=3.9u
meas tran rstrise when v(rsti)=$&half rise=1
meas tran rstfall when v(rsti)=$&half fall=1
let rsti_rise_delay_ns = (rstrise - clkrise) * 1e9
let rsti_fall_delay_ns = (rstfall - clkrelease) * 1e9
let rsti_high_ns = (rstfall - rstrise) * 1e9

* Check that the rise of start during the conversion left RSTI low
meas tran rsti_late max v(rsti) from=10u to=145u
let rsti_late_mv = rsti_late * 1e3

* Time done, which rises after the 128th decision and falls at the edge of 140 us
meas tran donerise when v(doneout)=$&half rise=1
meas tran donefall when v(doneout)=$&half fall=1
meas tran clkdrop when v(clk)=$&half rise=1 td=139.9u
let done_us = donerise * 1e6
let done_high_us = (donefall - donerise) * 1e6
let done_fall_delay_ns = (donefall - clkdrop) * 1e9

* Read the reading while done is high
let reading = 0
let weight = 1
foreach bit o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12
  meas tran level find v($bit) at=138u
  if level > half
    let reading = reading + weight
  end
  let weight = weight * 2
  unlet level
end

echo "rsti_rise_delay_ns = $&rsti_rise_delay_ns"
echo "rsti_fall_delay_ns = $&rsti_fall_delay_ns"
echo "rsti_high_ns = $&rsti_high_ns"
echo "rsti_late_mv = $&rsti_late_mv"
echo "done_us = $&done_us"
echo "done_high_us = $&done_high_us"
echo "done_fall_delay_ns = $&done_fall_delay_ns"
echo "reading = $&reading"
.endc
.end
