# VBNC window

## What failed

VBNC must put the source of an NMOS cascode of 4 um by 0.5 um at 0.30 V to 0.42 V for every current
from 2 uA to 25 uA at every corner. The centred design misses both ends. At 2 uA the source reaches
0.431 V at typical and 0.458 V at the fast corner, and at 25 uA it falls to 0.296 V at the slow
corner at 30 C (`refs_op`). This is not mended.

## Cause

One gate voltage serves every cascode, so the spread of their sources is the spread of the
cascode's VGS between 2 uA and 25 uA. It is 0.128 V at typical, 0.118 V at the slow corner and
0.147 V at the fast corner, against a window of 0.12 V. The replica removes the shifts of threshold
with process and temperature, which keeps the middle of the two ends within 0.36 V to 0.39 V, but
it cannot remove the spread itself.

## What would fix it

A wider cascode spreads less. In a scratch run with the source held at 0.36 V, the spread from
2 uA to 25 uA is 0.13 V to 0.16 V over the corners for 4 um, 0.11 V to 0.13 V for 8 um, and 0.09 V
to 0.11 V for 16 um. Even the widest leaves little room for the 30 mV drift of the middle, so a
second VBNC for the cascodes that carry about 2 uA is the surer fix. Both change blocks outside the
references, and neither has been simulated there.
