# Clock generator: snapped delays stop the solver

## Design tried

One symmetric delay served both gaps. PH1 was CLK and the delayed clock, PH2 neither, so the two
phases could not overlap and the gap was the delay. A second delay, started by the first, timed the
window, and a NOR latch on sharp inputs kept PH1D and PH2D make-before-break. Each delay was an rppd
resistor into a 216 fF MIM capacitor, and once its read-out inverter had switched, a pair of
transistors pulled the delay node to the rail, so that no long exponential tail held the time step
small. Each delay had two resistors, one for each direction, so that the pull paths could be gated
by the input. The block had 2 capacitors instead of 4 and 44 transistors.

## Result

The figures come from a transistor netlist of the candidate written by hand, not from a schematic,
run through `signoff sim` with scratch configurations that list this block alone. The cost probe is
the one in the clock generator design note.

| Version | Run | Iterations a cycle | Stops |
|---|---|---|---|
| present design | probe, tt, 1.2 V | 1,058 | none |
| present design | probe, tt, slow, fast at 1.14 to 1.26 V (15 runs) | 896 to 1,207 | none |
| snapped delays | probe, tt, 1.2 V | 717 | none |
| snapped delays | probe, tt, slow, fast at 1.14 to 1.26 V (15 runs) | 692 to 1,846 in the 12 runs that completed | 3, at tt 1.14 and 1.17 V and slow 1.26 V |
| tuned to today's delays, two tunings | probe, tt, 1.2 V | none | stopped at 8.52 us and at 3.01 us |
| one resistor a delay, pull paths gated in series, tuned | probe, tt, 1.2 V | none | stopped at 18.01 us |
| the same with ideal resistors | probe, tt, slow, fast at 1.14 to 1.26 V (15 runs) | 714 to 2,154 in the 11 runs that completed | 4 |

Every stop was "timestep too small", with the step cut to 2.5e-20 s. The snapped delays reached the
sought cost at one supply only. The first tuning came within about 1 ns of today's delays on the
clock bench (gaps 13.9 and 13.7 ns and PH1D 7.9 ns after PH1 at tt, gaps 10.8 to 17.9 ns, PH1D 6.1
to 10.2 ns after PH1 and edges up to 0.92 ns over the three corners), so the failure is numerical,
not functional. A version with long-channel transistors in place of the resistors took 903 a cycle
at tt and 1.2 V. Stronger pull transistors made the cost worse, 616 to 707 a cycle for one delay in
an inverter chain against 406 to 446.

## Cause

The pull transistors close a regenerative loop around the 216 fF delay node. At the two stops that
were examined, the delay node sat mid-way, at 0.82 V and 0.61 V, with its read-out starting to
switch, which is the moment the loop closes, and the solver cut the step without converging. The
version with ideal resistors stopped as well, so the rppd model is not the cause.

## Fix

The design keeps its RC delays without feedback to the delay node. If you try a snapped delay again,
run the cost probe at every corner and at several supplies, because one clean run says nothing about
it.