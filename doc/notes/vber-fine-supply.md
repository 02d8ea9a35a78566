# Supply tracking of the fine reference

## What failed

The first cut of the two-level trim fed the fine reference diode MPF from MDF, a quarter copy of
the driver MD with its own degeneration, and MPF was a plain diode. A unit copy of w*I_C then moved
by 0.77% over the supply range at typical (`refs_op`, `ic_supply_pct`, schematic), against 0.03%
for the first cut and the 0.05% that every copy of I_C must hold.

## Cause

Two drain voltages moved with the supply and nothing matched them. MPM is cascoded by VPBC, which
follows VDD, so its drain moves by about 40 mV from 1.14 V to 1.26 V while the diode MPD keeps its
own. The loop holds the current of MPM, so the current of MPD and MD moves by 0.8%, and MDF copied
MD. In the same way MPO, cascoded by VPBC, moved against the plain diode MPF by 0.14%.

## Fix

MPC now copies the R2 current from the gate of MPD with a cascode at VPBC of the density of MPMC,
so that its drain moves as that of MPM does and the two follow each other. MPF got the cascode
MPFC at VPBC, so that it keeps the drain voltage of MPO. The NMOS copy between them, MNX, has a
cascode MNXC. The copy now moves by 0.04% over the supply at typical (`refs_op`, schematic).
