AUBSIT first-integrator noise per clock, estimated from .noise in both phases

* ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
* here is an estimate from .noise at a held operating point of each phase (see the note
* "Noise of the first integrator").

vsupply vdd 0 {vdd}
vtrim trim_source 0 dc 0
rtrim0 trim_source trim0 10k
rtrim1 trim_source trim1 10k
rtrim2 trim_source trim2 10k
rtrim3 trim_source trim3 10k
rtrim4 trim_source trim4 10k
rtrim5 vdd trim5 10k

* Phase, reset and decision pins, held by DC sources through a real source resistance; the
* control block sets each phase
vph1 ph1_source 0 dc 0
rph1 ph1_source ph1 1k
vph2 ph2_source 0 dc 0
rph2 ph2_source ph2 1k
vph1d ph1d_source 0 dc 0
rph1d ph1d_source ph1d 1k
vrsti rsti_source 0 dc {vdd}
rrsti rsti_source rsti 1k
vd d_source 0 dc 0
rd d_source d 1k
vdb db_source 0 dc {vdd}
rdb db_source db 1k

* Reference blocks at mid-code
xptat vdd 0 vpb vpbc aubsit_ptat
xvber vdd 0 vpb vpbc trim0 trim1 trim2 trim3 trim4 trim5 vnc vncc aubsit_vber
xbias vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc aubsit_bias

* The first integrator with DAC1 takes the reference lines through noiseless 1 kOhm resistors.
* Each line's capacitor to ground on int1's side is 1e-18 F for the full figures; the control
* block sets it to 1 F for int1's own figures, which keeps every DC level and shorts the
* references' noise to ground from 0.16 mHz up.
rline_vpb vpb i1_vpb 1k noisy=0
rline_vpbc vpbc i1_vpbc 1k noisy=0
rline_vnc vnc i1_vnc 1k noisy=0
rline_vncc vncc i1_vncc 1k noisy=0
rline_vbpj vbpj i1_vbpj 1k noisy=0
rline_vbpc vbpc i1_vbpc 1k noisy=0
rline_vbnc vbnc i1_vbnc 1k noisy=0
cline_vpb i1_vpb 0 1e-18
cline_vpbc i1_vpbc 0 1e-18
cline_vnc i1_vnc 0 1e-18
cline_vncc i1_vncc 0 1e-18
cline_vbpj i1_vbpj 0 1e-18
cline_vbpc i1_vbpc 0 1e-18
cline_vbnc i1_vbnc 0 1e-18
xint1 vdd 0 i1_vpb i1_vpbc i1_vnc i1_vncc i1_vbpj i1_vbpc i1_vbnc ph1 ph2 ph1d rsti d db y1 aubsit_int1

* Load the references and Y1 as the sensor does: int2 held in reset and the comparator on Y2,
* as on the loops bench; the comparator's outputs drive only their loads, since D and DB are held
xint2 vdd 0 vpb vpbc vnc vncc vbpj vbpc vbnc 0 0 0 vdd 0 vdd y1 y2 aubsit_int2
xcomp vdd 0 vbpj vbpc vbnc y2 0 vdd vdd 0 0 comp_d comp_db bs aubsit_comparator
ccomp_d comp_d 0 100f
ccomp_db comp_db 0 100f
cbs bs 0 20f

* The holding cell's gate: a copier that holds floats on its capacitor, which a DC operating
* point cannot keep. A noiseless resistor from a source at the held level keeps it there at DC
* and, with the storage capacitor, holds it at AC as the capacitor does. Open (1e15 Ohm) while
* the cell samples.
vhold_a hold_a 0 dc 0
rhold_a hold_a xint1.gate_a 1e15 noisy=0
vhold_b hold_b 0 dc 0
rhold_b hold_b xint1.gate_b 1e15 noisy=0

* A probe current into int1's node, the net that both cells share, for gm and S1; it reads no
* device inside int1, whose extracted devices are renumbered
iprobe 0 xint1.node dc 0 ac 0

* The noise analysis needs an input source; nothing is referred to it
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0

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
cw1 ph1 0 60f
cw2 ph2 0 60f
cw3 ph1d 0 50f
cw4 d 0 40f
cw5 db 0 40f
cw8 rsti 0 50f

* Guide the operating points as on the loops bench
.nodeset v(vpb)=0.76 v(vpbc)=0.54 v(xptat.a)=0.62 v(xptat.b)=0.62 v(xptat.startb)={vdd} v(xptat.start)=0
.nodeset v(xvber.e3)=0.64 v(xvber.sense)=0.64 v(xvber.drive)=0.75 v(vnc)=0.3 v(vncc)=0.5
.nodeset v(vbpj)=0.75 v(vbpc)=0.63 v(vbnc)=0.72 v(xbias.vs)=0.38 v(xbias.jm)={vdd-0.16} v(xbias.jm2)={vdd-0.16}
.nodeset v(xbias.nt)=0.27 v(xbias.ntm)=0.21 v(xbias.ntm2)=0.23 v(xbias.ncm)=0.22
.nodeset v(xcomp.hold)=0 v(xcomp.slave)=0

.control
* The default solver: KLU breaks .noise
set num_threads=1

* The two samples of a clock are half a 1 MHz clock apart
set noise_lag = 0.5e-6
set noise_probe = iprobe
set noise_node = xint1.node

* Reset: both cells sample and share 2 J, DAC1 dumps; cell B's gate is then the zero state
op
let noise_supply = v(vdd)
set supply = "$&noise_supply"
let noise_zero = v(xint1.gate_b)
set hold_zero = "$&noise_zero"
echo "noise: reset state, gates at $hold_zero V, supply $supply V"

* S1: in PH1, the node's level at d = 0, then the probe current that restores it at d = 1
alter vrsti dc = 0
alter vph1 dc = $supply
alter vph1d dc = $supply
alter vhold_b dc = $hold_zero
alter rhold_b = 1e6
alter vd dc = 0
alter vdb dc = $supply
op
let noise_level_now = v(xint1.node)
set noise_level = "$&noise_level_now"
alter vd dc = $supply
alter vdb dc = 0
.include $ROOT/benches/noise_span.ctl
if $?noise_span
  let noise_report = 1e6*$noise_span
  echo "s1_ua = $&noise_report"
end

* Back to reset
alter vph1 dc = 0
alter vph1d dc = 0
alter vrsti dc = $supply
alter rhold_b = 1e15

foreach decision 0 1
  if $decision = 0
    alter vd dc = 0
    alter vdb dc = $supply
  else
    alter vd dc = $supply
    alter vdb dc = 0
  end

  * PH1: cell A samples with DAC1 in (d = 0 brings 2 I_P in, d = 1 takes 2 w I_C out), and
  * cell B holds the zero state
  alter vrsti dc = 0
  alter vph2 dc = 0
  alter vph1 dc = $supply
  alter vph1d dc = $supply
  alter vhold_b dc = $hold_zero
  alter rhold_b = 1e6
  alter rhold_a = 1e15
  op
  let noise_gate_now = v(xint1.gate_a)
  set hold_taken = "$&noise_gate_now"
  .include $ROOT/benches/noise_gm.ctl
  if $?noise_gm
    let noise_report = 1e6*$noise_gm
    echo "gm_a_us_d{$decision} = $&noise_report"
  end

  * The stored level is read at the gate net up to 10 GHz. The storage capacitor's 55 mOhm
  * series resistor adds a flat floor at the gate that no sample keeps, and a wider sweep would
  * never converge (see the note "Noise of the first integrator").
  noise v(xint1.gate_a) vnoise_ref dec 20 1 10g
  set noise_label = a_d{$decision}
  .include $ROOT/benches/noise_sample.ctl
  set full_a{$decision} = $noise_s
  set flat_a{$decision} = $noise_s_flat
  foreach feed vpb vpbc vnc vncc vbpj vbpc vbnc
    alter cline_$feed = 1
  end
  noise v(xint1.gate_a) vnoise_ref dec 20 1 10g
  set noise_label = own_a_d{$decision}
  .include $ROOT/benches/noise_sample.ctl
  set own_a{$decision} = $noise_s
  foreach feed vpb vpbc vnc vncc vbpj vbpc vbnc
    alter cline_$feed = 1e-18
  end

  * PH2: cell B samples with DAC1 dumped, and cell A holds what it took in PH1
  alter vph1 dc = 0
  alter vph1d dc = 0
  alter vph2 dc = $supply
  alter vhold_a dc = $hold_taken
  alter rhold_a = 1e6
  alter rhold_b = 1e15
  .include $ROOT/benches/noise_gm.ctl
  if $?noise_gm
    let noise_report = 1e6*$noise_gm
    echo "gm_b_us_d{$decision} = $&noise_report"
  end

  noise v(xint1.gate_b) vnoise_ref dec 20 1 10g
  set noise_label = b_d{$decision}
  .include $ROOT/benches/noise_sample.ctl
  set full_b{$decision} = $noise_s
  set flat_b{$decision} = $noise_s_flat
  foreach feed vpb vpbc vnc vncc vbpj vbpc vbnc
    alter cline_$feed = 1
  end
  noise v(xint1.gate_b) vnoise_ref dec 20 1 10g
  set noise_label = own_b_d{$decision}
  .include $ROOT/benches/noise_sample.ctl
  set own_b{$decision} = $noise_s
  foreach feed vpb vpbc vnc vncc vbpj vbpc vbnc
    alter cline_$feed = 1e-18
  end

  * Back to reset for the other decision
  alter vph2 dc = 0
  alter vrsti dc = $supply
  alter rhold_a = 1e15
  alter rhold_b = 1e15
end

* Per clock: the whole circuit weighted by what the clock's double sampling keeps (the row),
* int1's own devices alone with the same weight, and the whole circuit without the weight
echo "noise: estimates from .noise at held operating points; ngspice has no periodic noise analysis"
set clock_name = s
set clock_a0 = $full_a0
set clock_b0 = $full_b0
set clock_a1 = $full_a1
set clock_b1 = $full_b1
.include $ROOT/benches/noise_clock.ctl
set clock_name = own
set clock_a0 = $own_a0
set clock_b0 = $own_b0
set clock_a1 = $own_a1
set clock_b1 = $own_b1
.include $ROOT/benches/noise_clock.ctl
set clock_name = unweighted
set clock_a0 = $flat_a0
set clock_b0 = $flat_b0
set clock_a1 = $flat_a1
set clock_b1 = $flat_b1
.include $ROOT/benches/noise_clock.ctl
quit
.endc
.end
