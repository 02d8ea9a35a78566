# Operating point of the whole sensor at the slow corner

## What failed

At the slow corner (ss, 1.14 V, 0 C, wcs passives) the operating point of the whole sensor did not
converge. ngspice printed "Transient op failed, timestep too small" with trouble at an npn13G2 of
the PTAT core, and VPB came out as nan, so no conversion started.

## Cause

The reference blocks alone (`aubsit_ptat`, `aubsit_vber`, `aubsit_bias`) converge at that corner,
and so do they with the clock generator or the second integrator beside them. Adding either the
first integrator or the comparator breaks it. In both cases gmin stepping is what fails: it pulls
the PTAT core into a state from which the npn13G2 model returns nan, and source stepping, which
ngspice tries next, then starts from that state. These runs were made on the first cut's netlists
with operating-point decks of the blocks named (scratch decks, not kept).

| Deck at the slow corner | Options added to `method=gear reltol=1e-3 itl4=100` | Result |
|---|---|---|
| reference blocks alone | none | converges, 4,030 iterations |
| reference blocks and comparator | none | fails at the PTAT npn13G2 |
| reference blocks and comparator | `gminsteps=0` | converges, 655 iterations |
| reference blocks and comparator | `rshunt=1e12` | converges, 3,735 iterations |
| whole sensor with the decimator | `gminsteps=0` | fails at the PTAT npn13G2 |
| whole sensor with the decimator | `gminsteps=0 rshunt=1e12` | converges, 501 iterations, VPB 0.6538 V as for the reference blocks alone |

## Fix

The project's simulator options skip gmin stepping and give every node 1 TOhm to ground
(`gminsteps=0 rshunt=1e12` in the configurations' `[spice]` table). Neither holds the core in a
state: source stepping ramps the supplies, as the start-up bench does, and the PTAT core lands on
the same VPB as the reference blocks alone. A 1 TOhm shunt carries 1 pA at 1 V, far below every
bias current, and with a storage capacitor of a few pF its time constant is seconds against a
clock of 1 us.
