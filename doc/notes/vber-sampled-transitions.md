# Sampled coarse transitions of the vber trim

## What failed

The plan asks that the three errors at a coarse transition of the two-level trim stay within 0.1 of
a step at 3 sigma together. Worked out from the sizes with the kit's threshold figure (2.2 mV um
for PMOS) and the rppd sheet figure, the built trim gives 0.081 of a step at typical. Twenty
mismatch samples of the 64 taps at typical (a scratch deck with the circuit of `refs_op`, the
kit's mismatch models, fixed seeds, schematic) spread every coarse transition by 0.081 to 0.085 of
a step at 1 sigma, about 0.25 at 3 sigma, and the largest sampled error was 0.18 of a step. A fine
step spreads by 0.033. The sampled steps run from 0.186% to 0.263% of w, all well below 0.5 C.

## Cause

Two terms are missing from the hand sum.

- The kit draws each MOS width with an absolute spread of 4 nm beside the threshold and mobility
  draws. On the 0.15 um leg that is 2.7%, more than the 1.5% that its threshold gives, so the legs'
  summed error is 0.055 of a step rather than 0.026.
- The mirrors between MPM and the fine reference MPF (MPC against MPM, and MNX against MNR) work in
  moderate inversion, where a threshold offset gives a ratio that changes with the current. A coarse
  transition moves the current through them by 0.9%, a fine step does not reach them, so each
  sample carries a common error of 0.042 of a step at every coarse transition.

The segments add 0.007 of a step, as the hand sum says.

## What would mend it

This is not mended. The legs need a total width well above 4 nm over their tolerance, which at the
present density means fingers about four times wider and a main output four times larger, or a lower
density with the gm/Id that comes with it. Either grows the fine reference node pf, whose settling
sets the start-up of the block, so MPF would need a still larger share of the R2 current (see the
note on start-up of the fine reference). The common term shrinks with larger devices in MPC and in
the NMOS pair, or with that pair in deep weak inversion, where the ratio no longer moves with the
current. Making MNX five fingers and MPF five times larger for the start-up left it at 0.042 of a
step in 20 samples of the same deck, so MPC against MPM and MNR itself are the devices to grow. A
pair tried in weak inversion at 64 um by 4 um, with a quarter copy in MPC, moved the unit copy by
0.34% over the supply, so it needs a longer channel.
