# NMOS dump switches of the PMOS sources

## What failed

With the dumps held at their integrator nodes, the settle bench at the slow corner (ss, 0 C,
1.14 V) gave settling errors of 2.7% down and 7.9% up (scratch run of the settle deck with the
decisions driven from a source, schematic). In the operating point there, DAC1's I_P copy had its
drain at 1.11 V, with both its PMOS copy and cascode crushed, while it was dumped.

## Cause

The dump switch of each PMOS source (MS2 for I_P in both integrators, MK4 for the J1/4 source in
int2) was an NMOS with its gate at the supply and its source on the dump. In the first cut the
starved dump sat at 0.14 V to 0.31 V, so that switch had 0.9 V of gate drive. At the node level of
0.53 V it has 0.61 V less its raised threshold at 0 C, and it cannot pass 4 uA.

## Fix

MS2 and MK4 are PMOS switches of 1 um by 0.13 um, as the injecting switches MS1 and MK3. Their
source is the copy's drain, which can rise until the copy's cascode runs out of room, so their
gate drive grows with the current that they must pass. Each integrator has one more inverter to
make inject_p for MS2, and int2 takes inject_y for MK4.
