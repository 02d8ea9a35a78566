# Op-amp bias loop in the PTAT block

## What failed

The first PTAT block biased its op-amp from a PMOS copy of I_P on VPB, the op-amp's own output. Its
loop gain flattened above 300 kHz at about -5 dB instead of falling, and the gain margin was 2.5 to
4.4 dB at typical. A 5 pF capacitor on the bias diode brought the margin to 17 dB, but then I_P
took 24 us to settle after the supply ramp, and a start-up with a smaller capacitor stalled at 2.5%
of I_P for 30 us.

## Cause

A rise of VPB lowers the copied bias, so the sink M7 pulls less and the op-amp output rises
further. This second loop does not pass through the input pair, and its gain at high frequency is
the gm/I of the core PMOS over that of M6, about 0.5 here. The capacitor turned it into a slow
pole and zero pair, which showed as a slow tail of the settling. While I_P was low the op-amp's
bias was low with it, so the op-amp slewed at a few mV/us and could not lift the core out of the
low-current state.

## Fix

The PTAT op-amp takes its bias from MLK, a PMOS of 0.15 um by 20 um with its gate on VSS, which does
not depend on VPB. Its current spreads from 0.18 to 0.41 uA over the corners and by about 13% over
the supply range, which moves the op-amp's bandwidth but neither its offset (the currents inside
are ratios of that one current) nor I_P. The PTAT loop now has 76 to 85 degrees of phase margin and
15 to 25 dB of gain margin, and the op-amp is biased from the first microseconds of the supply
ramp. The vber op-amp keeps a copy of I_P, because VPB is an input of that block and closes no loop
there.
