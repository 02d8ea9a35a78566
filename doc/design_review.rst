Design review
=============

The plan was reviewed before design work against the specification and its locked limits. Each
finding below has a failing case worked through the plan, the fix that the design carries, and the
test or run that covers it. Rows whose run is not built yet say so, and their rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - R1
     - After a reset the comparator decided on the reset state of the second integrator, so its
       offset set the first decision, which the count left out. D moved by about 128 codes (10 C).
     - blocks
     - RSTI clears both integrators and forces d = 0. The comparator samples RSTI at the rising
       edge of PH2 and forces the decision latched at the next PH2 fall to 0, so the first decision
       that the DACs apply is a known 0 although RSTI falls at the start of that cycle. The
       decimator counts every applied decision and saturates at 8191.
     - Decimator tests in ``tests/rtl`` (first and last counted decision). The model test with
       offsets of +10 nA and -10 nA is not built yet (pending ``model``).
   * - R2
     - The comparator read cell B of the second integrator during PH1, which added a clock of loop
       delay and swung both integrators far beyond their bias.
     - blocks
     - The comparator reads a copy of cell A of the second integrator during PH2 and latches at
       the end of PH2. The first integrator's output copy is taken from its cell B, which holds
       during PH1 when the second integrator samples. The loop is then the usual second-order one
       with a single clock of delay, and the second integrator's DAC span is twice its input
       coefficient times S1.
     - The own row ``dac_steering_margin`` on the settle bench at every corner, and
       ``function_typ`` and ``function_corners`` on the convert bench.
   * - R3
     - The noise budget counted one copier of the first integrator, which left the SNDR near
       63 dB.
     - blocks
     - Both copiers are counted. S1 is 2 (I_P + w I_C) and J1 is five J units, about 22.5 uA,
       with 4 pF of storage on each cell, which the settling row set (6 pF first).
     - ``sndr`` from the model, not built yet (pending).
   * - R4
     - J followed I_P, which falls at the slow corner and 0 C, so settling missed 0.2%.
     - blocks
     - J comes from I_P + w I_C in ``aubsit_bias``. The storage capacitor is sized at the lowest
       memory current, at the corner where the memory gm is lowest (the fast corner at 85 C).
     - ``settling`` on the settle bench at every corner, steps up and down.
   * - R5
     - The trim weight was linear in the code while the reading follows ln w, which made the range
       lopsided and the step too large at one end.
     - blocks on the mismatch set
     - The code selects a tap of R2 through a switch tree in the sense path of the vber op-amp, and
       the trim procedure inverts mu(w) with the design's table of weights.
     - ``trim_step`` and ``trim_cover`` on the trim bench, and the trim procedure's own tests.
   * - R6
     - The error budget after trim did not add up at the slow corner.
     - costs margin
     - Input devices of the PTAT op-amp of at least 300 um2 each. Chopping is the next step if the
       mismatch set leaves less than 0.5 C of margin.
     - ``error_corners`` and ``error_mismatch`` on the trim bench.
   * - R7
     - No conversion ran at an extreme corner's own conditions.
     - coverage
     - ``function_corners`` converts at each corner's own process, supply and temperature.
     - ``function_corners`` on the convert bench.
   * - R8
     - A signed trim step met a lone maximum only by its sign.
     - minor
     - Trim step, supply shift and settling error are printed as magnitudes.
     - ``trim_step``, ``supply_shift``, ``settling``.
   * - R9
     - A trim run of four conversions could exceed a run's default time limit.
     - minor
     - The trim bench sets ``minutes = 60``. The CPU time of one conversion is recorded in the
       README from ``make typ``.
     - CI's trim runs.
   * - R10
     - One mV of PTAT op-amp offset moves the reading by about 3 C, so the supply shift needs a DC
       PSRR above 52 dB and cascoded copies.
     - costs margin
     - DC PSRR above 60 dB for the PTAT op-amp, and every copy of I_P and I_C is cascoded.
     - ``supply_shift`` at every corner, and the loops bench prints the PTAT op-amp's DC PSRR.

Review of the first cut
-----------------------

The first transistor cut was then run bench by bench and read against the plan. Each finding has
its failing case as it was measured on that cut, the fix that the design now carries and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - F1
     - The dump diode of the first integrator was fed by one J unit but had to take 2 w I_C, so it
       went off when d = 0. The dump node fell to 0.135 V against 0.31 V for d = 1 while the
       integrator node sat near 0.46 V, and the steered drains swung 0.17 V on every decision.
     - blocks
     - Each dump is held at its integrator node by a slow follower with a cascoded standing current
       of 1.5 J units in int1 and 1.25 in int2, which covers 2 w I_C at 0 C and the top code. In the
       settle bench the dumps stay within 7.2 mV of their nodes at typical and 11.3 mV at fast.
     - The own row ``dump_offset_mv`` on the settle bench, at most 50 mV at every corner.
   * - F2
     - A full-scale step moved VBPJ by 0.7 mV and VNC drifted by 0.15 mV over the next
       microsecond, so the first integrator missed its settling limit (1.06% down, 0.35% up at
       typical).
     - blocks
     - The copiers' RGC loads, the dump sources and the comparator's quarter-J device are cascoded,
       and the bias block's copies no longer hang on VNCC or VPBC. Settling is 0.051% at typical
       and 0.244% at fast. J1 still moves by more than 0.02% of S1 at the end of the phase, which
       stands open in ``signoff/pending``.
     - ``settling`` on the settle bench at every corner.
   * - F3
     - A conversion took about 20 CPU minutes at typical. The 64-tap trim tree held 46% of the
       device-evaluation time, and a looser truncation tolerance ended in "timestep too small".
     - blocks CI
     - The trim has two levels in 76 devices with its decoding. The usual truncation tolerance is
       restored in decks that hold the decimator, which cut the time points by more than half. No
       conversion completes yet, so the cost of one is not measured.
     - The own row ``newton_k`` on the convert bench, at most 100 thousand Newton iterations at
       every corner, and the CPU time of each ``make typ`` conversion in the README.
   * - F4
     - The conversion at typical and 30 C read 4.6 C low. The bridge into the decimator had a band
       between two thresholds, so each clock edge reached the decimator as two rising edges and
       it counted half a conversion twice. The decisions that the DACs applied also gave a density
       1.3% below the design constants'.
     - blocks
     - The bridge switches at one threshold. The convert bench weighs the decisions that the DACs
       apply at the ends of PH1 after the release, as the decimator should, and prints the
       difference from the reading. The convert bench also prints DAC1's injected currents at the
       sampling instants and the density that they predict. The one conversion of the repaired
       blocks that has completed, a scratch run at 30 C with a 1 ns maximum step, read 0.15 C
       low with no count error, so the density error is not seen there. Which repair removed it
       was not isolated.
     - The own row ``count_error`` on the convert bench, 0 at every corner, and ``function_typ``.
   * - F5
     - At the slow corner the operating point of the whole sensor failed at an npn13G2 of the PTAT
       core, and at typical and 0 C the conversion stopped at 15 us.
     - blocks
     - The simulator skips gmin stepping and gives every node 1 TOhm to ground, and source stepping
       then finds the operating point at every corner. Transients still stop with "timestep too
       small", which stands open.
     - ``function_corners`` and ``startup``.
   * - F6
     - The decimator restarted on every rising edge while ``start`` was high, so a held start never
       finished.
     - blocks
     - A four-phase handshake on ``start`` and ``done``.
     - The decimator tests in ``tests/rtl`` with a held start, a start during a conversion and
       two back-to-back conversions.
   * - F7
     - The README gave figures that a rerun of the same design did not reproduce.
     - minor
     - Every figure in the README names the run that made it and comes from the last run.
     - The README's results table.

Second review of the plan
-------------------------

A second reading of the plan raised four cases, each checked against the plan and the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Verdict
     - Fix in the design
     - Test or run that covers it
   * - B1
     - The noise budget left out the copier that holds while the other samples. Its memory
       transistor and J source are sampled too, which doubles the stored noise and takes about
       3 dB off the SNDR.
     - holds
     - The noise of each sample is taken from ``.noise`` on the sampling copier with the holding
       copier and DAC1 connected, and both samples of a clock are added.
     - Not built yet. The noise bench and ``sndr`` stand in ``signoff/pending``.
   * - B2
     - Trimmed accuracy at 1.14 V and 0 C, and at 1.26 V and 85 C, was held only by
       ``function_corners`` at 16 C, where the vber mirror has least headroom at the lowest tap.
     - holds
     - The trim bench converts after trim at both crossings, and its taps run visits codes 0 and
       63 at 0 C and 1.14 V.
     - Not built yet. The own row ``error_crossings`` stands in ``signoff/pending``.
   * - B3
     - The release of RSTI and the sampling of BS raced with the closing of the comparator latch,
       so the decimator and the DACs could take different first decisions.
     - holds
     - PH1 is high while CLK is high. The decimator reads BS on the falling edge of CLK, while the
       latch holds, and the latch stays cleared until the first falling edge after the release.
     - The own row ``count_error`` and the comparator bench.
   * - B4
     - A held start never finished, or ``done`` lasted one cycle.
     - holds
     - The four-phase handshake of F6.
     - The decimator tests.

Review of the revised plan
--------------------------

The parts of the plan changed after the first cut were read once more against the requirements.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - V1
     - CI holds 62 conversions, which at 4 CPU minutes each exceed what two cores give in CI's
       120 minutes.
     - blocks CI
     - At most 3 CPU minutes a conversion, and faults aimed at short benches only.
     - The own row ``newton_k`` and CI's time in the README.
   * - V2
     - With ``done`` held until a new start, a controller on CLK took the previous reading on the
       edge that accepted its start and stayed one reading late.
     - blocks
     - ``done`` falls at the first edge that samples ``start`` low, and DOUT stays valid until
       the next accepted start.
     - The decimator test with two back-to-back conversions by a controller on CLK.
   * - V3
     - The noise figure counted one of the two samples that the first integrator stores each
       clock, about 3 dB too optimistic.
     - blocks
     - The per-clock noise is about four times one copier's power, each sample below about
       0.7e-3 of S1.
     - Not built yet. The noise bench and ``sndr`` stand in ``signoff/pending``.
   * - V4
     - Three fine legs of 1, 2 and 4 steps give seven steps, not the eight that a coarse tap
       holds, and the errors at a coarse transition add to more than 0.1 of a step.
     - costs margin
     - Four coarse bits select one of 16 taps, each four fine steps apart, and two fine bits add
       legs of one and two steps, so a tap equals the legs' three steps plus one. The coarse
       transitions err by about 0.24 of a step at 3 sigma on 20 samples, against 0.1, which stands
       open.
     - ``trim_step`` and ``trim_step_mismatch``, and the step at every code transition in the
       vber note.
   * - V5
     - Four and 32 units for Q1 and Q2 spread the untrimmed error beyond the trim range.
     - blocks on the mismatch set
     - Q1 and Q2 stay at 8 and 64 units, each its own instance.
     - ``trim_cover_mismatch``.

Review of the clocking change
-----------------------------

The clock generator of RC delays and a window latch was replaced by one of gate delays only,
because its window latch was where the clock generator alone stopped the solver (see the notes
"Clock generator" and "Conversion stops: Newton iterates without limiting"). The change shortens
the gap between PH1 and PH2 from the plan's 10 to 20 ns to about 1.6 to 2.0 ns, and PH1D now trails
PH1 by about 3 ns instead of 7 to 10 ns. One reviewer who had no part in the design read the
specification, the plan, its earlier reviews, the kit notes and the netlists, and ran the clock
generator, comparator and settle benches and one conversion with each clock generator. The
verdict was to accept the change with conditions. Each finding is below with what the design now
carries.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - C1
     - The gap no longer meets the plan's 10 to 20 ns. It was 1.34 ns at ff, 0 C and 1.26 V on the
       bench's loads, and 1.13 to 1.65 ns at the storage-switch gates with the sensor's loads.
       Mismatch moved it by 0.03 ns, and wire skew of a macro this size is tens of ps.
     - costs margin
     - The design holds at least 1 ns of non-overlap at the storage-switch gates, against switch
       edges below 0.6 ns. The plan's figure belongs to the RC design and is not met, which the
       clock generator's note states.
     - The own row ``clock_nonoverlap`` on the settle bench, the least gap between the sample
       gates of the two cells of each integrator, at least 1 ns at every corner. It gives 1.50 ns
       at typical, 1.70 ns at slow and 1.47 ns at fast on the schematic, 1.47 to 1.70 ns at the
       four crossing corners of the note "Crossing corners" (schematic), and 1.45 ns, 1.62 ns and
       1.45 ns with int1 extracted (note "First integrator layout").
   * - C2
     - Storage switches must still open before the paths around them change.
     - note
     - In the review's runs PH1D rose 2.5 to 4.2 ns after PH1 and fell 2.7 to 4.7 ns after PH2
       rose, and settling was 0.048% at typical and 0.255% at fast, against 0.051% and 0.244%
       before.
     - ``settling`` and ``dump_offset_mv`` on the settle bench.
   * - C3
     - The steering margin fell from 6.6 to 7.8 ns to 2.2 to 2.9 ns, with D and PH1D started by the
       same edge.
     - costs margin
     - The margin stays positive at every corner the review ran. Two more 1 um stages in each
       window chain gave 3.65 to 3.74 ns at typical, but the settle bench then found no operating
       point at the slow corner, so they were not kept.
     - ``dac_steering_margin`` on the settle bench at every corner.
   * - C4
     - The change does not stop the conversions from halting. The conversion at typical and 30 C
       stopped at 25.6 us instead of 13.6 us.
     - blocks the claim
     - No conversion row is claimed. Every conversion row stays in ``signoff/pending`` with its
       stop time, and the clock generator's note says so.
     - ``function_typ`` and ``function_corners``.
   * - C5
     - Supply current fell from 2.2 to 2.9 uA to 1.3 to 1.7 uA.
     - note
     - None needed.
     - ``benches/clkgen.sp``.
   * - C6
     - A revision of the comparator, written only in the gap after PH2, was seen in the working
       tree during the review and asked for its own review.
     - note
     - That revision was not adopted (see the note "Comparator: a decision written only in the
       gap"), so the comparator under review is the one that was kept.
     - The comparator bench at every corner.
