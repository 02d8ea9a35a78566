* noise gm: inputs that must give no gm, then a good one that shows the deck ran to its end
* node_c holds only a capacitor, and node_s a conductance that grows from 100 Hz to 1 kHz.
iprobe_r 0 node_r dc 0 ac 0
r1 node_r 0 10k
iprobe_c 0 node_c dc 0 ac 0
c1 node_c 0 1n
rleak node_c 0 1e15
iprobe_s 0 node_s dc 0 ac 0
r2 node_s 0 1g
r3 node_s mid_s 10k
c3 mid_s 0 100n
.control
set num_threads=1
* No probe
set noise_node = node_r
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_no_probe = $noise_gm"
end
* A probe that is not in the circuit
set noise_probe = iprobe_x
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_garbled_probe = $noise_gm"
end
* A node that is not in the circuit
set noise_probe = iprobe_r
set noise_node = node_x
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_garbled_node = $noise_gm"
end
* No node
unset noise_node
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_no_node = $noise_gm"
end
* A capacitor alone
set noise_probe = iprobe_c
set noise_node = node_c
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_capacitor = $noise_gm"
end
* A conductance that is not the low-frequency one
set noise_probe = iprobe_s
set noise_node = node_s
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_changing = $noise_gm"
end
* The resistor, after all the failures
set noise_probe = iprobe_r
set noise_node = node_r
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_after = $noise_gm"
end
quit
.endc
.end
