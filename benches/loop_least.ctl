* Keep the least margins over the loops measured so far
* Variables hold them, since each analysis starts a new plot. The least margins are printed when
* the count of measured loops reaches loops_expected, so a loop that is not measured leaves both
* figures out.
if loop_pm < $pm_least
  set pm_least = "$&loop_pm"
end
if loop_gm < $gm_least
  set gm_least = "$&loop_gm"
end
let loops_count = $loops_measured + 1
set loops_measured = "$&loops_count"
if loops_count = $loops_expected
  echo "pm_min_deg = $pm_least"
  echo "gm_min_db = $gm_least"
end
