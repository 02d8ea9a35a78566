* noise gm: a resistor and a diode-connected MOS behind a switch and a storage capacitor
* The resistor's node has 100 uS. The MOS (level 1, beta 2 mA/V^2, no channel-length modulation)
* carries 20 uA, so gm = sqrt(2 beta I) = 282.84 uS.
iprobe_r 0 node_r dc 0 ac 0
r1 node_r 0 10k
rswitch_r node_r gate_r 1k
cgate_r gate_r 0 4p
iprobe_m 0 node_m dc 0 ac 0
ibias 0 node_m dc 20u
rswitch_m node_m gate_m 1k
cgate_m gate_m 0 4p
m1 node_m gate_m 0 0 nmod w=10u l=1u
.model nmod nmos level=1 kp=200u vto=0.4
.control
set num_threads=1
set noise_probe = iprobe_r
set noise_node = node_r
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_resistor = $noise_gm"
end
set noise_probe = iprobe_m
set noise_node = node_m
.include ROOT/benches/noise_gm.ctl
if $?noise_gm
  echo "gm_mos = $noise_gm"
end
quit
.endc
.end
