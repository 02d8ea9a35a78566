# PTAT core

`aubsit_ptat` makes I_P = dVBE/R1, about 2.0 uA at 30 C, and the gate biases VPB and VPBC of every
PMOS copy of I_P in the macro. It draws 6.2 uA at typical.

## Design

Q1 (8 npn13G2 units) and Q2 (64 units) each carry I_P from the cascoded PMOS mirror MA, MAC and
MB, MBC. Each unit is its own instance, so that each draws its own emitter area on the mismatch set.
The op-amp `aubsit_opamp` drives VPB so that node b (Q2 with R1 on top) sits at node a (Q1), which
puts dVBE, 55.6 mV at 30 C, across R1. R1 is one unit resistor of rppd, 1 um by 107 um (27.7 kOhm),
and R2 in `aubsit_vber` is built from the same unit, so that R2/R1 tracks over process and
temperature.

The core mirror is W/L 4 (8 um by 2 um), 0.12 V of saturation voltage at 2 uA, and its cascode is
8 um by 1 um. VPBC comes from the long, narrow diode MCB fed by a copy of the op-amp bias, which
leaves 0.2 to 0.27 V across the mirror. The op-amp's bias comes from the long PMOS MLK, whose
current does not depend on VPB (see `opamp-bias-loop.md`).

The op-amp output reaches VPB through RO, a 2 kOhm rppd. It is the loop probe. Its zero with the
VPB load lies above 20 MHz.

The start-up compares a 1/8 copy of I_P (MSU) with 70 nA from the op-amp bias (MSR). While the copy
is smaller, startb stays low and MSI feeds about 1 uA into Q1, which raises INN and drives VPB down
through the op-amp. When the copy wins, startb rises to VDD, the inverter MNI, MPI opens MSW, and
the reference branch stops, so the start-up circuit carries only leakage. See `ptat-startup.md`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| VPB | out | gate of every PMOS copy of I_P |
| VPBC | out | gate of their cascodes |

A unit PMOS copy of I_P is `sg13_lv_pmos` w=8u l=2u ng=1 at VPB, with a w=8u l=1u ng=1 cascode at
VPBC, each copy its own instance. A 1/8 copy is w=1u l=2u with a w=1u l=1u cascode.

## Results

Schematic, from `refs_op`, `startup` and `loops_refs`, a deck since merged into the loops bench (`signoff sim` with the three reference
cells), each corner at its own supply. The start-up time runs from the start of the ramp until
I_P, w*I_C and J stay within 1% of their final values, measured on copies.

| Case | I_P | Start-up | Start-up leak | Phase margin | Gain margin | Crossing |
|---|---|---|---|---|---|---|
| tt, 0 C | 1.818 uA | 12.2 us | 0.09 nA | 83.9 deg | 16.2 dB | 218 kHz |
| tt, 30 C | 2.018 uA | 12.5 us | 0.15 nA | 81.7 deg | 18.6 dB | 176 kHz |
| tt, 85 C | 2.381 uA | 13.2 us | 0.58 nA | 79.2 deg | 22.3 dB | 128 kHz |
| slow, 0 C | 1.655 uA | 14.5 us | 0.02 nA | 85.2 deg | 18.7 dB | 148 kHz |
| slow, 85 C | 2.167 uA | 13.0 us | 0.13 nA | 80.8 deg | 24.9 dB | 87 kHz |
| fast, 0 C | 2.017 uA | 12.0 us | 0.45 nA | 80.6 deg | 14.8 dB | 300 kHz |
| fast, 85 C | 2.641 uA | 12.0 us | 2.4 nA | 76.4 deg | 20.4 dB | 178 kHz |

Slow at 85 C (1.14 V) and fast at 0 C (1.26 V) are the crossings outside the corners. The leak is
the current that MSU, MPI and MSI draw from the supply once the core runs. The op-amp's DC PSRR in
this loop, from the change of the voltage across R1 between 1.14 V and 1.26 V, is 74.8 dB (fast)
to 88.8 dB (slow at 85 C).

## Simulation time

A 100 us transient of `aubsit_ptat`, `aubsit_vber` and `aubsit_bias` at rest takes 3.9 to 4.6 s of
CPU on one thread (the last analysis of `refs_op`, with `rusage trantime`), so the references cost
about 6 s of a 128-cycle conversion. Q1 and Q2 keep 8 : 64 units. In a scratch run of 100 us of
`aubsit_ptat` alone at typical, the 72 units took 0.57 s and 36 units (4 : 32) 0.33 s, a saving of
about 0.3 s a conversion, which does not pay for an untrimmed spread larger by the root of two.

## Loop measurement

The loop runs only through nets inside the block, and the block holds no ideal element, so
the loops bench breaks it at AC around RO. A 1 F capacitor in series with -RO in parallel with RO
cancels it at AC, and vinj in series with a copy of RO closes the loop again. RO is measured first
by 1 A of AC at 1 Hz, where the gate load draws nothing, so that no path bypasses vinj. The double
injection and the margins are then those of `benches/loop_margin.ctl`. `tclsh
tests/loops/loops_test.tcl` runs the same break and loop body on loops of resistors, capacitors
and controlled sources with known margins.
