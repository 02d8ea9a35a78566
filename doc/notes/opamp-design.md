# Op-amp

`aubsit_opamp` is the two-stage Miller op-amp of the PTAT loop and of the vber loop. The same
subcircuit is written into both netlists, and ngspice keeps one copy. It has 10 devices and draws
about 1.5 uA at typical.

## Design

An NMOS pair M1, M2 (30 um by 10 um each, 300 um2) runs in weak inversion at about 0.13 uA a side
into the PMOS mirror M3, M4 (4 um by 16 um). The second stage is the PMOS M6 (16 um by 8 um) with
the NMOS sink M7, at about 1 uA. The Miller capacitor C1 (cap_cmim, 3.0 pF) is in series with the
nulling resistor R1 (rppd, 144 kOhm). The output rises when INP rises above INN.

The bias current enters at IBN into the diode M8. The tail M5 is a 1:1 copy of M8 and M7 a copy of
3.6 times, so every current of the op-amp follows IBN. M7 is not exactly 4 times M8 because the
second stage works at a larger drain voltage than the diode. Its width is set so that the
systematic input offset in the PTAT loop stays within 80 uV at every corner.

With input devices of 300 um2 the pair's offset is 0.32 mV (1 sigma), from 3.9 mV um over the root
of the area for each device. The mirror is strongly inverted, so its own 0.28 mV (1 sigma) appears
at the input reduced by the ratio of the transconductances, to about 0.1 mV.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| INP | in | non-inverting input, common mode 0.5 to 0.72 V |
| INN | in | inverting input |
| OUT | out | output, 0.64 V to 0.92 V in the two loops |
| IBN | in | bias current input, 0.18 to 0.41 uA fed in by the parent and taken by M8 |

IBN is the one port added to the five of the plan. In `aubsit_ptat` a long PMOS feeds it, and in
`aubsit_vber` a copy of I_P (see `opamp-bias-loop.md`).

## Results

From `loops_refs` (loop gain, a deck since merged into the loops bench) and `refs_op` (input error), schematic, at each corner's own supply.

| Case | PTAT input error | vber input error | PTAT loop DC gain | PTAT DC PSRR |
|---|---|---|---|---|
| tt, 0 C | 19 uV | -43 uV | 68.2 dB | 80.8 dB |
| tt, 30 C | 11 uV | -7 uV | 68.0 dB | 80.0 dB |
| tt, 85 C | -3 uV | 72 uV | 67.6 dB | 78.8 dB |
| slow (ss, 1.14 V, 0 C) | 78 uV | -160 uV | 67.3 dB | 85.9 dB |
| fast (ff, 1.26 V, 85 C) | -64 uV | 165 uV | 68.4 dB | 74.8 dB |

The vber input error is less than a part in 3000 of VBE3, so it moves I_C by less than 0.03%.
