* Noise per clock from the two samples that int1 stores every clock
*
* Variables in:
*   clock_name                the name of the figures to print (s, own, unweighted)
*   clock_a0, clock_b0        cell A's sample (PH1, DAC1 in) and cell B's (PH2), decision 0
*   clock_a1, clock_b1        the same for decision 1
* Both samples of a clock stay in the state and their noise is independent, so their powers add.
* The decision that gives the larger sum sets the clock's figure, and each phase's figure is its
* larger sample over both decisions. It prints NAME_a, NAME_b and NAME_per_clock, or nothing
* with a reason when a sample is missing, failed (-1) or not positive.

set clock_good = 1
if $?clock_name
else
  echo "noise: no name for the per-clock figures"
  set clock_name = unnamed
  set clock_good = 0
end
if $?clock_a0
else
  echo "noise: clock_a0 is not given, so no {$clock_name} per clock"
  set clock_good = 0
end
if $?clock_b0
else
  echo "noise: clock_b0 is not given, so no {$clock_name} per clock"
  set clock_good = 0
end
if $?clock_a1
else
  echo "noise: clock_a1 is not given, so no {$clock_name} per clock"
  set clock_good = 0
end
if $?clock_b1
else
  echo "noise: clock_b1 is not given, so no {$clock_name} per clock"
  set clock_good = 0
end

* A failed let keeps an old vector, so each starts at -1
if $clock_good = 1
  let clock_sa0 = -1
  let clock_sb0 = -1
  let clock_sa1 = -1
  let clock_sb1 = -1
  let clock_sa0 = $clock_a0
  let clock_sb0 = $clock_b0
  let clock_sa1 = $clock_a1
  let clock_sb1 = $clock_b1
  set clock_good = 0
  if clock_sa0 > 0
    if clock_sb0 > 0
      if clock_sa1 > 0
        if clock_sb1 > 0
          set clock_good = 1
        end
      end
    end
  end
  if $clock_good = 0
    echo "noise: a sample of {$clock_name} failed or is not positive, so no {$clock_name} per clock"
  end
end

if $clock_good = 1
  let clock_sum0 = sqrt(clock_sa0^2 + clock_sb0^2)
  let clock_sum1 = sqrt(clock_sa1^2 + clock_sb1^2)
  let clock_phase_a = max(clock_sa0, clock_sa1)
  let clock_phase_b = max(clock_sb0, clock_sb1)
  let clock_total = max(clock_sum0, clock_sum1)
  let clock_decision = clock_sum1 gt clock_sum0
  echo "{$clock_name}_a = $&clock_phase_a"
  echo "{$clock_name}_b = $&clock_phase_b"
  echo "{$clock_name}_per_clock_d0 = $&clock_sum0"
  echo "{$clock_name}_per_clock_d1 = $&clock_sum1"
  echo "{$clock_name}_per_clock = $&clock_total"
  echo "{$clock_name}_worst_decision = $&clock_decision"
end
