# Copier bias

`aubsit_bias` makes the copier bias J = I_P + w*I_C, 4.71 uA at typical at 30 C, and the gate
biases VBPJ and VBPC of the unit J source and VBNC of the NMOS cascodes in the integrators. It
draws 9.2 uA at typical, against 12.7 uA in the first cut.

## Design

A cascoded unit copy of I_P (MP, MPC) is turned around in the NMOS diode MT1 and copied by MT2.
That copy and a copy of w*I_C (MC) both sink through their cascodes MT2C and MCC from the cascoded
PMOS diode MJ, MJC, so MJ carries J. None of these cascodes hangs on VPBC or VNCC. MT2C and MCC take
their gate from their own drain VBPJ, MT1C sits on VBPJ in triode, and MPC takes its gate from the
diode node nt. The DAC cascodes of the integrators kick VPBC and VNCC whenever their drains follow
the integrator nodes, and through the copies' drains those kicks used to move J and with it the
ten J units of the first integrator (see the note on kicks on VNCC). The copies MT2 and MC now see
0.43 V to 0.45 V on their drains, where a unit copy carries about 7% more than at the 0.2 V of the
DAC copies, so they are 7.5 um wide instead of 8 um.

VBPC comes from the diode MBP, fed by MBN at half of w*I_C. MBN's drain sits on VBPC itself, which
moves by millivolts, so it needs no cascode. It leaves about 0.2 V across MJ at typical.

VBNC is the gate of MR, a quarter-width replica (1 um by 0.5 um) of the integrator cascode, which
carries a quarter J copy (MJ2, MJ2C) with its source on three rppd resistors of 107 kOhm. The
source sits at 0.38 V, where a 4 um cascode at J would sit (see the note on the VBNC window).

VBPJ has 1.4 pF to VDD, VBPC 5 pF to VDD and VBNC 3.8 pF to VSS, all cap_cmim (see `bias-kick.md`).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| VPB, VPBC | in | PMOS copy gate of I_P and its cascode gate, from `aubsit_ptat`; VPBC has no load here |
| VNC, VNCC | in | NMOS copy gate of w*I_C and its cascode gate, from `aubsit_vber`; VNCC has no load here |
| VBPJ | out | gate of every unit J source |
| VBPC | out | gate of their cascodes |
| VBNC | out | gate of the integrators' NMOS cascodes of the output copies |

A unit J source is `sg13_lv_pmos` w=16u l=2u ng=2 at VBPJ with a w=16u l=0.5u ng=2 cascode at VBPC,
each source its own instance, and needs 0.25 V across the pair. The NMOS cascode on VBNC is
w=4u l=0.5u ng=1.

## Results

The table below is the first cut's, from `refs_op` and `startup` (`signoff sim` with the three
reference cells, schematic), and has not been rerun with this revision. At typical and 30 C the
operating point of the settle bench's blocks in reset gives J = 4.714 uA, VBPJ 0.750 V, VBPC
0.566 V and VBNC 0.745 V, and the block draws 9.24 uA (schematic).

| Case | J | J/(I_P + w*I_C) | Cascode source at 2 uA | at 25 uA |
|---|---|---|---|---|
| tt, 0 C | 4.745 uA | 1.0036 | 0.423 V | 0.305 V |
| tt, 30 C | 4.767 uA | 1.0046 | 0.431 V | 0.303 V |
| tt, 85 C | 4.811 uA | 1.0078 | 0.448 V | 0.300 V |
| slow, 0 C | 4.331 uA | 1.0036 | 0.417 V | 0.298 V |
| slow, 30 C | 4.348 uA | 1.0032 | 0.424 V | 0.296 V |
| fast, 30 C | 5.296 uA | 1.0056 | 0.439 V | 0.312 V |
| fast, 85 C | 5.358 uA | 1.0114 | 0.458 V | 0.311 V |

The J copy moves by 0.18% to 0.20% over the supply range and drain voltages from 0.35 V to 0.8 V.
While twelve J sources and eight NMOS cascodes of the load switch their drains between 0.45 V and
0.8 V at 1 MHz, VBPJ moves by at most 0.23 mV, VBPC by 4.5 mV and VBNC by 2.4 mV, at every corner
at 0 C and 85 C.
