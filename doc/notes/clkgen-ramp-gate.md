# Clock generator: a phase gate on a ramp node

## Design tried

To shorten the chain of gates that switch at each timed event, the snapped delays were given NOR
phase gates. PH1 came from a NOR of CLKB and the delay's read-out, and PH2 from a NOR of CLK and the
delay node itself, which saved an inverter in each path.

## Result

The figures come from a transistor netlist of the candidate written by hand, not from a schematic,
run through `signoff sim` with a scratch configuration at the typical corner.

| Run | Figure | Limit or reference |
|---|---|---|
| clock bench, slowest output edge into 150 fF | 3.48 ns | under 1 ns |
| cost probe | 1,027 iterations a cycle | 1,058 for the present design |

## Cause

The NOR on the delay node switches at its own threshold, which the slow ramp crosses before the
read-out does, so PH2 followed the ramp until the pull-in took over.

## Fix

Not adopted. A gate takes only sharp signals, never a delay node.