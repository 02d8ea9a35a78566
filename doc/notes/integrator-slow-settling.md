# Settling of the first integrator at the slow corner

## What fails

The settle bench gives 0.445 % for the step up at the slow corner (ss, 0 C, 1.14 V, wcs passives)
against the specification's 0.2 %, on the schematic of int1, and 0.448 % with int1 extracted. The
step down reads below 0.01 %. Nothing is mended in this revision.

## How it was traced

A scratch copy of the settle deck from `signoff sim signoff/aubsit.toml settle --corner slow
--schematic` saved the currents of MJ1 (the J source), of both memory transistors and of DAC1's
units, and the bias lines, and printed them at fixed times after PH1 rises for the step up. Every
figure here comes from that run on the schematic.

| Time after PH1 rises | 0 | 100 ns | 300 ns | 450 ns | 1 us | 2.9 us |
|---|---|---|---|---|---|---|
| cell A, sampling (uA) | 7.943 | 10.819 | 11.220 | 11.274 | 11.293 | 11.291 |
| cell B, held (uA) | 32.523 | 32.518 | 32.518 | 32.518 | 32.518 | 32.516 |
| J1, MJ1 (uA) | 40.475 | 40.269 | 40.453 | 40.489 | 40.500 | 40.496 |
| VBPC (mV) | 471.05 | 470.17 | 470.31 | 470.42 | 470.71 | 471.01 |
| VBPJ (mV) | 640.92 | 641.28 | 640.97 | 640.91 | 640.89 | 640.89 |

Cell A's step is 3.35 uA, so 0.2 % is 6.7 nA. At 450 ns cell A is 16.5 nA short of its final value.

## Cause

Two slow parts make up the shortfall, each about as large as the whole limit.

- J1 is still 7.5 nA low at 450 ns. The step kicks VBPC, the gate of J's cascode MJ2, down by
  0.9 mV, and the bias block restores it over several microseconds. J1 dips by 206 nA at 100 ns
  and comes back with VBPC. This is the J-line stiffness that the pending row `j_line_stiffness`
  states, here at the slow corner.
- Cell A's own settling, net of J and of cell B, is still about 7 nA short at 450 ns. Its shortfall
  falls from 472 nA at 100 ns to 71 nA at 300 ns, an apparent time constant of about 105 ns, where
  the plan's 0.2 % in 450 ns asks for a single pole faster than about 71 ns.

Cell B droops by 2 nA over the phase, which works the other way.

## What would mend it

A stiffer VBPC inside int1 (a capacitor from VBPC to VDD beside MJ2, or a lower impedance from the
bias block) would remove the first part, as the fast-corner note found for VNCC. The second needs
a faster copier at the slow corner, more gm for the storage capacitor or a lower switch and node
time constant, which the noise budget limits, since a smaller capacitor raises the stored noise.
Neither is tried in this revision.
