* noise span: a resistor and a diode-connected MOS, each with a DAC current that the decision sets
* Decision 0 brings 4 uA into the node and decision 1 takes 5 uA out, so the span is 9 uA. The
* MOS (level 1, beta 2 mA/V^2) carries 20 uA besides, and its square law bends the sweep.
iprobe_r 0 node_r dc 0
idac_r 0 node_r dc 4u
r1 node_r 0 10k
iprobe_m 0 node_m dc 0
idac_m 0 node_m dc 4u
ibias 0 node_m dc 20u
rswitch_m node_m gate_m 1k
cgate_m gate_m 0 4p
m1 node_m gate_m 0 0 nmod w=10u l=1u
.model nmod nmos level=1 kp=200u vto=0.4
.control
set num_threads=1
* The resistor
op
let level_now = v(node_r)
set noise_level = "$&level_now"
alter idac_r dc = -5u
set noise_probe = iprobe_r
set noise_node = node_r
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_resistor = $noise_span"
end
* The MOS
op
let level_now = v(node_m)
set noise_level = "$&level_now"
alter idac_m dc = -5u
set noise_probe = iprobe_m
set noise_node = node_m
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_mos = $noise_span"
end
quit
.endc
.end
