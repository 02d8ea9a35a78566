# Output resistance of the NMOS copies

## What failed

A unit NMOS copy of w*I_C with a plain cascode moves by 0.47% to 0.58% over the supply range with
its drain anywhere from 0.35 V to 0.9 V, against the 0.05% that the copies should hold. With the
first unit (4 um by 4 um, cascode 4 um by 1 um) it moved by 0.83%. This is not mended.

## Cause

The kit's low-voltage NMOS has a low output resistance at these currents and drain voltages. In a
scratch scan its intrinsic gain gm/gds is 20 to 50 at 2.7 uA for lengths of 1 um to 16 um, and the
Early voltage of a 4 um device at 0.25 V is about 2.5 V. A cascode then gains only about 30, and
the copy's source node moves by 15 to 20 mV over the drain range. The PMOS unit (8 um by 2 um) has
an Early voltage near 20 V, so the PMOS copies of I_P move by only 0.06% to 0.15%. They too exceed
0.05% over the whole range, mostly at 1.14 V with the drain at 0.8 V, where their cascode keeps
about 0.1 V. Over the supply alone they move by 0.01% to 0.04%.

## What was done

The unit was made 8 um by 8 um with an 8 um by 4 um cascode, which halves the move. A scan of
sizes up to 16 um by 16 um did not go below 0.33%. Over the supply range alone, with the drain
fixed at 0.6 V, a unit copy moves by 0.03% (tt) to 0.07% (fast), since VNC and VNCC are generated
from ground. Holding 0.05% over the whole drain range needs a regulated cascode at each copy, or a
drain that the block around it holds within about 50 mV.
