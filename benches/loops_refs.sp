AUBSIT loop gains of the PTAT and vber loops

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

* Loads: unit copies as the DACs take them, and the front end's wire loads
edrain drain 0 vdd 0 0.5
xp1 p1 vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xp1c drain vpbc p1 vdd sg13_lv_pmos w=8u l=1u ng=1
xp2 p2 vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xp2c drain vpbc p2 vdd sg13_lv_pmos w=8u l=1u ng=1
xp3 p3 vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xp3c drain vpbc p3 vdd sg13_lv_pmos w=8u l=1u ng=1
xp4 p4 vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xp4c drain vpbc p4 vdd sg13_lv_pmos w=8u l=1u ng=1
xc1 c1 vnc 0 0 sg13_lv_nmos w=8u l=8u ng=1
xc1c drain vncc c1 0 sg13_lv_nmos w=8u l=4u ng=1
xc2 c2 vnc 0 0 sg13_lv_nmos w=8u l=8u ng=1
xc2c drain vncc c2 0 sg13_lv_nmos w=8u l=4u ng=1
cw_vpb vpb 0 40f
cw_vpbc vpbc 0 40f
cw_vnc vnc 0 40f
cw_vncc vncc 0 40f
cw_vbpj vbpj 0 60f
cw_vbpc vbpc 0 60f
cw_vbnc vbnc 0 40f

* Breaks of the PTAT and vber loops at the probe resistor RO of each block
* Each loop runs from the op-amp output (y, inside the block) through RO to the load (VPB or the driver
* gate). The block holds no ideal element, so the break is made here, at AC only: a 1 F capacitor in
* series with minus RO cancels RO, and vinj in series with a copy of RO closes the loop again. The
* control block sets both from RO as measured at DC, so that no path bypasses vinj.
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

* Give the nodes of the switch tree a 1 TOhm path, and go to source stepping at once, since gmin
* stepping fails on these blocks and costs seconds an operating point
.option rshunt=1e12 gminsteps=0
.nodeset v(vpb)=0.76 v(vpbc)=0.54 v(xptat.a)=0.62 v(xptat.b)=0.62 v(xptat.startb)={vdd} v(xptat.start)=0
.nodeset v(xvber.e3)=0.64 v(xvber.sense)=0.64 v(xvber.drive)=0.75 v(vnc)=0.3 v(vncc)=0.5
.nodeset v(vbpj)=0.75 v(vbpc)=0.63 v(vbnc)=0.72 v(xbias.vs)=0.38 v(xbias.jm)={vdd-0.16} v(xbias.jm2)={vdd-0.16}
.nodeset v(xbias.nt)=0.27 v(xbias.ntm)=0.21 v(xbias.ntm2)=0.23 v(xbias.ncm)=0.22 v(xbias.nbm)=0.21

.control
set num_threads=1

* Loop gains
set probe_nominal = 2000
foreach loop ptat vber
  * loop body: begin
  * Measure RO by 1 A of AC across it at 1 Hz: the load draws no current there, so all of it flows
  * back through RO, and the AC solution is exact where two operating points would differ by their
  * tolerance. The two cancelling branches still hold 2 kOhm each and so cancel each other here.
  alter iprobe_{$loop} acmag = 1
  ac lin 1 1 1
  alter iprobe_{$loop} acmag = 0
  let probe_value = real(v(probe_{$loop}_load) - v(loop_{$loop}_y))
  let probe_negative = -probe_value
  set probe_resistance = "$&probe_value"
  set probe_cancel = "$&probe_negative"
  * A value far from the drawn RO means that the probe sits on the wrong nodes, so measure nothing.
  let probe_ok = 0
  if probe_value > 0.5*$probe_nominal
    if probe_value < 2*$probe_nominal
      let probe_ok = 1
    end
  end
  if probe_ok = 1
    echo "probe_{$loop}_ohm = $probe_resistance"
    alter rpath_{$loop} $probe_resistance
    alter rcancel_{$loop} $probe_cancel
    .include $ROOT/benches/loop_margin.ctl
  else
    echo "loop {$loop}: the probe measures $probe_resistance Ohm instead of about $probe_nominal Ohm, so the loop is not measured"
  end
  * loop body: end
end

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
