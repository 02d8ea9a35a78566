* Span of DAC1 from the two decisions
*
* Include in the phase in which DAC1 steers into the sampling cell, at the decision that takes
* current out, with these variables set:
*   noise_probe   a current source from ground into the node, dc 0
*   noise_node    the node, where the sampling cell is diode-connected through its switch
*   noise_level   the node's voltage in the same phase at the other decision, V
* It sweeps the probe from 0 to 30 uA in steps of 50 nA and finds, by linear interpolation, the
* current that brings the node back to that level. The sampling cell then carries what it
* carried at the other decision, and every other current into the node is the same, so the probe
* stands in for the change of DAC1's output between the decisions, 2 (I_P + w I_C).
* It leaves the span in A in noise_span, or leaves noise_span unset with a reason.

unset noise_span
set span_good = 1
if $?noise_probe
else
  echo "noise: no probe source for the span, so no span"
  set span_good = 0
end
if $?noise_node
else
  echo "noise: no node for the span, so no span"
  set span_good = 0
end
if $?noise_level
else
  echo "noise: no level of the other decision, so no span"
  set span_good = 0
end

* Sweep the probe
if $span_good = 1
  * An empty plot first, so that a failed sweep leaves no older voltages to read
  setplot new
  dc $noise_probe 0 30e-6 50e-9
  * A failed let keeps an old vector, so each starts at 0
  let span_v = 0
  let span_level = 0
  let span_v = v($noise_node)
  let span_level = $noise_level
  let span_step = 50e-9
  let span_n = length(span_v)
  if span_n = 601
    if span_level > 0
    else
      echo "noise: the level $noise_level is not positive, so no span"
      set span_good = 0
    end
  else
    echo "noise: the sweep did not give the node's voltage at 601 points, so no span"
    set span_good = 0
  end
end

* The node must rise with the probe, and the level must lie inside the sweep
if $span_good = 1
  let span_rise = span_v[1,600] - span_v[0,599]
  if vecmin(span_rise) > 0
    let span_below = mean(span_v lt span_level)*span_n
    if span_below < 1
      echo "noise: the node is above the level with no probe current, so no span"
      set span_good = 0
    end
    if span_below > 600
      echo "noise: 30 uA do not bring the node to the level, so no span"
      set span_good = 0
    end
  else
    echo "noise: the node does not rise with the probe current, so no span"
    set span_good = 0
  end
end

* Interpolate between the last point below the level and the next
if $span_good = 1
  let span_j = span_below - 1
  let span_k = span_below
  let span_v0 = span_v[$&span_j]
  let span_v1 = span_v[$&span_k]
  let span_result = (span_j + (span_level - span_v0)/(span_v1 - span_v0))*span_step
  set noise_span = "$&span_result"
end
