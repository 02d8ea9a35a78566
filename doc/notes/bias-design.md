# Copier bias

`aubsit_bias` makes the copier bias J = I_P + w*I_C, 4.77 uA at typical at 30 C, and the gate
biases VBPJ and VBPC of the unit J source and VBNC of the NMOS cascodes in the integrators and the
comparator. It draws 12.7 uA at typical.

## Design

A cascoded unit copy of I_P (MP, MPC) is turned around in the cascoded NMOS diode MT1, MT1C and
copied by MT2, MT2C. That copy and a cascoded unit copy of w*I_C (MC, MCC) both sink from the
cascoded PMOS diode MJ, MJC, so MJ carries J. The NMOS cascodes take VNCC from `aubsit_vber`.
VBPC comes from the diode MBP fed by half of w*I_C, which leaves 0.14 to 0.18 V across MJ.

VBNC is the gate of MR, a replica of the integrator cascode (4 um by 0.5 um), which carries a unit J
copy with its source on three rppd resistors of 27 kOhm. The source sits at 0.38 V, and since J
barely moves with temperature, so does the level that the cascodes see. That level is set so that
a cascode at 2 uA and one at 25 uA fall about equally on either side of 0.36 V (see
`bias-vbnc-window.md`).

VBPJ has 1.4 pF to VDD, VBPC 5 pF to VDD and VBNC 3.8 pF to VSS, all cap_cmim (see `bias-kick.md`).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| VPB, VPBC | in | PMOS copy gates of I_P, from `aubsit_ptat` |
| VNC, VNCC | in | NMOS copy gates of w*I_C, from `aubsit_vber` |
| VBPJ | out | gate of every unit J source |
| VBPC | out | gate of their cascodes |
| VBNC | out | gate of the integrators' and the comparator's NMOS cascodes |

A unit J source is `sg13_lv_pmos` w=16u l=2u ng=2 at VBPJ with a w=16u l=0.5u ng=2 cascode at VBPC,
each source its own instance, and needs 0.25 V across the pair. The NMOS cascode on VBNC is
w=4u l=0.5u ng=1.

## Results

Schematic, from `refs_op` and `startup` (`signoff sim` with the three reference cells).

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
