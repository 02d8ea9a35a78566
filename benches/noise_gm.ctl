* Transconductance of the sampling cell
*
* Include at the held operating point of a phase, with these variables set:
*   noise_probe   a current source from ground into the node, dc 0 and ac 0
*   noise_node    the node, where the sampling cell is diode-connected through its switch
* It drives 1 A AC into the node at 100 Hz and 1 kHz, so the node's admittance is 1/v(node), and
* sets the source's AC back to 0. At these frequencies the real part of the admittance is the
* sampling memory transistor's gm: its switch carries no current at DC, so the gate follows the
* node, and the J source, the holding cell and DAC1 are cascoded. The storage capacitor adds
* only an imaginary part. The two frequencies must agree within 0.1 %, which shows that the
* figure is the low-frequency one, and the imaginary part at 100 Hz must stay below 1 % of the
* real part, which shows that a cell is diode-connected there.
* It leaves gm in S in noise_gm, or leaves noise_gm unset with a reason.

unset noise_gm
set gm_good = 1
if $?noise_probe
else
  echo "noise: no probe source for gm, so no gm"
  set gm_good = 0
end
if $?noise_node
else
  echo "noise: no node for gm, so no gm"
  set gm_good = 0
end

* Drive the node
if $gm_good = 1
  alter $noise_probe acmag = 1
  * An empty plot first, so that a failed analysis leaves no older voltages to read
  setplot new
  ac dec 1 100 1k
  alter $noise_probe acmag = 0
  * A failed let keeps an old vector, so each starts at 0
  let gm_v = 0
  let gm_v = v($noise_node)
  set gm_good = 0
  if length(gm_v) = 2
    if mag(gm_v[0]) > 0
      if mag(gm_v[1]) > 0
        set gm_good = 1
      end
    end
  end
  if $gm_good = 0
    echo "noise: no AC voltage at the node, so no gm"
  end
end

* Check the admittance
if $gm_good = 1
  let gm_low = real(1/gm_v[0])
  let gm_high = real(1/gm_v[1])
  let gm_reactive = abs(imag(1/gm_v[0]))
  if gm_low > 0
    if abs(gm_high/gm_low - 1) > 1e-3
      echo "noise: the node's conductance changes from 100 Hz to 1 kHz, so no gm"
      set gm_good = 0
    end
    if gm_reactive > 0.01*gm_low
      echo "noise: the node's admittance at 100 Hz is not mainly a conductance, so no gm"
      set gm_good = 0
    end
  else
    echo "noise: the node's conductance is not positive, so no gm"
    set gm_good = 0
  end
end

if $gm_good = 1
  set noise_gm = "$&gm_low"
end
