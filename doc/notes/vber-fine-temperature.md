# Temperature drift of the NMOS stage

## What failed

The fine reference is fed through an NMOS mirror, the diode MNR and its copy MNX. Its ratio must
not move with temperature, since a drift of the gain of w*I_C bends the reading against the fixed
line. Two cuts failed, both at typical from 0 C to 85 C in a scratch operating-point deck
(schematic).

- A plain diode MNR with a cascoded copy MNX drifted by 2.8%. With it, `make_constants.tcl` found a
  largest departure from the line of 0.316 C, against 0.249 C for the first cut.
- A cascoded diode with its cascode gate at VNCC, like MNC and MNCC, drifted by 0.4% and bent the
  gain by 0.08% at 30 C. The departure grew to 0.424 C.

## Cause

A plain diode holds its drain at its own VGS, about 0.32 V, while the cascode of MNX holds its
drain at VNCC less a VGS, and these two move apart by about 2 mV/K. VNCC is set for MNC, and below
the diode gate it leaves the cascode of MNR only 0.11 V at 85 C against a saturation voltage of
0.16 V, so that cascode falls into its linear region as the part heats.

## Fix

MNRC is now a diode stacked on MNR, and its gate drives the cascode MNXC, which matches it. MNX
then holds its drain one VGS of MNXC below the gate of MNRC, which is the drain voltage of MNR, at
every temperature and supply. With MNR and MNX 2 um by 16 um and their cascodes 4 um by 16 um, the
NMOS ratio now drifts by 0.07% from 0 C to 85 C and bends by less than 0.01% at 30 C. The eighth
copy MPC, 1 um wide against the 8 um of MPM, still drifts by -1.1% over the same range, and
`make_constants.tcl` finds a largest departure of 0.300 C.

For the start-up, MNX has since become five fingers of 2 um by 16 um and the cascodes fingers of
2 um by 4 um (see the note on start-up of the fine reference). `make_constants.tcl` then finds a
largest departure of 0.299 C. The NMOS ratio's own drift was not measured again.
