# First integrator layout

`aubsit_int1`, the first integrator with DAC1, is drawn in Magic by `layout/aubsit_int1.tcl`.
`make layout` draws it into `build/layout/aubsit_int1.gds` and then runs the kit's KLayout DRC,
netgen LVS and Magic's capacitance extraction through `signoff run signoff/aubsit_int1.toml --only
drc,lvs,pex`. The extracted netlist stands in for the schematic of int1 in every bench of both
configurations (`[[cell]] aubsit_int1` with its `layout` key).

## Design

Every transistor comes from the kit's Magic generators (`sg13g2::sg13_lv_nmos_draw` and
`sg13g2::sg13_lv_pmos_draw`) with the schematic's length and finger width. The script places them
in six rows of one type each, from the bottom: the logic NMOS with the DAC and sample switches,
the logic PMOS with the PMOS switches and the dump mirror, the NMOS copier devices with the
matched group, the J source and the dump source, the copiers' PMOS loads with DAC1's I_P units,
and DAC1's I_C units with the dump sense devices. A tap strip runs above each row, a substrate tap
to VSS for an NMOS row and an N-well tap to VDD for a PMOS row, which lies in one N-well.

The matching that the plan asks for is drawn as follows.

| Group | Arrangement |
|---|---|
| memory transistors of cells A and B, output copy MY1 | single 1 um by 2 um fingers in the order D A B A B Y B A B A D, where D is a dummy with every terminal on VSS, so that A, B and Y share one centroid |
| DAC1's I_P units MP1A and MP1B | one 8 um by 2 um finger each, placed D A B D between PMOS dummies on VDD, so that the current they steer together has its centroid at the group's centre |
| DAC1's I_C units MC1A and MC1B | one 8 um by 8 um finger each, placed D A B D between NMOS dummies on VSS |
| storage capacitors C1 and C2 | 51.5 um MIM squares right of the rows, C1 below and C2 above the height of the matched row, each plate leaving towards that row |

The wiring follows one rule, so that no wire crosses another on its own layer. Each source and
drain drops on Metal2 to its net's Metal3 track in the channel below its row, and each gate rises
on Metal2 to a track in the channel above. A net with tracks in several channels, and every port,
gets a vertical Metal4 spine over the rows near its pins. The nets of the capacitor plates run on
spines right of the rows. A storage capacitor's top plate joins its spine through a TopMetal1 tab,
TopVia1 and Via4, and its bottom plate through a Metal5 tab. Each port is labelled on its spine.

The storage gates, the integrator node, the copiers' inner nodes, the dump nodes and the bias
lines are kept apart from other wires by two empty tracks and 1.5 um of spine spacing. The two
storage gates have VSS between them, as a track in every channel that holds both and as a spine.
The notes "Layout: coupling between the storage gates", "Layout: slow sample lines", "Layout:
coupling of the bias lines" and "Layout: DAC1 units on narrow fingers" give the four revisions
that led there. Each DAC unit keeps its reference's 8 um finger, since a narrower finger carries
less current a micron in weak inversion and would move the DAC's ratio to the reference.

## Results

The figures come from `make layout` and from `signoff sim signoff/aubsit_int1.toml settle
--corner tt` (and `slow`, `fast`) on this revision, with int1 extracted and the other blocks as
schematics.

| Figure | Result |
|---|---|
| size | 149.2 um by 162.4 um, 24,216 um2 |
| DRC (KLayout, kit deck) | no violation |
| LVS (netgen) | 70 devices and 16 ports match |
| extracted wiring | 600 fF in all, C only |
| storage gates | 39.8 fF (gate_a) and 39.2 fF (gate_b) of wiring, 3.9 fF between them |
| integrator node | 53.6 fF of wiring |
| settling error, typical, slow, fast | 0.015 %, 0.448 %, 0.253 % against 0.2 % |
| non-overlap of the sample gates | 1.45 ns, 1.62 ns, 1.45 ns |
| DAC steering margin | 2.69 ns, 2.85 ns, 2.75 ns |

The settling row misses at the slow and fast corners on the extracted int1, as it does on its
schematic, which gives 0.048 % at typical, 0.445 % at slow and 0.255 % at fast. In the block's own
configuration, signoff judges the row on the extracted layout only once every block of the settle
bench is drawn, so until then it prints these figures as the row's schematic item.

## What the layout does not do yet

The ports lie on their spines inside the cell, not at its edge, which a level above will need.
The regulated-cascode loops of the loops bench are copies of the copier's schematic with an
estimated node load, not the extracted int1. The front end's wire-load estimates in
`spice/aubsit_afe.spice` stand for the wires between the blocks, which are not drawn, so none of
them is int1's own and all stay. Antenna rules and density are not checked.

## Fault

`tests/faults/int1_plate_tab_short.patch` ends each capacitor's TopMetal1 tab 1 um short of its
top plate. LVS catches it in `signoff run signoff/aubsit_int1.toml` (three storage nets unmatched),
and DRC also finds the TopMetal1 spacing broken.
