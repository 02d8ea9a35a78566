# PTAT start-up

## What failed

Two earlier start-up circuits failed the `startup` bench.

The first sensed VPB - VBE1 with a PMOS from VPB to a start node and released through an NMOS copy
of the op-amp bias, which then came from I_P. It released at 1 to 3% of I_P. With the op-amp biased
from that same small current, the core then climbed for 30 us at typical before I_P reached 1% of
its final value.

The second sensed with an NMOS, gate on VPB and source on node a, so that it drew no current once
the core ran. At the fast corner at 85 C, VPB sits 0.34 V above VBE1, and that NMOS fed 91 nA into
Q1, a ratio error of 3.4% between the branches.

## Cause

A detector that compares VPB with VBE1 has too little margin across the corners: VPB - VBE1 in
normal operation spans -0.02 V (slow, 0 C) to +0.34 V (fast, 85 C), and about 0.5 V in the zero
state, where leakage keeps VBE1 near 0.4 V. A release that depends on the op-amp's own starved bias
frees the core too early.

## Fix

The start-up compares currents. MSU, a 1/8 copy of I_P, pulls startb up against MSR, a 70 nA copy of
the op-amp bias, which no longer depends on I_P. While I_P is below about a quarter of its value,
startb is low and MSI feeds about 1 uA into Q1, and the op-amp, biased from the start, drives VPB
down. Once startb rises the inverter opens MSW, which removes the reference, and startb snaps to
VDD, so no static current flows and MSI is off. The start-up time is 12.0 to 14.5 us at 0 and 85 C
at every corner, and the circuit draws at most 2.4 nA once started (fast, 85 C), all of it
leakage from the supply to ground and none into Q1.

The latch does not re-arm while the supply stays up, so a core stopped with the supply present
would depend on the op-amp alone to restart. That case has not been simulated.
