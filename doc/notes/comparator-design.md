# Comparator

`aubsit_comparator` reads int2's output current at Y2 during PH2 and latches its sign at the end
of PH2. D is 1 when int2 sinks current from Y2 (current out of the comparator's input), and it
changes just after PH1 rises, so the DACs see it before PH1D. It has 44 transistors and draws
about 5.3 uA.

## Design

The input is a regulated cascode with two complementary cascodes. The amplifier MA (NMOS,
0.5 um by 2 um) senses Y2 and is loaded by the unit current source J (VBPJ, with its cascode on
VBPC), so it holds Y2 at its own gate-source voltage at J, about 0.58 V at typical. Its output, the
gate node, drives an NMOS follower MN (12 um) from VDD and a PMOS follower MP (16 um, in its own
well on Y2) to ground, both with their sources on Y2. Current into Y2 raises Y2 slightly, the
amplifier pulls the gate node down and MP takes the current. Current out of Y2 lets the gate node
rise until MN supplies it. Y2 therefore stays near 0.58 V with a low input impedance for any input
from -4 to +4 uA, in both phases, and no bias current flows in the followers.

Between the two conducting regions the gate node crosses a dead zone of about two thresholds, at
a rate that the input current sets. The decision stage is a replica of the amplifier (NMOS 0.5 um
by 8 um with a quarter of J from VBPJ), whose output `take` is high when the gate node is low, so
it trips when the gate node equals Y2. At that point both followers are off, so the threshold sits
near zero input current without a reference. The quarter J (4 um by 2 um) has its own cascode on
VBPC (4 um by 0.5 um, a quarter of J's cascode), so the swing of `take` stays off the quarter J's
drain (see the note on the quarter J's kick on VBPJ).

The decision is the NOR of `take` and `hold`, so it is 1 for current out of Y2. It passes a master
latch, transparent while PH2 is high and closed through a transmission gate while PH2 is low, and a
slave latch, transparent while PH1 is high and closed while PH1 is low. The master therefore takes
the decision at the end of PH2, and the slave passes it on when PH1 rises. The slave is written by
a clocked inverter whose input gates sit on the master node, so no charge flows from the slave back
into the master when PH1 rises (see the note on the master losing its decision). The master and the
slave close their loops through transmission gates and the reset latch through a long weak keeper,
so each regenerates onto full logic levels and holds statically. The output NOR forces D
low while RSTI is high. The `hold` latch is transparent while PH2 is low and samples RSTI when PH2
rises, at the falling edge of CLK. While it holds a 1 the decision is 0, so the latch stays cleared
until the first falling edge of CLK after RSTI falls, and the first decision that the DACs apply
after a reset is 0 whatever the order of the RSTI and PH2 edges. DB is D inverted and BS is DB
inverted.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |
| VBPJ | in | PMOS gate bias of the unit current J, about 4.5 uA |
| VBPC | in | PMOS cascode gate bias for J |
| VBNC | in | NMOS cascode gate bias; not used by this cut, no load |
| Y2 | in (current) | int2's output current, positive into the comparator, held near 0.5 to 0.65 V |
| PH1, PH1B | in | slave latch clock, D changes just after PH1 rises |
| PH2, PH2B | in | master latch clock, the decision is taken at the end of PH2 |
| RSTI | in | reset from the decimator through a kit buffer, active high |
| D | out | decision, 1 for current out of Y2, valid about 1 ns after the PH1 rise |
| DB | out | complement of D |
| BS | out | buffered copy of D for the decimator |

## Contracts with other blocks

| Item | Value |
|---|---|
| Devices on VBPJ | one sg13_lv_pmos w=16u l=2u ng=2 (J, one unit of the bias block) and one w=4u l=2u (a quarter of J), both cascoded |
| Devices on VBPC | one sg13_lv_pmos w=16u l=0.5u ng=2 (cascode of J) and one w=4u l=0.5u (cascode of the quarter J) |
| Load on PH1, PH1B, PH2 and PH2B | gates of transmission gates, 0.15 to 0.6 um wide, and on PH1 and PH1B the clocked inverter's 0.5 um NMOS and 1 um PMOS |
| Load on RSTI | one transmission gate (0.3 um and 0.6 um) and one NOR input (1 um and 4 um) |
| D and DB drive | NOR of 1 um NMOS and 4 um PMOS, inverter of 1 um and 2 um, tested with 100 fF each |
| BS drive | inverter of 0.5 um and 1 um, tested with a flip-flop D pin and 20 fF |
| Y2 | settles at 0.51 to 0.65 V for inputs of -4 to +4 uA at every corner (first cut's bench) |

## Results

`benches/comparator.sp` clocks the comparator from the clock generator (CLK through 1 kOhm with
2 ns edges), makes VBPJ and VBPC with the bias block's reference devices fed by currents, and
drives Y2 from a cascoded PMOS source minus a cascoded NMOS sink. Each known case holds the
opposite extreme (4 uA of the other sign) during PH1 where it can, so the comparator starts PH2 from
the far side of its dead zone. Cases of +4 uA, -4 uA, +60 nA and -60 nA alternate the decision
every cycle, and each is checked just after the next PH1 rise and again just before the CLK edge
after it. The small cases lie beyond the 50 nA that the offset may take, since the offset reaches
28 nA at the fast corner. A slow ramp from +100 to -100 nA gives the offset.

Four resets follow, each two cycles long, with every PH2 around them drawing 4 uA out of Y2, which
asks for d = 1. They show that RSTI clears D at once and that the decisions stay 0 until the first
falling edge of CLK after RSTI falls.

| RSTI | Released | Decisions held at 0 | First decision of 1 |
|---|---|---|---|
| 56.002 to 58.002 us | 2 ns after the CLK edge, as the decimator drives it | PH2 of 55, 56 and 57 us | PH2 of 58 us |
| 60 to 62 us | at the CLK edge, before PH2 falls | PH2 of 59, 60 and 61 us | PH2 of 62 us |
| 64.002 to 66.3 us | late in PH1, just before the falling edge | PH2 of 63, 64 and 65 us | PH2 of 66 us |
| 68.002 to 70.7 us | during PH2, just after the falling edge | PH2 of 67, 68, 69 and 70 us | PH2 of 71 us |

| Corner | errors | delay_ns | ph1d_margin_ns | reset_delay_ns | offset_na | small_current_na | y2_min_v | y2_max_v | y2_transient_min_v | y2_transient_max_v | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 30 C | 0 | 0.98 | 2.16 | 0.49 | -1.3 | 58.5 | 0.554 | 0.588 | 0.383 | 0.719 | 5.33 |
| slow, ss, 1.14 V, 0 C | 0 | 1.36 | 2.13 | 0.65 | -6.9 | 57.0 | 0.584 | 0.650 | 0.386 | 0.798 | 5.14 |
| fast, ff, 1.26 V, 85 C | 0 | 0.76 | 2.34 | 0.40 | 27.9 | 58.3 | 0.513 | 0.535 | 0.402 | 0.646 | 6.26 |

The comparator must make no wrong decision, settle D within 5 ns of the PH1 rise and before PH1D
at the slow corner, keep its offset below 50 nA and Y2 within 0.45 to 0.8 V, and draw under 6 uA at
typical. All are met in the settled state at the three corners. The transient excursion of Y2
during the 40 ns steps falls below 0.45 V at every corner and reaches 0.798 V at the slow corner.

`errors` counts wrong decisions among the 64 checks of the known cases and resets, any decision on
the ramp that is wrong beyond 50 nA, and a D edge that comes before PH1 rises. `delay_ns` is the
slowest of D and DB, rising and falling, from the PH1 rise (50%) to 90% or 10% of the supply, and
`ph1d_margin_ns` is the time from the later of D and DB settled so to the PH1D rise (50%), when the
DACs take the decision. `reset_delay_ns` runs from the RSTI rise at 56 us (50%) to D at 10%.
`offset_na` is the midpoint of the two ramp currents around the first 1. `small_current_na` is the
smallest measured current of the 60 nA cases. `y2_min_v` and `y2_max_v` are read at the end of
every phase, and the transient figures are the extremes during the 40 ns steps (see the note on
the comparator's input range). `idd_ua` is the comparator's own supply averaged over the ramp,
where the input is small.

The figures come from `signoff sim build/scratch/blocks.toml comparator --corner tt` (and slow,
fast), with a configuration under `build/` that copies the library and spice tables of the
sign-off configuration and names the bench, on the gate-delay clock generator, which puts PH1D
about 3 ns after PH1. With the earlier RC clock generator the margin to PH1D was 6.2 to 8.2 ns.
The bench sets `gminsteps=1` itself, since its operating point fails without gmin stepping (see
the note on the comparator bench's operating point), and sets the phases with a `.nodeset`, since
at the slow corner the operating point of the gate-delay clock generator failed from a start at 0
V. They are schematic figures without mismatch. The measurement lines of the bench are tested on synthetic waveforms by `make -C tests/rtl measure`, which also
checks that a D edge before PH1, the first cut's polarity, a latch cleared until the rising edge
and a latch cleared only while RSTI is high are each counted as errors.

## In the settle bench

The settle bench forces d = 1 from the first free cycle after the reset, at 3.5 us, and d = 0 from
9 us. With the gate-delay clock generator the runs at typical, slow and fast all finished, and the
steering margin from D settled at the DACs to PH1D was 2.70 ns at typical, 2.88 ns at slow and
2.77 ns at fast (`signoff sim signoff/aubsit.toml settle --corner tt,slow,fast`, schematic). With
the RC clock generator it was 7.78 ns at typical and 6.64 ns at fast, and the slow run stopped.

## Limits of this cut

- VBNC is a port without a load.
- Y2 moves by up to 0.2 V for about 20 ns after an 8 uA step in 40 ns.
- The input loop with 4 uA into Y2 has 10.4 dB of gain margin at the slow corner (see the note on
  the loops bench).
- The offset from mismatch was not simulated. A threshold shift of the replica against the
  amplifier moves the trip point of the gate node by the same few mV, where both followers are
  still far below threshold, so its effect on the offset should be small.
- The bench needs `trtol=1` (see the note on the comparator's time step).
- The quarter J still switches between saturation and zero current at every decision, so its
  cascode takes only about a third off its kick on VBPJ (see the note on the quarter J's kick on
  VBPJ). J's own cascode, whose drain is the gate node, moves VBPC by some 31 mV on the bench's
  stand-in.
