* Measure settling and steering margin

* Find the stretched steps
meas tran supply find v(vdd) at=0.2e-6
let half = supply/2
meas tran down_start when v(ph1)=$&half rise=1 from=$&step_down_after
meas tran up_start when v(ph1)=$&half rise=1 from=$&step_up_after
let down_early = down_start + 450e-9
let down_late = down_start + 2.9e-6
let up_early = up_start + 450e-9
let up_late = up_start + 2.9e-6
meas tran down_v0 find v(xint1.gate_a) at=$&down_start
meas tran down_v450 find v(xint1.gate_a) at=$&down_early
meas tran down_vend find v(xint1.gate_a) at=$&down_late
meas tran up_v0 find v(xint1.gate_a) at=$&up_start
meas tran up_v450 find v(xint1.gate_a) at=$&up_early
meas tran up_vend find v(xint1.gate_a) at=$&up_late
let down_step = down_vend - down_v0
let up_step = up_vend - up_v0

* Refuse a step that went the wrong way or did not happen
let down_error = 100*abs(down_v450 - down_vend)/abs(down_step)
let up_error = 100*abs(up_v450 - up_vend)/abs(up_step)
let error_pct = max(down_error, up_error)
echo "error_down_pct = $&down_error"
echo "error_up_pct = $&up_error"
if down_step > -1e-3
  echo "settle: the down step moved the gate by $&down_step V, so no settling error is given"
else
  if up_step < 1e-3
    echo "settle: the up step moved the gate by $&up_step V, so no settling error is given"
  else
    echo "error_pct = $&error_pct"
  end
end

* Time the decision against PH1D
meas tran ph2_fall1 when v(ph2)=$&half fall=1 from=$&decide_rise_after
meas tran ph2_fall2 when v(ph2)=$&half fall=1 from=$&decide_fall_after
meas tran d_rise when v(d)=$&half rise=1 from=$&ph2_fall1
meas tran db_fall when v(db)=$&half fall=1 from=$&ph2_fall1
meas tran d_fall when v(d)=$&half fall=1 from=$&ph2_fall2
meas tran db_rise when v(db)=$&half rise=1 from=$&ph2_fall2
meas tran ph1d_rise1 when v(ph1d)=$&half rise=1 from=$&ph2_fall1
meas tran ph1d_rise2 when v(ph1d)=$&half rise=1 from=$&ph2_fall2
let settled1 = max(d_rise, db_fall)
let settled2 = max(d_fall, db_rise)
let margin1 = 1e9*(ph1d_rise1 - settled1)
let margin2 = 1e9*(ph1d_rise2 - settled2)
let steering_margin_ns = min(margin1, margin2)
echo "steering_margin_rise_ns = $&margin1"
echo "steering_margin_fall_ns = $&margin2"
echo "steering_margin_ns = $&steering_margin_ns"

* Time the sampling switches of both integrators against each other
* The gap runs from one cell's sample gate falling to the other's rising, both ways, in the cycle
* that starts with the down step. Each rise is sought from 100 ns before the fall, so that an
* overlap gives a negative gap. A measure that fails keeps its old value, so each starts at -1.
let nonoverlap_count = 0
let nonoverlap_worst = 1e9
foreach stage 1 2
  let a_fall = -1
  let b_rise = -1
  let b_fall = -1
  let a_rise = -1
  meas tran a_fall when v(xint{$stage}.sample_a)=$&half fall=1 from=$&down_start
  if a_fall > 0
    let search = a_fall - 100e-9
    meas tran b_rise when v(xint{$stage}.sample_b)=$&half rise=1 from=$&search
  end
  if b_rise > 0
    let search = max(a_fall, b_rise) + 1e-9
    meas tran b_fall when v(xint{$stage}.sample_b)=$&half fall=1 from=$&search
  end
  if b_fall > 0
    let search = b_fall - 100e-9
    meas tran a_rise when v(xint{$stage}.sample_a)=$&half rise=1 from=$&search
  end
  if a_rise > 0
    let gap_ab = 1e9*(b_rise - a_fall)
    let gap_ba = 1e9*(a_rise - b_fall)
    echo "nonoverlap_int{$stage}_ab_ns = $&gap_ab"
    echo "nonoverlap_int{$stage}_ba_ns = $&gap_ba"
    let nonoverlap_worst = min(nonoverlap_worst, min(gap_ab, gap_ba))
    let nonoverlap_count = nonoverlap_count + 1
  else
    echo "settle: the sample gates of int$stage were not both found, so no non-overlap is given"
  end
end
if nonoverlap_count = 2
  let nonoverlap_ns = nonoverlap_worst
  echo "nonoverlap_ns = $&nonoverlap_ns"
end

* Time the ends of PH1 after each step
* A dump is compared with its node at the end of PH1, the last instant of the injection window
* before the node moves, because at the fall of PH1D the node is already halfway to cell B.
meas tran one_end1 when v(ph1)=$&half fall=1 from=$&down_start
meas tran one_end2 when v(ph1)=$&half fall=2 from=$&down_start
meas tran zero_end1 when v(ph1)=$&half fall=1 from=$&up_start
meas tran zero_end2 when v(ph1)=$&half fall=2 from=$&up_start

* Compare each dump with its node there
* A measure that fails keeps its old value, so each one starts from a value no node can take.
let dump_worst1 = 0
let dump_worst2 = 0
let dump_count = 0
foreach decision 1 0
  if $decision = 1
    set instants = ( one_end1 one_end2 )
  else
    set instants = ( zero_end1 zero_end2 )
  end
  foreach instant $instants
    let sample_time = $instant - 2e-9
    let sample_d = -10
    meas tran sample_d find v(d) at=$&sample_time
    if sample_d < -1
      echo "settle: no decision at the end of PH1 at $&sample_time s"
    else
      if (sample_d > half) ne $decision
        echo "settle: the decision at $&sample_time s is $&sample_d V where d = $decision was expected"
      else
        foreach stage 1 2
          let sample_dump = -10
          let sample_node = -10
          meas tran sample_dump find v(xint{$stage}.dump) at=$&sample_time
          meas tran sample_node find v(xint{$stage}.node) at=$&sample_time
          if sample_dump < -1 or sample_node < -1
            echo "settle: no dump or node voltage of int$stage at $&sample_time s"
          else
            let offset_mv = 1000*abs(sample_dump - sample_node)
            echo "settle: int$stage dump offset $&offset_mv mV at $&sample_time s, d = $decision"
            let dump_worst{$stage} = max(dump_worst{$stage}, offset_mv)
            let dump_count = dump_count + 1
          end
        end
      end
    end
  end
end
if dump_count = 8
  let dump_offset_mv = max(dump_worst1, dump_worst2)
  echo "dump_offset_int1_mv = $&dump_worst1"
  echo "dump_offset_int2_mv = $&dump_worst2"
  echo "dump_offset_mv = $&dump_offset_mv"
else
  echo "settle: $&dump_count of 8 dump offsets measured, so no dump offset is given"
end
