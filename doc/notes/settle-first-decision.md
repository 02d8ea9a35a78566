# Settle bench: the first decision comes a cycle late

## What failed

The settle bench forces the comparator to decide d = 1 from the first free cycle after the reset,
so that the step down starts from a known state. Over nine runs of the bench at typical and fast
with the integrators of this revision, the first d = 1 came one or more cycles late in five, and
in two of them not before the stimulus changed at 8.3 us. The steering margin then reads -992 ns or
nothing, and the steps start from other states, so their settling errors are not comparable.

## Cause

The comparator's master latch holds the decision 1 until PH1 rises, then falls to 0 within about
5 ns, just as the slave's transmission gate opens onto the master's complement. With 20 ns time
steps it happened at typical in the first cut's run and in the run with the new integrators. A
tighter truncation check (`trtol=1`) with a 5 ns maximum step, which the comparator's own note
recommends, held the latch in some runs and not in others, with one deck and one design changed
only in the integrators. The comparator block itself is not part of this work.

## Fix

The bench uses `.options trtol=1` and `tran 20n 13.5u 0 5n`, which costs between one and seven
CPU minutes a run on this machine. That does not remove the flip, which sits in the comparator.
A run whose steering margin reads -992 ns must be read as a run with another state sequence. The
dump measurement checks the decision at each instant it reads and gives no figure when the decision
is not the expected one. For the design work the same deck was also run with the comparator's
outputs left open and D and DB driven from sources through 1 kOhm with the intended pattern.
