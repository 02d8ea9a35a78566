AUBSIT loop gains of every feedback loop

vsupply vdd 0 {vdd}
vtrim trim_source 0 dc 0
rtrim0 trim_source trim0 10k
rtrim1 trim_source trim1 10k
rtrim2 trim_source trim2 10k
rtrim3 trim_source trim3 10k
rtrim4 trim_source trim4 10k
rtrim5 vdd trim5 10k

* Reference blocks at mid-code
xptat vdd 0 vpb vpbc aubsit_ptat
xvber vdd 0 vpb vpbc trim0 trim1 trim2 trim3 trim4 trim5 vnc vncc aubsit_vber
xbias vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc aubsit_bias

* Load the references with both integrators, held in reset, and int2 with the comparator
xint1 vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc 0 0 0 vdd 0 vdd y1 aubsit_int1
xint2 vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc 0 0 0 vdd 0 vdd y1 y2 aubsit_int2

* Comparator reading Y2, with PH2 high and its reset released
* iy2 sets the input current at which the input loop is measured. int2, held in reset, adds next
* to no current.
xcomp vdd 0 vbpj vbpc vbnc y2 0 vdd vdd 0 0 d db bs aubsit_comparator
iy2 0 y2 dc 0
cd d 0 100f
cdb db 0 100f
cbs bs 0 20f

* Wire loads of the front end
cw_vpb vpb 0 40f
cw_vpbc vpbc 0 40f
cw_vnc vnc 0 40f
cw_vncc vncc 0 40f
cw_vbpj vbpj 0 60f
cw_vbpc vbpc 0 60f
cw_vbnc vbnc 0 40f
cw_y1 y1 0 20f
cw_y2 y2 0 20f

* Breaks of the PTAT and vber loops at the probe resistor RO of each block
* Each loop runs from the op-amp output (y, inside the block) through RO to the load (VPB or the driver
* gate). The block holds no ideal element, so the break is made here, at AC only: a 1 F capacitor in
* series with minus RO cancels RO, and vinj in series with a copy of RO closes the loop again. The
* control block sets both from RO as measured at AC, so that no path bypasses vinj.
* break ptat: begin
valias_ptat loop_ptat_y xptat.amp dc 0
valias_ptat_load probe_ptat_load vpb dc 0
vinj_ptat loop_ptat_x loop_ptat_y dc 0 ac 0
iinj_ptat 0 loop_ptat_x dc 0 ac 0
cpath_ptat loop_ptat_x path_ptat 1
rpath_ptat path_ptat vpb 2k
rcancel_ptat xptat.amp cancel_ptat -2k
ccancel_ptat cancel_ptat vpb 1
iprobe_ptat xptat.amp vpb dc 0 ac 0
* break ptat: end

valias_vber loop_vber_y xvber.amp dc 0
valias_vber_load probe_vber_load xvber.drive dc 0
vinj_vber loop_vber_x loop_vber_y dc 0 ac 0
iinj_vber 0 loop_vber_x dc 0 ac 0
cpath_vber loop_vber_x path_vber 1
rpath_vber path_vber xvber.drive 2k
rcancel_vber xvber.amp cancel_vber -2k
ccancel_vber cancel_vber xvber.drive 1
iprobe_vber xvber.amp xvber.drive dc 0 ac 0

* Regulated-cascode loops of the copiers, broken at their amplifier inputs
.include $ROOT/benches/loops_copiers.cir

* Comparator input loop, from Y2 (a) through the amplifier MA to the gate node (b) and back
* through the followers MN and MP
* The loop is measured at two input currents, each under its own name.
valias_comparator_in_a loop_comparator_in_a y2 dc 0
valias_comparator_in_b loop_comparator_in_b xcomp.gate dc 0
inode_comparator_in_a 0 loop_comparator_in_a dc 0 ac 0
inode_comparator_in_b 0 loop_comparator_in_b dc 0 ac 0
valias_comparator_out_a loop_comparator_out_a y2 dc 0
valias_comparator_out_b loop_comparator_out_b xcomp.gate dc 0
inode_comparator_out_a 0 loop_comparator_out_a dc 0 ac 0
inode_comparator_out_b 0 loop_comparator_out_b dc 0 ac 0

* Give every node a 1 TOhm path, and go to source stepping at once, since gmin stepping fails on
* the reference blocks and costs seconds an operating point
* No nodeset touches the vber trim, whose inner nodes are not part of any loop.
.option rshunt=1e12 gminsteps=0
.nodeset v(vpb)=0.76 v(vpbc)=0.54 v(xptat.a)=0.62 v(xptat.b)=0.62 v(xptat.startb)={vdd} v(xptat.start)=0
.nodeset v(xvber.e3)=0.64 v(xvber.sense)=0.64 v(xvber.drive)=0.75 v(vnc)=0.3 v(vncc)=0.5
.nodeset v(vbpj)=0.75 v(vbpc)=0.63 v(vbnc)=0.72 v(xbias.vs)=0.38 v(xbias.jm)={vdd-0.16} v(xbias.jm2)={vdd-0.16}
.nodeset v(xbias.nt)=0.27 v(xbias.ntm)=0.21 v(xbias.ntm2)=0.23 v(xbias.ncm)=0.22 v(xbias.nbm)=0.21
.nodeset v(xcomp.hold)=0 v(xcomp.slave)=0

.control
set num_threads=1
set pm_least = 1000
set gm_least = 1000
set loops_measured = 0
set loops_expected = 8

* Measure the op-amp loops through their probe resistors
set probe_nominal = 2000
foreach loop ptat vber
  .include $ROOT/benches/loop_probe.ctl
  if probe_ok = 1
    .include $ROOT/benches/loop_margin.ctl
    .include $ROOT/benches/loop_least.ctl
  end
end

* Measure the copier loops
foreach loop rgc1_hold rgc1_sample rgc2_hold rgc2_sample
  .include $ROOT/benches/loop_margin.ctl
  .include $ROOT/benches/loop_least.ctl
end

* Measure the comparator input loop with 4 uA into Y2 (MP conducts) and out of it (MN conducts)
* The followers carry only the input current, so the loop is measured at the ends of the input
* range, where their transconductance and the loop's bandwidth are largest.
alter iy2 dc = 4u
set loop = comparator_in
.include $ROOT/benches/loop_nodes.ctl
.include $ROOT/benches/loop_least.ctl
alter iy2 dc = -4u
set loop = comparator_out
.include $ROOT/benches/loop_nodes.ctl
.include $ROOT/benches/loop_least.ctl
alter iy2 dc = 0

* DC PSRR of the PTAT op-amp: the change of the voltage across R1 over the supply range, which
* is the change of the op-amp's input error as I_P sees it
alter vsupply dc = 1.14
op
let across_r1 = v(xptat.b) - v(xptat.e2)
let input_error = v(xptat.b) - v(xptat.a)
set r1_low = "$&across_r1"
set error_low = "$&input_error"
alter vsupply dc = 1.26
op
let across_r1 = v(xptat.b) - v(xptat.e2)
let input_error = v(xptat.b) - v(xptat.a)
let psrr_ptat_db = 20*log10(0.12/abs(across_r1 - $r1_low))
let input_error_shift_uv = 1e6*(input_error - $error_low)
echo "psrr_ptat_db = $&psrr_ptat_db"
echo "input_error_shift_uv = $&input_error_shift_uv"
quit
.endc
.end
