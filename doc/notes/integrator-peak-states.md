# Peak states of the integrators

Each integrator's state must stay inside its bias over a whole conversion, so that every memory
transistor keeps at least about a third of its bias current at the peak.

## Loop

With both states in units of S1 = 2 (I_P + w I_C), cell A's state a1 of the first integrator and
a2 of the second follow

    a1[n+1] = a1[n] + (mu - d[n])
    a2[n+1] = a2[n] + k a1[n] + s (mu - d[n])
    d[n+1]  = 1 when a2[n+1] > 0

The second integrator takes the first integrator's state of the cycle before, because its cell A
samples during PH1 the copy of the first integrator's cell B, which holds the state of the last
PH2. The comparator reads a copy of the second integrator's cell A during PH2 and the decision
enters both DACs at the next PH1D, one clock of delay. The first decision after a reset is 0.

The built coefficients are k = 1/4 (the output copy MY1 of int1 is a quarter of the memory
transistor, and MK in int2 takes J1/4 back out) and s = 1/2 (DAC2 steers one unit of I_P and one
of w I_C, half of DAC1's two units each).

## Results

From the loop equations with the built coefficients, 128 cycles, mu from 0.40 to 0.52 in 241
steps (`tclsh scripts/peak_states.tcl`). The currents take S1 = 9.0 uA at typical and 30 C.

| Integrator | Peak state | At mu | Peak current | Bias J | Memory current left at the peak |
|---|---|---|---|---|---|
| int1 | 0.856 S1 | 0.458 | 7.70 uA | J1 = 22.5 uA | 0.66 of J1 |
| int2 | 0.350 S1 | 0.400 | 3.15 uA | J2 = 9.0 uA | 0.65 of J2 |

J and S1 both follow I_P + w I_C, so the fractions hold at every corner to within the spread of
w I_C against I_C. Both integrators keep about two thirds of their bias at the peak, well above a
third, so the loop equations call for no change of int2's scale or J2.

## The clipping seen in the first cut

In the first cut's conversion at typical and 30 C, int2's cell B gate fell to 0.218 V at the end
of PH2, where the memory transistor is nearly off. The loop equations with the same coefficients
keep int2 at a third of that excursion, so the clipping came from the circuit, not from the
coefficients. The likely cause is the starved dump of that cut (0.23 V against an int2 node of
about 0.40 V), which crushed the cascodes of the steered copies and of the first integrator's
output copy while they were dumped. Both dumps now follow their nodes (see the note on the
integrator dumps). No conversion of the whole sensor has been run with the repaired integrators,
so the peak states are not yet confirmed in a transient.
