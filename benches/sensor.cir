* AUBSIT sensor with its decimator and pin drivers
.include $ROOT/spice/aubsit_afe.spice
.param trim_code=32

* Drive the clock and trim pins through a source resistance
* Plain sources keep their corners as breakpoints, which a behavioural source scaled by the
* supply does not, and the clock edge then stalled the time step.
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 1k
vtrim0 trim_source0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim_source1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim_source2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim_source3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 trim_source4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vtrim5 trim_source5 0 {vdd*(floor(trim_code/32) - 2*floor(trim_code/64))}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
rtrim4 trim_source4 trim4 1k
rtrim5 trim_source5 trim5 1k

* Sensor
xafe vdd 0 clk trim0 trim1 trim2 trim3 trim4 trim5 rsti bs aubsit_afe

* Load the bitstream with a kit flip-flop, as on the chip
* The decimator takes BS at the falling clock edge, far from its change after the rising edge, so
* the load flip-flop is clocked the same way. Clocked on the rising edge it sampled BS as it moved
* and stalled the time step.
xclockinverter clock_n clk vdd 0 sg13g2_inv_1
xbsload bs_q bs_qn clock_n bs vdd vdd 0 sg13g2_dfrbp_1

* Run the decimator in Icarus
vreset reset_source 0 pwl(0 0 0.3u 0 0.302u {vdd})
ainputs [clk reset_source start_source bs] [clock_digital reset_digital start_digital bs_digital] input_bridge
* Give the bridge one threshold: a band between in_low and in_high turns an edge into 0, x, 1,
* which Icarus takes as two rising edges.
.model input_bridge adc_bridge(in_low=0.6 in_high=0.6)
adecimator [clock_digital reset_digital start_digital bs_digital]
+ [int_reset_digital dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done_digital]
+ null decimator
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aubsit_decimator.vvp"]
aoutputs [int_reset_digital dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 done_digital]
+ [int_reset bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 done] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n)

* Pass the reset through a kit buffer into the macro
xresetbuffer rsti int_reset vdd 0 sg13g2_buf_2

* Read the result at the end
* The reading is -1, which no reader accepts, unless the decimator has raised done.
breading reading 0 v=(v(done) > 0.6) ? (v(bit0)+2*v(bit1)+4*v(bit2)+8*v(bit3)+16*v(bit4)+32*v(bit5)
+ +64*v(bit6)+128*v(bit7)+256*v(bit8)+512*v(bit9)+1024*v(bit10)+2048*v(bit11)+4096*v(bit12))/1.2 : -1
