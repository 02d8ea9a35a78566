# Reading error of the first completed conversion

The one conversion that completed, at the typical corner at 85 C in CI's sign-off run, read 3993.
The line maps that to 73.3 C, so the reading is 11.7 C low. The ideal reading from the reference
blocks' operating points at 85 C is about 4123, so the modulator balanced a density about 3% below
I_P/(I_P + w I_C).

The cause is not found yet, and no fix is in. Two effects seen in the settle bench are the first
suspects. The steering edges kick the bias lines, and VBPJ moved by about 0.5 mV within a phase in
that bench. Because each integrator's cells share one node, a J that differs between PH1 and PH2
adds twice the difference to the state every cycle, which acts as an input offset. The DAC copies'
gates on VPB and VNC move too, which changes the weight of each decision. A dump node near the
integrator node now takes the steered currents, which shrank the swing on the steered drains, but
the settling error did not improve, so the kick reaches the bias lines another way as well.

## On the repaired blocks

The dumps, the bias lines, the comparator's latch and the decimator's bridge have since been
repaired. The first conversion of the repaired blocks that completed, at typical and 30 C with a
1 ns maximum step (see the note on conversions that stop), read 3506 against the constants' ideal
3507.7, an error of -0.15 C, and its reading equals the weighted count of the decisions that the
DACs applied. The 3% and 1.3% density errors of the first cut are therefore not seen on this
revision at 30 C. Which repair removed them was not isolated, and 0 C and 85 C are not yet
converted.
