# VBNC window

## What failed

VBNC was meant to put the source of any NMOS cascode of 4 um by 0.5 um at 0.30 V to 0.42 V for
every current from 2 uA to 25 uA at every corner. One gate voltage cannot do that, because the
spread of the cascode's VGS over that range of currents (0.118 V to 0.147 V over the corners) is
larger than the window (0.12 V). The first cut's `refs_op` runs gave sources from 0.296 V to
0.458 V.

## Cause

The window was drawn for cascodes that no block has. The comparator does not use VBNC. Only two
cascodes hang on it, and neither spans 2 to 25 uA.

| Cascode | Block | Copy below it | Current over a conversion |
|---|---|---|---|
| MY2 | int1 | MY1, a quarter of cell B, into Y1 | (J1 - a1)/4, 3.7 to 7.6 uA |
| MZ2 | int2 | MZ1, half of cell A, into Y2 | (J2 + a2)/2, 2.9 to 6.1 uA |

The currents take the peak states of the note on the peak states of the integrators (a1 up to
7.7 uA, a2 up to 3.15 uA, J1 = 22.5 uA, J2 = 9 uA at typical). MY2's drain is Y1, which the second
integrator holds at its own node, 0.36 V to 0.44 V, so MY2 works in triode and its source follows
Y1, not VBNC. MY1 then sees 0.33 V to 0.40 V on its drain against the 0.23 V to 0.37 V that the
regulated cascode holds on the memory drain, a gain error of the quarter copy of a few tenths of a
percent, which the loop takes as a slightly larger coefficient. MZ2's drain is the comparator
input at about 0.58 V, so it is saturated, and over 2.9 to 6.1 uA its source moves by about a
third of the old spread.

## Fix

VBNC is now made at J/4 by a replica of a quarter width (1 um by 0.5 um) on 320 kOhm, which puts
a 4 um cascode at J at the same 0.38 V as before and saves 3.6 uA of the bias block's current. No
second VBNC line is needed for the cascodes that exist.

| Case | Source of MZ2 at the operating point in reset (4.5 uA) | Run |
|---|---|---|
| tt, 30 C, 1.2 V | 0.391 V | operating point of the settle bench's blocks in reset, schematic |
| slow, ss, 0 C, 1.14 V | 0.372 V | the same at the slow corner |
| fast, ff, 85 C, 1.26 V | 0.415 V | the same at the fast corner |

These operating points were run by hand with the corner's model sections and the settle bench's
blocks, each block on its own supply source, with the clock stopped and RSTI high.
