# Comparator bench: no operating point without gmin stepping

## What failed

With the sign-off configuration's solver options, which skip gmin stepping (`gminsteps=0`) so
that the PTAT core finds its operating point at the slow corner, the comparator bench's first
`op` failed at typical. Source stepping failed, the transient operating point stopped with
"timestep too small", and every node read nan. The previous schematic failed in the same way, so
the cause lies in the bench and the options, not in the comparator.

## Cause

The comparator bench holds no PTAT core. Its bias stand-in (current sources into the bias block's
reference devices) and the latches need gmin stepping to converge. Setting `gminsteps=10` in the
deck did not help, since ngspice then uses the old spice3 gmin stepping, which failed as well.

## Fix

The bench's own `.options` line sets `gminsteps=1`, which selects ngspice's default dynamic gmin
stepping again. The operating point then converges at typical, slow and fast
(`signoff sim build/comp/comparator.toml comparator --corner tt`, and slow, fast).

## Later failure at the slow corner

With the gate-delay clock generator the bench's operating point failed at the slow corner even
with gmin stepping: gmin and source stepping both failed and every node read nan. The bench now
sets the clock generator's outputs with a `.nodeset` to the levels that CLK at 0 V gives them (PH1
and PH1D low, PH2 high, their complements opposite), and the slow run then finds its operating
point and makes no wrong decision (`signoff sim build/scratch/blocks.toml comparator --corner slow`,
schematic).
