* Print the margins of one loop gain
* loop_gain is the return ratio of the loop named by the variable loop, in the current plot.
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac loop_crossing when loop_db=0 fall=1
meas ac loop_phase_at find loop_phase at=loop_crossing
meas ac loop_dc find loop_db at=1
let loop_pm = 180 + loop_phase_at
echo "dc_gain_{$loop}_db = $&loop_dc"
echo "crossing_{$loop}_hz = $&loop_crossing"
echo "pm_{$loop}_deg = $&loop_pm"
* Find the first fall of the phase through -180 degrees
let loop_phase_rel = loop_phase + 180
let loop_points = length(loop_db)
let loop_index = 1
let loop_found = 0
let loop_gm = -loop_db[loop_points - 1]
while loop_index < loop_points
  let loop_before = loop_index - 1
  if loop_found = 0
    if loop_phase_rel[loop_before] > 0
      if loop_phase_rel[loop_index] <= 0
        let loop_share = loop_phase_rel[loop_before]/(loop_phase_rel[loop_before] - loop_phase_rel[loop_index])
        let loop_gm = -(loop_db[loop_before] + loop_share*(loop_db[loop_index] - loop_db[loop_before]))
        let loop_turn = real(frequency[loop_before])*(real(frequency[loop_index])/real(frequency[loop_before]))^loop_share
        let loop_found = 1
      end
    end
  end
  let loop_index = loop_index + 1
end
if loop_found = 0
  echo "loop {$loop}: the phase stays above -180 degrees up to 10 GHz, so the gain margin is at least the loss there"
else
  echo "turn_{$loop}_hz = $&loop_turn"
end
echo "gm_{$loop}_db = $&loop_gm"
