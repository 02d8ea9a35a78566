# Noise of the first integrator

The plan holds int1's sampled noise per clock, s, over S1 to 1.0e-3 at the fast corner (each
sample below about 0.7e-3), so that the modulator reaches 66 dB at OSR 128. The noise bench
(`benches/noise.sp`, row `int1_noise`) estimates s from ngspice `.noise`. ngspice has no periodic
noise analysis and its devices are silent in transient, so every figure here is an estimate from
`.noise` at held operating points of the two phases.

Int1 is drawn, and `signoff/aubsit.toml` puts its extracted netlist in every bench. That netlist
keeps the schematic's net names but renumbers its devices, so the bench reads no device of int1
by name. It reads nets and a probe current of its own.

## Bench

The deck holds the reference blocks at mid-code, int1 with DAC1, and int2 (in reset) and the
comparator as loads of the reference lines and of Y1, as on the loops bench. The phase, reset and
decision pins are DC sources through 1 kOhm.

- Reset first: both cells sample and share 2 J, so cell B's gate gives the zero state.
- PH1 (cell A samples, DAC1 in): PH1 and PH1D high, cell B held at the zero state.
- PH2 (cell B samples, DAC1 dumped): PH2 high, cell A held at the level it took in PH1.
- Both decisions: d = 0 brings 2 I_P in during PH1, and d = 1 takes 2 w I_C out.

A cell that holds floats on its capacitor, and a DC operating point cannot keep that. A noiseless
resistor (`noisy=0`, 1 MOhm) from a source at the held level keeps the held gate there at DC. At
AC the resistor and the storage capacitor together hold it, as the capacitor alone does. While a
cell samples, its resistor is 1e15 Ohm.

A current source `iprobe` from ground into `xint1.node`, the net that both cells share, gives gm
and S1. It carries no current outside these two measurements.

### gm of the sampling memory transistor

In each phase and decision, `benches/noise_gm.ctl` drives 1 A AC into the node at 100 Hz and
1 kHz. The sampling cell is diode-connected there through its switch, which carries no current
at DC, so the real part of the node's admittance is the memory transistor's gm. The J source,
the holding cell and DAC1 are cascoded, and the storage capacitor adds only an imaginary part.
The two frequencies must agree within 0.1%, and the imaginary part at 100 Hz must stay below 1%
of the real part. Otherwise the bench prints no gm and no figure.

### S1

S1 is the change of DAC1's current into the node between the two decisions. `benches/noise_span.ctl`
takes the node's level in PH1 at d = 0, then sweeps the probe at d = 1 from 0 to 30 uA in steps
of 50 nA and finds, by linear interpolation, the current that brings the node back to that level.
The sampling cell then carries what it carried at d = 0, and every other current into the node is
the same, so the probe current is 2 (I_P + w I_C) as the node takes it. One S1 serves both
decisions.

### Stored noise

The output is the gate net of the sampling cell (`xint1.gate_a` or `xint1.gate_b`), swept from
1 Hz to 10 GHz at 20 points a decade. The level that a cell keeps when its switch opens is the
voltage on the inner plate of its storage capacitor, which the extracted netlist does not name.
At the gate net, the 55 mOhm series resistor of the kit's `cap_cmim` adds a flat floor of 4kTR,
about 9.2e-22 V^2/Hz at 30 C, from about 100 MHz up. No sample keeps it, and its integral grows
without bound with the sweep. Up to 10 GHz it adds 9.2e-12 V^2 (3.0 uV rms), at most 0.2% of the
power of the smallest sample here. The plate's own noise above 10 GHz, which this sweep leaves
out, is of the same order. On the schematic at typical, every sample's voltage read this way
agrees with the inner plate swept to 100 GHz within 0.02% (see the comparison below). If you
widen the sweep to 100 GHz, the floor holds over 1% of int1's own weighted noise in the top decade
on the extracted int1, and the own figures fail that check.

The stored current is gm times the rms voltage. s_phase is the stored current over S1. For each
decision, s = sqrt(s_A^2 + s_B^2), and the larger decision gives the clock's figure.

### Weighting by the clock

On this design the unweighted integral does not converge at its low end. The reference blocks'
flicker noise adds about the same amount in every decade below 10 kHz, and widening the sweep
from 1 Hz to 0.1 Hz raised the unweighted figure by 2.2% (the schematic, the first version of
this bench). That noise is not sampled noise. With both cells on one node, cell B stores
2 J - I_A and cell A then stores 2 J - I_B + u, which is I_A + u plus twice the change of J over
half a clock. The state therefore takes J only as a difference of two samples half a clock apart
(see the note on the integrator topology). Each copier also gives back the slow noise that it
stored. `benches/noise_sample.ctl` therefore weights each bin of the spectrum by the bin's mean
of 1 - cos(2 pi f lag), with lag = 0.5 us. That is the power of the difference of two samples lag
apart over twice the power of one. Noise much faster than the lag keeps its full weight, and slow
noise drops out. For a single pole of time constant tau, the weighted variance is
kT/C (1 - exp(-lag/tau)). The weighted integral must hold at most 1% in its lowest and in its
highest decade, and the unweighted one must agree with ngspice's own total within 2%. Otherwise
the bench prints no figure. The row holds the weighted figure, `s_per_clock`. The bench also
prints the following.

- `unweighted_*`, the plan's literal integral over the whole sweep.
- `own_*`, int1's own devices alone, with the weighting applied. The seven reference lines reach
  int1 through noiseless 1 kOhm resistors. For these figures, a 1 F capacitor on int1's side of
  each line shorts the references' noise to ground, and every DC level stays the same.

Int1's own noise at the gate still holds about 0.5% of its weighted power between 1 and 10 GHz,
and about 4.5% between 100 MHz and 1 GHz, so a sweep that stops at 1 GHz fails the check on its
highest decade (scratch copies of the deck at typical, PH1 with d = 0, on the schematic and on
the extracted int1).

Noise that DAC1 carries in at low frequency is input noise, which the weighting wrongly removes.
It is small here. DAC1's unit devices make 4% of int1's own power, and the references' noise reaches
DAC1 in proportion to its 4 to 5.5 uA against the 47 uA of J.

## Figures on the extracted int1

Each row comes from `signoff sim signoff/aubsit.toml noise --corner CORNER` with CORNER tt, slow
and fast, on int1's extracted layout, as drawn with DAC1's units on 8 um fingers, and the
schematics of the other blocks. Each run takes about 30 s.

| Corner | S1 (uA) | gm A, gm B (uS), d = 0 | s_a | s_b | s_per_clock | own_per_clock | unweighted_per_clock | SNDR from s |
|---|---|---|---|---|---|---|---|---|
| tt | 9.49 | 179.8, 149.6 | 5.29e-3 | 4.74e-3 | 7.10e-3 | 2.16e-3 | 8.73e-3 | 49.0 dB |
| slow | 8.50 | 179.8, 149.4 | 5.38e-3 | 4.79e-3 | 7.20e-3 | 2.13e-3 | 8.96e-3 | 48.9 dB |
| fast | 10.81 | 136.4, 125.9 | 4.71e-3 | 4.26e-3 | 6.35e-3 | 2.26e-3 | 7.74e-3 | 50.0 dB |

Decision 0 (2 I_P in) is the worse decision at every corner. The figures hold at the zero state
plus or minus one DAC step. At the peak state (0.86 S1) the sampling memory carries more current,
which raises its gm.

## Comparison with the schematic

Both columns of the table below come from the same deck. The schematic column is
`signoff sim signoff/aubsit.toml noise --corner CORNER --schematic --out build/noise2/sch_CORNER`.
The first version of the bench, which read the devices by their schematic names, gave the last
column on the schematic.

| Corner | S1 (uA), extracted | S1 (uA), schematic | s_per_clock, extracted | s_per_clock, schematic | s_per_clock, first version on the schematic |
|---|---|---|---|---|---|
| tt | 9.49 | 9.49 | 7.10e-3 | 7.13e-3 | 7.09e-3 |
| slow | 8.50 | 8.49 | 7.20e-3 | 7.23e-3 | 7.24e-3 |
| fast | 10.81 | 10.81 | 6.35e-3 | 6.37e-3 | 6.37e-3 |

On the schematic at typical, the new measurements match the first version's as follows.

| Figure | First version (devices by name) | Now (nets and probe) |
|---|---|---|
| gm A, d = 0 (uS) | 179.83 | 179.81 |
| gm B, d = 0 (uS) | 149.63 | 149.64 |
| gm A, d = 1 (uS) | 143.48 | 143.53 |
| gm B, d = 1 (uS) | 184.36 | 184.33 |
| S1 (uA) | 9.536 (d = 0), 9.492 (d = 1) | 9.494 |
| own voltage A, d = 0 (uV) | 86.397 (inner plate to 100 GHz) | 86.408 (gate to 10 GHz) |
| s_per_clock | 7.089e-3 | 7.128e-3 |

The first version summed the currents of DAC1's four steering switches, so it took each copy at
its own drain, the node or the dump. At d = 0 the w I_C copy sat on the dump, 6 mV below the node,
and that sum came out 0.45% above the change of the node's input. This accounts for most of the
0.56% rise of s_per_clock at typical. Every sample's voltage agrees within 0.02%, and gm within
0.04%.

### S1 on the extracted int1

An earlier drawing split each of DAC1's 8 um units into two 4 um fingers, whose current a micron
differs from that of their single-finger references in weak inversion. On it the extracted S1 was
8.7% below the schematic's at typical, 11.6% at slow and 5.3% at fast, and s_per_clock rose by
about as much (7.79e-3, 8.17e-3 and 6.71e-3). The note "Layout: DAC1 units on narrow fingers"
gives the fix, which draws each unit on one 8 um finger. The extracted S1 now equals the
schematic's within 0.1%.

## Where the noise comes from

Below is the fast corner on the schematic, PH1 with d = 0, from ngspice's integrated noise of each
device over the first version's sweep (unweighted, shares of power). It comes from a scratch copy
of that deck that printed the noise summary.

| Source | share of the whole, 300 kHz to 100 GHz | share of int1's own, 1 Hz to 100 GHz |
|---|---|---|
| ptat (op-amp devices, thermal) | 53% | |
| bias | 22% | |
| vber | 8% | |
| int1 J source XMJ1, XMJ2 | 8% | 46% (4% of it flicker) |
| int1 copiers' RGC amplifiers, cascodes, switches | 5% | 30% (6% flicker) |
| int1 memories A and B | 3% | 19% (6% flicker) |
| int1 DAC1 units | 1% | 4% |

The references' noise reaches the cell through J. J is 47 uA, five times S1, and its relative noise
is I_P's, so the PTAT op-amp's thermal noise up to about 1 MHz sits on both samples of a clock and
only partly cancels. With only VBPJ and VBPC filtered (a scratch copy of the first version's deck
on the schematic), s_per_clock at fast fell from 6.37e-3 to 2.49e-3. With every line filtered, it
falls to `own_per_clock`, 2.26e-3 on the extracted int1.

## What the figures mean for the SNDR row

With SNDR = 10 log(4/s^2) at OSR 128, the extracted int1 gives about 49 to 50 dB, against the
66 dB of `sndr` (s below 1.0e-3). The row `int1_noise` fails by a factor of 6.3 at fast on the
extracted int1, and it stands in `signoff/pending`. The design is unchanged. Two causes stand out.

1. The references' wideband noise on the J lines. Filtering VBPJ and VBPC into int1 far below
   the clock rate makes that noise common to both samples of a clock, where it cancels. This
   alone reached about 2.3e-3 to 2.5e-3 on the schematic (about 58 to 59 dB).
2. int1's own noise, 2.3e-3 at fast on the extracted int1, more than twice the limit. The plan's
   lever, a lower gm/Id of the memory transistors, acts on less than a fifth of it. The J source
   XMJ1 (W/L of 160/2 at 47 uA) makes nearly half, and the RGC amplifiers about a quarter. Each
   must drop at the sampling node to reach 1.0e-3.

The choice among these levers, and the slow-corner headroom that any change
must show again, rest with the design.
