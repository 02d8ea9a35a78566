# Loops bench

`benches/loops.sp` measures the loop gain of every feedback loop of the front end by AC analysis
and prints the least phase margin and the least gain margin over all of them. The reference
blocks, the bias block, both integrators held in reset and the comparator share one netlist with
the front end's wire loads, so each loop sees its real loads. Each loop also prints its own DC
gain, 0 dB crossing, phase margin, gain margin and, where the phase reaches -180 degrees below
10 GHz, the frequency at which it does.

## Loops

| Loop | Figures | Method |
|---|---|---|
| PTAT op-amp through RO to VPB | `*_ptat_*` | double injection at a break around the probe resistor RO |
| vber op-amp through RO to the driver gate | `*_vber_*` | the same |
| regulated cascodes of int1, cell holding and cell sampling | `*_rgc1_hold_*`, `*_rgc1_sample_*` | double injection at the amplifier input, from `benches/loops_copiers.cir` |
| the same for int2 | `*_rgc2_hold_*`, `*_rgc2_sample_*` | the same |
| comparator input, 4 uA into Y2 (MP conducts) | `*_comparator_in_*` | current injection at Y2 and at the gate node |
| comparator input, 4 uA out of Y2 (MN conducts) | `*_comparator_out_*` | the same |

The bench also prints the PTAT op-amp's DC PSRR as `psrr_ptat_db`, which is 120 mV over the change
of the voltage across R1 between 1.14 V and 1.26 V, and the shift of the op-amp's input error over
the same range as `input_error_shift_uv`.

The least margins `pm_min_deg` and `gm_min_db` are printed only when all eight loops were
measured. A loop whose probe resistor reads wrong, or whose gain never reaches 0 dB, leaves both
figures out, so the rows fail instead of passing on the loops that remain.

## Methods

The op-amp loops run through nets inside their blocks, so the bench breaks them at AC around the
probe resistor RO. A 1 F capacitor in series with minus RO, in parallel with RO, cancels it at AC,
and vinj in series with a copy of RO closes the loop again. RO is measured first by 1 A of AC at
1 Hz, where the gate load draws nothing (`benches/loop_probe.ctl`). The double injection of
`benches/loop_margin.ctl` then gives the loop gain.

The comparator's input loop runs from Y2 through the amplifier MA to the gate node and back
through the followers MN and MP, and no element of the loop lies between two nodes where it could
be broken. `benches/loop_nodes.ctl` injects 1 A of AC into Y2 and then into the gate node, and
takes the loop gain as -Zab Zba / (Zaa Zbb), where a is Y2 and b the gate node. This is the loop
gain of a break at the gate node with both nodes keeping their own loads, and one plus it vanishes
exactly at the natural frequencies of the closed loop. It counts the capacitances between Y2 and
the gate node as part of the loop, so near the phase crossover at some 300 MHz the gain margin is
approximate. The followers carry only the input current, so the loop is measured at both ends of
the input range, where the follower that conducts has its largest transconductance. int2, held in
reset, adds next to no current, and `iy2` sets the input.

`benches/loop_figures.ctl` turns either loop gain into the printed figures, and
`benches/loop_least.ctl` keeps the least margins. `tclsh tests/loops/loops_test.tcl` runs the
bench's own break and control files on loops of resistors, capacitors and controlled sources with
known margins, two loops with unequal margins in both orders, and loops that must print no figure.

## Results

| Corner | pm_min_deg | gm_min_db | psrr_ptat_db | least phase margin | least gain margin |
|---|---|---|---|---|---|
| tt, 1.2 V, 30 C | 62.6 | 12.2 | 80.0 | vber | comparator_in |
| slow, ss, 1.14 V, 0 C | 67.7 | 10.4 | 85.4 | vber | comparator_in |
| fast, ff, 1.26 V, 85 C | 57.2 | 14.0 | 74.8 | vber | comparator_in |

| Loop | tt pm / gm | slow pm / gm | fast pm / gm |
|---|---|---|---|
| ptat | 82.3 deg / 18.4 dB | 85.7 / 18.4 | 77.0 / 20.2 |
| vber | 62.6 / 24.8 | 67.7 / 24.6 | 57.2 / 24.0 |
| rgc1_hold | 81.7 / 23.4 | 82.5 / 24.0 | 80.6 / 23.7 |
| rgc1_sample | 81.9 / 23.1 | 82.7 / 23.8 | 82.0 / 24.0 |
| rgc2_hold | 83.3 / 29.1 | 84.2 / 29.6 | 82.8 / 28.7 |
| rgc2_sample | 83.6 / 29.1 | 84.5 / 29.6 | 82.8 / 28.5 |
| comparator_in | 84.5 / 12.2 | 104.4 / 10.4 | 72.0 / 14.0 |
| comparator_out | 81.2 / 16.7 | 122.1 / 25.7 | 81.5 / 14.7 |

The gain margins of rgc2 at tt and slow, and of comparator_out at slow, are the loss at 10 GHz,
because the phase stays above -180 degrees up to there.

The figures come from the schematics as committed before the copier's VBPC port was added
(netlisted into `build/loops/head/xschem`), run by `signoff sim` with a configuration under
`build/` that points the library at those netlists (`--corner tt`, `slow`, `fast`). They are
schematic figures with junction areas and the front end's wire loads. A run takes about 51 s.

The comparator's input loop with 4 uA into Y2 has the least gain margin at every corner, and at
the slow corner 10.4 dB is within 0.4 dB of the specification's 10 dB. Its DC loop gain there is
only 3.4 dB, because the amplifier MA is driven toward triode when MP takes the current. The
margin is measured by the node method described above, whose gain margin near 300 MHz is an
approximation. A scratch transient of the same netlist at the slow corner, with a step of 0.4 uA
in 0.2 ns on top of the 4 uA into Y2, shows no ringing. Y2 jumps by 3.0 mV, falls back to its final
rise of 1.1 mV within about 5 ns, and undershoots it by less than 0.1 mV (schematic, `signoff sim`
at slow with a scratch deck under `build/` that takes this bench's netlist).
