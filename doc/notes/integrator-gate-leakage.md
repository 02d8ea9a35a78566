# Gate current of the memories

## What failed

A copier that holds loses charge from its storage node through the gate of its own memory
transistor. At the fast corner (ff, 85 C, 1.26 V) the held gate of the first integrator's cell B
falls at 0.087 mV/us, and its current by about 13 nA/us. With the settle bench's clock cell B holds for
the whole stretched phase, so its current falls by 33 nA between the 450 ns reading and the end of
the phase. In the forced-decision deck with the J line's kick filtered out, that alone reads 0.59%
for the step up (see the note on settling at the fast corner).

## Cause

The kit's low-voltage NMOS model carries gate current. An operating point of single devices with
the gate at 0.583 V, the held level of cell B in that step, and the drain at 0.24 V gives the
current below (scratch deck through `signoff sim --corner fast,tt,slow`, schematic devices).

| Device | Gate area | fast | tt | slow |
|---|---|---|---|---|
| memory, 4 um by 2 um in four fingers (now) | 8 um2 | 256 pA | 45 pA | 10 pA |
| 4 um by 2 um in one finger | 8 um2 | 219 pA | 38 pA | 9 pA |
| 2 um by 1 um in four fingers | 2 um2 | 81 pA | 16 pA | 4 pA |
| 1 um by 0.5 um in four fingers | 0.5 um2 | 26 pA | 6 pA | 2 pA |
| output copy MY1, 1 um by 2 um | 2 um2 | 57 pA | 11 pA | |

The current scales with the gate area at a given W/L. The sampling switch (1.8 pA) and its dummy
(4 pA the other way) do not matter, and the storage capacitor carries only the 1.2 pA of the
simulator's 1 TOhm shunts.

## Fix

The droop of a held gate is the gate current over the storage capacitance, and the settling time
constant is that capacitance over the memory's gm, so at a given settling speed only a smaller
gate area helps. A memory of 1 um by 0.5 um in four fingers, with the same W/L of 2, cuts the
droop sevenfold in the forced-decision deck at the fast corner, where cell B's gate then falls by
0.037 mV instead of 0.25 mV from 50 ns into the held phase to its end. It is not applied in this revision, because the droop at present cancels part of the
kick on the J line, and the fast corner reads worse without it (0.303% against 0.209%). The output
copies must take the memory's finger (MY1 one finger, the second integrator's MZ1 two) to keep
their ratios.
