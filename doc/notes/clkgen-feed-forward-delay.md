# Clock generator: delays read without feedback

## Design tried

The function was that of the snapped delays, one symmetric delay for both gaps and a second for the
window, with NAND gates making the phases and a latch on sharp inputs for PH1D and PH2D. Each delay
was an rppd resistor into a 216 fF MIM capacitor read by an inverter without any feedback to the
delay node, so the circuit had no loop that could stop the solver.

## Result

The figures come from a transistor netlist of the candidate written by hand, not from a schematic,
run through `signoff sim` with scratch configurations.

| Read-out | Run | Iterations a cycle | Present design |
|---|---|---|---|
| long channel, 0.3 um by 0.5 um NMOS and 0.6 um by 0.5 um PMOS | probe, tt, 1.19, 1.2 and 1.21 V | 1,246 to 1,330 | 924 to 1,058 |
| short channel, 0.5 um NMOS and 1 um PMOS | probe, tt, slow, fast at 1.14 to 1.26 V (15 runs) | 840 to 1,343, mean 1,009 | 896 to 1,207, mean 1,002 |

No run stopped. Runs of the probe that stopped at successive times showed 733 iterations in the 20
ns after one rising edge with the long-channel read-out, up to 19 an attempted time point while the
delay node crossed the read-out's threshold. The gaps were also unequal, 19.3 ns and 13.7 ns at tt
on the clock bench.

## Cause

The read-out node and the gates behind it carry a few fF, so nothing shortens the time step before
the delay node reaches the threshold. The solver then steps across the event, swings the chain of
gates at once, and needs many Newton iterations and rejected steps to settle it. In one RC delay
with an inverter read-out, put alone into an inverter chain, a single accepted step of 2.3 ns held
the whole switching of the read-out, and the delay added 130 to 260 iterations a cycle for its two
events.

## Fix

Not adopted, since the cost equals that of the present design. The feedback that would make the
event visible to the solver is the loop that stops it in the snapped delays.