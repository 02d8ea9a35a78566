# Kicks on VNCC moved J

## What failed

With the dumps repaired, the settle bench at typical still gave 0.24% for the step up
(`signoff sim signoff/aubsit.toml settle --corner tt`, schematic). In that step the total J1 of the
first integrator fell by 144 nA 100 ns after PH1 rose and was still 50 nA low at 300 ns, so cell A
was still moving at 450 ns.

## Cause

The DAC cascodes on VNCC have their drains on the integrator node or the dump, and both move by up
to 130 mV when PH1 rises and cell A takes the node. The kick pulled VNCC down by 7.8 mV, and VNCC,
a diode of 0.5 um by 20 um at a fraction of a microamp in `aubsit_vber`, took more than a
microsecond to recover. The bias block's own copies MT2 and MC had their cascodes on VNCC, so their
drains sat at about 0.2 V and followed it. At that drain voltage an 8 um by 8 um copy changes its
current by about 7% for 0.23 V, so the copies of I_P and w I_C into the J diode dropped by 0.6% to
0.8% for tens of ns, VBPJ rose by 0.24 mV, and J1, ten J units, followed.

## Fix

The cascodes of the J diode's copies, MT2C and MCC, now take their gate from their own drain VBPJ,
MT1C sits on VBPJ in triode, and MPC takes its gate from the diode node nt. Their copies now see
0.43 to 0.45 V and nothing of VNCC or VPBC. At that drain voltage a unit copy carries 7% more, so
MT2 and MC are 7.5 um wide to keep J at I_P + w I_C. Only the cascode of the VBPC branch stays on
VNCC, because with its gate on VBPJ the block found a state with no current in the start-up bench
(VBPC at the supply, VBPJ at 0.09 V).

Two attempts did not work. A 4 pF capacitor on each of VNCC and VPBC slowed the start-up to 29.9
and 33.6 us at 0 and 85 C (limit 20 us) and made the settling worse (0.60% up), because the kick
then decayed more slowly. An RC filter between VNCC and the DAC cascodes stopped the settle bench
at 0.5 us with "timestep too small" at the vber core's Q3.

The bias copies alone did not close the case. With the new vber the same kick reached 17 mV on
VNCC and moved VNC by 0.4 mV, which changes J through MC's gate, and the step up still settled to
0.24% at typical. The kick came from the drains of the dumped DAC copies, which followed the dump
and with it the node's jump at the start of PH1. The dump follower is now slow enough that the dump
does not follow that jump (see the note on the integrator dumps), and the step up then settled to
0.012% with the decisions forced and 0.009% in the settle bench at typical.

## Results

See the settle table in the note on the integrator dumps. The total J1 of int1 still moves at the
end of the phase by more than the 0.02% of S1 (about 1.9 nA) that the plan asks: 4.8 nA after the
step down and 11.9 nA after the step up at typical, 2.4 and 9.2 nA at the slow corner, and 13.3 and
33.7 nA at the fast corner (current of MJ1 at 450 ns against its value 2.9 us later, from the forced
runs of that table). At the fast corner most of that move comes through VNC, which a
kick on VNCC from the second integrator's DAC cascode lifts by 0.28 mV at 450 ns (see the note on
settling at the fast corner).
