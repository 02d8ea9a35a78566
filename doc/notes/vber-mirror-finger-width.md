# Finger width of the fine reference mirror

## What failed

The first try at a larger share for the fine reference drew MNX as one device 8 um wide against
MNR's 2 um, with MNXC 16 um wide against MNRC's 4 um, for a ratio of four. In a scratch start-up
run at the slow corner at 85 C, w*I_C at mid-code settled at 2.889 uA against 2.106 uA before, 37%
high, and at 3.252 uA with one device 12 um wide for a ratio of six.

## Cause

The kit's NMOS model does not scale its current with the width at these sizes. In a scratch
operating point of two `sg13_lv_nmos` at l = 16 um with the gate and drain at 0.3 V, one device
8 um wide carries 5.09 to 6.37 times the current of one 2 um wide, over the typical and slow
corners at 0 C and 85 C, while four fingers of 2 um (w = 8u, ng = 4) carry exactly 4 times. The
excess moves with process and temperature, so a trim at 30 C would not remove it.

## Fix

MNX and MNXC are drawn as fingers of the width of MNR and MNRC (ng = 5), so that every device of
the mirror has one finger width. w*I_C at mid-code then stays within 0.4% of its former value at
every corner and temperature of the start-up bench (`signoff sim signoff/aubsit.toml startup`,
schematic). The eighth copy MPC, 1 um wide against MPM's 8 um, is the one ratio of the block that
is still made by width, and the block's note counts its drift.
