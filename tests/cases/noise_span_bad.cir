* noise span: inputs that must give no span, then a good one that shows the deck ran to its end
* The node holds 10 kOhm and its level at the other decision is 0.09 V, a span of 9 uA;
* node_o starts at 0.2 V, and node_f falls with its probe, which is connected the wrong way round.
iprobe_r 0 node_r dc 0
r1 node_r 0 10k
iprobe_o 0 node_o dc 0
idc_o 0 node_o dc 20u
r3 node_o 0 10k
iprobe_f node_f 0 dc 0
idc_f 0 node_f dc 40u
r2 node_f 0 10k
.control
set num_threads=1
set noise_probe = iprobe_r
set noise_node = node_r
* No level
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_no_level = $noise_span"
end
* A level that is no number
set noise_level = high
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_garbled_level = $noise_span"
end
* A span beyond the sweep, 35 uA
set noise_level = 0.35
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_beyond = $noise_span"
end
* The decisions swapped: the node is above the level with no probe current
set noise_probe = iprobe_o
set noise_node = node_o
set noise_level = 0.11
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_swapped = $noise_span"
end
* A level that is not positive
set noise_probe = iprobe_r
set noise_node = node_r
set noise_level = -0.09
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_negative_level = $noise_span"
end
* A probe that is not in the circuit
set noise_level = 0.09
set noise_probe = iprobe_x
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_garbled_probe = $noise_span"
end
* A node that is not in the circuit
set noise_probe = iprobe_r
set noise_node = node_x
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_garbled_node = $noise_span"
end
* No probe
unset noise_probe
set noise_node = node_r
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_no_probe = $noise_span"
end
* A node that falls with the probe
set noise_probe = iprobe_f
set noise_node = node_f
set noise_level = 0.2
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_falling = $noise_span"
end
* The resistor, after all the failures
set noise_probe = iprobe_r
set noise_node = node_r
set noise_level = 0.09
.include ROOT/benches/noise_span.ctl
if $?noise_span
  echo "span_after = $noise_span"
end
quit
.endc
.end
