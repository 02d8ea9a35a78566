# Comparator: the master lost its decision when PH1 rose

## What failed

In five of nine runs of the settle bench at typical and fast, a decision of 1 held by the master
latch fell to 0 within about 5 ns after PH1 rose, so the first d = 1 came a cycle or more late.
Tighter time steps did not remove it. Since the DACs apply whatever the slave holds, a decision
that the latch can lose also wrongs a conversion.

## Cause

The slave took the master's state through a transmission gate from `masterb`, the output of a
0.3 um by 0.6 um inverter. The slave node carries the gates of the slave inverter and of the output
NOR, whose PMOS is 4 um wide, so it holds several times the charge of `masterb`. When PH1 rose
with the slave holding the opposite value, that charge flowed back into `masterb` and pushed it
towards the threshold of the weak master feedback inverter `masterf` (0.15 um by 0.3 um). The
master's feedback gate was closed, since PH2 was low, so `masterf` could then pull the master
node over and the master regenerated onto the slave's old value. Whether it tipped depended on
the exact edge and step, which is why it came in some runs only.

## Fix

The slave is now written by a clocked inverter whose input devices have their gates on the
master node (NMOS 0.5 um and PMOS 1 um, each in series with a clock device of the same width on
PH1 and PH1B, the clock devices next to the slave node). Only gates face the master, so no charge
flows back into it when PH1 rises, and the slave's old value cannot reach the master's
feedback. The inverter still gives slave = not master, so the polarity and the timing are
unchanged. It costs two devices more than the transmission gate.

## Results

The figures are from the schematic at typical, with the comparator bench's stimulus up to 14 us
in a scratch probe deck that saves the latch nodes (`signoff sim build/comp/probe_new.toml probe
--corner tt`, and `probe_old.toml` with the previous schematic netlisted into `build/comp/oldlib`).
At the PH1 rise at 3 us the master holds a 1 and the slave a 0.

| Schematic | Master before PH1 | Lowest master within 50 ns after PH1 |
|---|---|---|
| previous, pass gate from `masterb` | 1.200 V | 1.181 V |
| clocked inverter from the master | 1.200 V | 1.186 V |

The comparator bench's 5 ns steps did not tip the previous latch either, so the decisive figure
is the settle bench's first forced decision at every corner and supply, which the comparator's
design note lists.
