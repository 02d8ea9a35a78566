# Comparator: the quarter J kicked VBPJ

## What failed

MPTKA, the quarter J (PMOS 4 um by 2 um on VBPJ) that loads the replica stage, had no cascode,
while its drain `take` swings from rail to rail at every change of the decision. It moved VBPJ by
0.6 mV in the settle bench. VBPJ sets the unit current J of both integrators and their DACs, so no
device with a swinging drain may hang uncascoded on it (nor on VPB, VNC or the cascode lines).

## Cause

The drain's swing reached VBPJ through the device's gate-drain capacitance, and the channel
charge changed as well, since the device left saturation each time the replica turned off and
`take` rose to the supply.

## Fix

MPTKC, a PMOS of 4 um by 0.5 um on VBPC, now cascodes the quarter J, a quarter of J's own cascode.
The quarter J's drain `takec` stays near VBPC plus a gate-source voltage while the replica
conducts, and `take` still swings to both rails, so the decision stage is unchanged.

## Results

A scratch probe deck runs the comparator bench's known cases up to 14 us at typical, with the
quarter J's gate moved onto a copy of the bench's VBPJ stand-in (the same reference devices and
50 fF), so that its kick is seen alone (`signoff sim build/comp/quarter_new.toml quarter --corner
tt`, and `quarter_old.toml` with the previous schematic). The figures are from the schematic.

| Schematic | Quarter J's own line, peak to peak | VBPJ with J alone | VBPC |
|---|---|---|---|
| previous, no cascode | 13.8 mV | 0.40 mV | 36.0 mV |
| cascode on VBPC | 8.9 mV | 0.56 mV | 30.9 mV |

The cascode takes about a third off the kick, not more. The rest is the change of channel charge
when the replica turns off: the quarter J still goes from saturation to zero current at every
decision. To remove it you would keep its current flowing, for example by steering it between
`take` and a dump with a pair driven from the decision, which this cut does not do. VBPC moves
by some 31 mV on the bench's stand-in, which is a long diode at 1.25 uA, mostly from J's own
cascode whose drain is the swinging gate node. The settle bench's steering margin and settling
error (see the comparator's design note) show no harm from either at this level.
