# Comparator: a decision written only in the gap (tried, not adopted)

## Design tried

In the comparator's master latch, which is transparent during PH2, the decision flips in the
middle of the phase, whenever int2's output crosses zero. The note "Conversion stops: Newton
iterates without limiting" found the first wild Newton iterates of a stopped conversion there, 87
ns into PH2, so two revisions moved every latch change to a clock edge.

1. A clocked NOR of `take` and `hold`, five PMOS and five NMOS in series with PH1, PH2 and PH1D
   (and PH2D), wrote the master only in the gap after PH2. The reset latch sampled RSTI during PH1,
   so that it could not change in that gap.
2. A slow inverter (0.15 um and 0.3 um wide, 4 um long) read `take` into a node with a 54 fF MIM
   capacitor, a three-input NOR of PH1, PH2 and PH1D opened a transmission gate into the master
   in the gap after PH2, and the slave took a separate inverter's copy of the master through a
   transmission gate during PH1. Each latch closed its loop through a weak 2 um inverter.

Both passed the comparator bench at typical with no wrong decision, D settled 0.96 ns after PH1,
and 5.3 uA. The first revision also passed at slow and fast.

## Result

Neither removed the stops of the convert bench at typical, and the stop times moved as they do for
any change of the step sequence.

| Comparator | 0 C | 30 C | 85 C |
|---|---|---|---|
| transparent master (kept) | 6.5 us | 25.6 us | 65.0 us |
| clocked NOR in the gap | 13.5 us | 91.6 us | 42.0 us |
| slow reader and window gate | 17.6 us | 9.6 us | not read |

With the clocked NOR, the wild iterates began at its stack nodes instead, whose devices are all
off for most of the cycle, at nearly every clock edge. With the slow reader they began at `take`,
the high-impedance output of the replica stage. The second revision also stopped the settle bench
at typical and 1.20 V at 0.5 us, where the kept design completes at 1.19, 1.20 and 1.21 V, and its
comparator bench found no operating point at the slow corner. A 100 fF or 300 fF capacitor on
`take` moved the 0 C stop of the second revision to 35.6 and 46.5 us.

## Decision

The comparator stays as it was. The runs show that moving the decision's logic to the clock edges
moves the wild iterates to other nodes rather than removing them. The figures come from
`signoff sim signoff/aubsit.toml convert --corner tt` and `settle --corner tt`, and from the
comparator bench under a scratch configuration, each on the schematic netlists of its revision
with the gate-delay clock generator.
