# Layout: coupling between the storage gates

The first drawing of `aubsit_int1` put every spine right of the rows at a 0.6 um pitch and every
track at a 0.5 um pitch, in alphabetical order. The extracted netlist gave 53.7 fF between gate_a
and gate_b, about 1.3 % of a 4 pF storage capacitor, and up to 58 fF between other pairs of
neighbouring nets (rgc_a and rgc_b, sample_a and sample_a_n).

The cause was the long parallel runs of neighbouring spines and tracks. The fix keeps the
storage gates and the other sensitive nets two empty tracks and 1.5 um of spine spacing away from
any other wire, and puts VSS between the two storage gates, as a track in each channel that holds
both and as a spine. The coupling between the gates fell to 3.9 fF in the layout that was kept
(`make layout`, extracted).
