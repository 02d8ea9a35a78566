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

The comparator's slave is now written through a clocked inverter whose inputs are gates on the
master, so no charge flows back into the master when PH1 rises (see the note on the comparator's
master hold). With that comparator the bench's first d = 1 came in the intended cycle in all four
runs that completed, at typical at 1.19 V, 1.2 V and 1.21 V and at the fast corner. The dump
measurement still checks the decision at each instant it reads and gives no figure when the
decision is not the expected one.
