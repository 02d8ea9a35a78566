# Settling of the first integrator at the fast corner

## What fails

The settle bench gives 0.244% for the step up at the fast corner (ff, 85 C, 1.26 V) against the
specification's 0.2%, and 0.047% for the step down. At typical it gives 0.051% down and 0.009% up
(`signoff sim signoff/aubsit.toml settle --corner fast` and `--corner tt`, schematic).

This is not mended in this revision. The schematics are as they were, because each change that
lies within the first integrator, the copier and the bias made the fast corner worse on its own.

## How it was traced

A scratch deck runs the settle bench's clock with the decisions forced (d = 1 from 3.25 us to
8.75 us, driven through 1 kOhm in PH2, no comparator), saves the bias lines, the dumps, the DAC
drains and the currents of MJ1 and both memory transistors, and measures the settling error as the
settle bench does. It ran through `signoff sim` with the project's libraries and solver settings.
Each variant below changes the netlists of a scratch copy of the build only. Every figure in this
note comes from the schematic.

At the fast corner the step up reads 0.209% in this deck, and the table below gives each current
450 ns after PH1 rises, against its value 2.9 us later. The gate step is 45.7 mV for a change of
5.4 uA in cell A, so 0.2% is about 11 nA in cell A.

| Quantity, step up, fast | At 100 ns | At 300 ns | At 450 ns | At 1 us |
|---|---|---|---|---|
| J1 total (MJ1) | -130 nA | -53 nA | +36 nA | +29 nA |
| Cell B (held) | +21 nA | +25 nA | +33 nA | +26 nA |
| Cell A (sampling) | -353 nA | -99 nA | -11 nA | +6 nA |
| VNCC | -4.7 mV | -8.7 mV | -6.2 mV | -0.9 mV |
| VNC | -0.54 mV | +0.13 mV | +0.28 mV | +0.07 mV |
| VBPJ | +0.22 mV | +0.09 mV | -0.05 mV | -0.04 mV |

Cell A settles with a time constant of about 31 ns at the fast corner (run with the bias inputs
filtered, below), so its own settling ends within 200 ns. What it still follows at 450 ns comes from two slow effects, which at the fast
corner are each larger than the limit and which partly cancel.

## Cause

### Cell B droops through its memory's gate current

Cell B holds for the whole stretched phase, and its gate falls at a steady 0.087 mV/us at the fast
corner, because the memory transistor and the output copy MY1 draw gate current from the held
node (see the note on gate current of the memories). Cell B's current then falls by 33 nA from
450 ns to the end of the phase, and cell A's sample rises by as much. On its own this reads 0.59%
at the fast corner. It is five times smaller at typical.

### The second integrator's DAC cascode kicks VNCC and with it J

At the fast corner the second integrator's dump, and with it the drain of its dumped NMOS DAC copy,
sits at 0.25 V, while the source of that copy's cascode sits at 0.18 V. The cascode is in triode.
When PH1 starts the step up, that dump jumps by 134 mV and relaxes over 300 ns. The cascode's
source follows by 25 mV and its gate capacitance pulls VNCC down by 8.7 mV. VNCC, a weak diode in
`aubsit_vber`, takes about 1 us to recover, and through the cascode of vber's VNC diode, which
gains only about 30, VNC rises by 0.28 mV. The bias block's copy MC moves J with it, VBPJ falls by
0.05 mV, and J1's ten units (645 uS together) carry 31 nA more at 450 ns. A further 5 nA comes from
VBPC through the J cascode and MJ1's output conductance (10 uS). The first integrator's own dump
does not cause it: its DAC cascodes stay in saturation and their sources only follow VNCC.

### The two cancel in part

At 450 ns J1 is 36 nA high and cell B 33 nA high, so cell A is nearly right, but J1 is still
moving by 0.6 nA/ns and cell A lags it by its time constant. The result at the fast corner is
0.21% in the deck and 0.24% in the bench. At typical the droop is 6 nA and the J line 14 nA, and
the same partial cancellation gives the small typical figure.

## What was tried

Each row is the forced-decision deck at the fast corner (and at typical where given), with the
changes named on a scratch copy of the netlists. The rows marked "test only" use an ideal element to
confirm a cause and are no design. The typical run of the small memory alone stopped with
"timestep too small" at 13.0 us, after both steps, and its two figures are read from its saved
waveforms.

| Change | Fast, down | Fast, up | Typical, down | Typical, up |
|---|---|---|---|---|
| none | 0.042% | 0.209% | 0.049% | 0.038% |
| VNC and VPB into the bias through 10 MOhm and 1 pF (test only) | 0.305% | 0.589% | | |
| memory 2 um by 1 um in four fingers, MY1 0.5 um by 1 um | 0.125% | 0.158% | | |
| memory 1 um by 0.5 um in four fingers, MY1 0.25 um by 0.5 um | 0.188% | 0.303% | 0.093% | 0.256% |
| the same with 2 pF from the first dump to VSS | 0.205% | 0.493% | | |
| second DAC cascode's gate on a fixed source at VNCC's level (test only) | 0.165% | 0.437% | | |
| the same with the small memory | 0.070% | 0.023% | 0.045% | 0.109% |
| second DAC cascode 2 um by 4 um, with the small memory | 0.070% | 0.016% | 0.072% | 0.037% |
| second DAC cascode 1 um by 8 um, with the small memory | 0.066% | 0.088% | | |
| a J/4 branch in the bias into a 2 um by 20 um diode on VNCC, with the small memory | 0.069% | 0.133% | 0.0005% | 0.202% |
| bias copies MC and MBN cascoded on VNCC | 0.213% | 1.381% | | |
| the same with the small memory | 0.019% | 0.845% | | |

The filter on the bias inputs quiets VBPJ to 0.02 mV and uncovers the droop. The small memory
cuts the droop sevenfold and uncovers the J line. Only the two together bring the fast corner to
0.07%, and then the step up at typical reads 0.109%, where the J line is left with 5 nA from VBPC
and VBPJ and nothing cancels it. A cascode of the bias copy on VNCC does not cancel the kick
through VNC, because the copy's drain follows VNCC at once while VNC follows it late. A branch in
the bias that adds a diode of 1.2 uA to VNCC, 4.4 times vber's own 0.34 uA, shortens the kick but
leaves 0.8 mV on VNCC at 450 ns at the fast corner, and at typical it uncovers the kick on VBPC,
which leaves J1 8 nA low at 450 ns after the step up.

## Fix

The mend needs both parts, and the second lies in blocks that are not the integrator's.

- Reduce the gate current of the memories about tenfold, with a memory of 1 um by 0.5 um in four fingers
  and the output copies in the same finger (MY1 of one finger, MZ1 of the second integrator of two).
- Keep the second integrator's dumped NMOS DAC copy in saturation at the fast corner, so that its
  dump's jump reaches VNCC only through the overlap capacitance, or make VNCC stiff enough that a
  kick of a few fC decays within 100 ns. A cascode of 2 um by 4 um puts its source at 0.10 V
  instead of 0.18 V, and with the small memory the deck then reads 0.070% and 0.016% at the fast
  corner and 0.072% and 0.037% at typical. Its effect on the second DAC's weight, whose copy then
  sees a lower drain than vber's diode, is not checked.

After both, the step down at typical reads 0.072%, above the 0.05% of this revision. What remains
is VBPC, which falls by 0.44 mV at 450 ns and recovers over about 1 us, and reaches J1 through
the J cascode as 3 nA. The J line must hold within about 3 nA of J1 at 450 ns for the typical
figure to stay near 0.05%.
