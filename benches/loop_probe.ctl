* Measure the probe resistor of one loop and close its break
* The loop named by the variable loop runs through a probe resistor RO of about $probe_nominal Ohm
* inside its block. 1 A of AC across RO at 1 Hz all flows back through RO, since the load draws no
* current there, so the AC solution gives RO exactly where two operating points would differ by
* their tolerance. The break's two cancelling branches still hold the nominal value each and so
* cancel each other here. probe_ok is 1 when the value lies within a factor of 2 of the nominal.
alter iprobe_{$loop} acmag = 1
ac lin 1 1 1
alter iprobe_{$loop} acmag = 0
let probe_value = real(v(probe_{$loop}_load) - v(loop_{$loop}_y))
let probe_negative = -probe_value
set probe_resistance = "$&probe_value"
set probe_cancel = "$&probe_negative"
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
else
  echo "loop {$loop}: the probe measures $probe_resistance Ohm instead of about $probe_nominal Ohm, so the loop is not measured"
end
