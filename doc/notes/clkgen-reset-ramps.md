# Clock generator: ramps reset at the clock edge

## Design tried

Every timed event came from a rising ramp. Each phase had its own rppd resistor into a 216 fF MIM
capacitor, charged from the clock while the phase was due and reset by an NMOS transistor at the
opposite clock edge. A NAND read-out with a pull-up on the ramp made the phase, and the window latch
read two more ramps, started by PH1 and PH2, directly. Only the resets fell, and they fell at the
clock edges, where the time step is small anyway.

## Result

The figures come from a transistor netlist of the candidate written by hand, not from a schematic,
run through `signoff sim` with a scratch configuration at the typical corner.

| Run | Figure | Reference |
|---|---|---|
| cost probe | 821 iterations a cycle (16,420 iterations, 2,879 accepted and 877 rejected time points) | 1,058 for the present design |
| cost probe, time points in the 3 ns after each clock edge | 29 to 30 | 25 for the snapped delays |
| clock bench | stopped with "timestep too small" at 4.515 us | the present design completes |

## Cause

Each clock edge now discharged two 216 fF capacitors towards 0 V, and the solver followed their
decay with short steps after the edge, so the edges grew dearer than the events that were saved. The
pull-up on the ramp is the same regenerative loop that stops the solver in the snapped delays.

## Fix

Not adopted. The design keeps its RC delays.