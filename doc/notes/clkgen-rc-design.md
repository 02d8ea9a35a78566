# Clock generator of RC delays (replaced)

This note describes the clock generator of RC delays and a window latch that `aubsit_clkgen` held
until it was replaced by the gate-delay design of the note "Clock generator". It had 40
transistors and four RC delays of the kit's rppd resistors and MIM capacitors. Its window latch
was where the clock generator alone stopped the solver (see the note "Conversion stops: Newton
iterates without limiting"), which is why it was replaced. The figures below are those of its
last runs and are kept for comparison.

## Design

CLK passes two small inverters, which load the 1 kOhm pin with a few fF and tolerate its 2 ns edges.
Two cross-coupled NOR gates make the phases. The PH1 gate sees CLKB and a delayed copy of PH2, and
the PH2 gate sees CLK and a delayed copy of PH1, so a phase rises only after the other has fallen
and its delay has run out. The delay is an rppd resistor (182 um by 0.5 um, about 94 kOhm) into a 12
um by 12 um MIM capacitor (about 216 fF) from the complement output, read by a long-channel
inverter. The RC sets most of the gap, and it varies far less over the corners than gate delays do,
which is what keeps the gap inside 10 to 20 ns. The long channel limits the crowbar current while
the slow RC edge crosses the inverter's threshold.

The window is an SR latch of two NOR gates. It is set by PH1 through a shorter RC (150 um resistor,
8 um by 8 um capacitor) and cleared by PH2 through an equal one. The RC sets most of the 7 to 10 ns
by which PH1D trails PH1, so that the comparator's decision reaches the DACs first (see the
comparator polarity note). PH1 and PH2 never overlap, so the latch never sees both inputs high.
Every output has its own inverter of 1.5 um NMOS and 3 um PMOS, which drives 150 fF with edges of
about 0.6 ns at the slow corner. PH1D and PH2D switch make-before-break, overlapping by about 0.1
ns, so a steered current always has a path.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| CLK | in | clock pin, 1 MHz, 50% duty |
| PH1 | out | high while CLK is high, shortened by the gaps |
| PH1B | out | complement of PH1 |
| PH2 | out | high while CLK is low, shortened by the gaps |
| PH2B | out | complement of PH2 |
| PH1D | out | rises after PH1 rises, falls after PH2 rises |
| PH2D | out | complement of PH1D |

Each output is sized for about 150 fF (switch gates, logic and wires of two integrators and the
comparator). A larger load lengthens the gaps a little, because the delays are taken from the
complement outputs.

## Results

`benches/clkgen.sp` drives CLK through 1 kOhm with 2 ns edges and loads every output with 150 fF.
Gaps are between 50% crossings, the smaller of two cycles each. Edges are 10 to 90%, the slowest of
the six outputs. The supply current includes charging the six loads. The timing columns come from
`signoff sim` on that bench with a scratch configuration that lists this block alone and copies
the [spice] table of the signoff configuration (`--corner tt,slow,fast`).

The last column is the simulation cost, from the cost probe described below, run with the same
scratch configuration at the same three corners. All figures come from the schematic, netlisted by
`make`, with junction areas and no wire loads beyond the benches' capacitors. Mismatch was not run.

| Corner | gap12_ns | gap21_ns | ph1d_delay_ns | ph1d_fall_delay_ns | window_overlap_ns | edge_ns | idd_ua | iterations a cycle |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 30 C | 14.14 | 14.15 | 8.17 | 8.24 | 0.068 | 0.46 | 2.41 | 1058 |
| slow, ss, 1.14 V, 0 C | 18.16 | 18.16 | 9.55 | 9.65 | 0.099 | 0.58 | 2.17 | 957 |
| fast, ff, 1.26 V, 85 C | 11.24 | 11.24 | 6.94 | 7.00 | 0.059 | 0.43 | 2.87 | 902 |

The gaps hold 10 to 20 ns with 1.2 ns of margin at the fast corner, PH1D trails PH1 by 6.9 to 9.6
ns, and every edge is well under 1 ns. The supply current at the fast corner, 2.87 uA, is above the
2.5 uA that the plan allows the block. The measurement lines of the bench are tested on synthetic
phases by `make -s -C tests/rtl measure`, which passes.

## Simulation cost

The plan allows the whole sensor about 100 thousand Newton iterations for a conversion, about 780
a cycle, and this block alone takes more than that. The cost probe is a 20 us transient of the
block alone, driven by a 1 MHz clock through 1 kOhm with 2 ns edges and loaded as in the front end
(60 fF on PH1 and PH2, 50 fF on PH1D, 20 fF on PH1B and PH2B, 10 fF on PH2D), under
`method=gear reltol=1e-3 itl4=100`. `rusage traniter trantpts accept rejected` after the transient
gives the totals. At the typical corner it took 21,164 iterations with 3,413 accepted and 1,230
rejected time points. A chain of four kit inverters under the same probe takes 6,306 iterations,
about 315 a cycle.

The figure moves a lot with small changes. Over the three corners at five supplies from 1.14 to 1.26
V the same probe gave 896 to 1,207 iterations a cycle, and candidate circuits moved by up to half
their cost between supplies 10 mV apart. Compare designs on the spread of several runs, never on
one.

Runs of the probe that stopped at successive times show where the iterations go. In the cycle from
10.5 us at the typical corner (1,082 iterations), the first 3 ns after each clock edge took 206 and
141, the 20 ns that hold the two timed events of an edge (a phase rising after its gap, then PH1D
switching after the window) took 226 and 232, the recovery around them 86 and 106, and the quiet
rest 43 and 42. A timed event has no breakpoint to announce it, so the solver first tries a step of
several ns across it, swings every stage at once, and spends many Newton iterations and rejected
steps. An isolated RC delay with an inverter read-out, put into the inverter chain, added 130 to 260
iterations a cycle for its two events over three supplies near 1.2 V. Four timed events a cycle are
part of the function, so a design made of RC delays and gates can be expected near 315 plus about
100 an event, about 700 a cycle in this probe, well above the 450 that was sought.

A redesign aimed at 450 a cycle was tried and not adopted. Its delays were snapped to the rail once
they had run out, or reset at the clock edge so that every ramp rose, or read by gates without any
feedback. The notes "Clock generator: snapped delays stop the solver", "Clock generator: ramps reset
at the clock edge", "Clock generator: delays read without feedback" and "Clock generator: a phase
gate on a ramp node" give each result. The snapped delays reached 717 a cycle at the typical corner
and 1.2 V but stopped the solver at other supplies, and none of the others was cheaper than this
design over several runs, so the schematic is unchanged.