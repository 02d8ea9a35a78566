# Integrator dumps

Each steering pair of DAC1 and DAC2 puts the current that it does not inject into a dump node. The
dump must sit at the level of its integrator node, so that a DAC copy's drain barely moves when it
is steered from one to the other, and it must take the largest dumped current at every corner.

## Design

The dump node of each integrator is held at the integrator node by a small follower.

| Device | int1 | int2 | Role |
|---|---|---|---|
| MDS, MDC | 1.5 J units, cascoded on VBPC | 1.25 J units, cascoded | standing current into the dump |
| MDA, MDB | 0.5 um by 12 um | 0.5 um by 5 um | sense pair on the dump and on the node |
| MDM1, MDM2 | 0.5 um by 2 um PMOS | as int1 | mirror load |
| MDO | 1 um by 2 um | as int1 | sinks what the dump does not source |
| CD | 490 fF | 490 fF | Miller capacitor from the mirror output to the dump |

The sense pair has its sources on VSS and no tail. Each half runs at the current density of its
integrator's memory transistor (W/L 2 at J1 or J2), so at the node's voltage it carries about
0.5 uA, and the pair follows the memory over process and temperature without a bias line. When the
dump rises above the node, MDA takes more than MDB, the mirror lifts the gate of MDO, and MDO pulls
the dump back down. The loop settles at equal currents in the pair, which is equal gate voltages.
MDO is 1 um by 2 um so that its gate, which is MDB's drain, stays above about 0.45 V. With a wide
MDO the gate sat at 0.24 V at the fast corner, where the pair runs with 0.35 V of overdrive, MDB
was in triode and the dump sat 31 mV below the node at rest and up to 90 mV below it in the bench.

The dump can only source what MDS gives it. The largest current that it must source is 2 w I_C in
int1 (d = 0), which at 0 C and the top code is about 1.25 J, so MDS is 1.5 J units. In int2 it is
w I_C plus the net of the first integrator's copy and its J1/4 source, which together is at most
about 1.05 J, so MDS is 1.25 J units. MDO carries the rest, from about 1 uA to 12 uA. The standing
current replaces the single uncascoded J unit of the first cut, whose drain swung on VBPJ. The
dump switches of the PMOS sources are PMOS (see the note on the NMOS dump switches).

The loop is slow on purpose. With 490 fF its bandwidth is about 1 MHz, so the dump reaches the node
within the phase but does not follow the node's jump of up to 130 mV when a cell starts to sample.
With 55 fF it did, and the drains of the dumped DAC copies then swung with the node and kicked
VNCC by up to 17 mV, which moved J through VNC (see the note on kicks on VNCC).

## Where the offset is read

The settle bench compares each dump with its node at the end of PH1, just before PH1 falls, for
both decisions (`settle.dump_offset_mv`). That is the last instant of the injection window before
the node moves. PH1D falls a few ns after PH2 rises, and by then the node is already on its way to
cell B's level, up to 130 mV away, which no follower of the dump can track within a few ns.

## Results

Schematic. The rows marked "forced" come from the settle deck as signoff writes it for the corner,
run with ngspice by hand, with the comparator's outputs left open and D and DB driven from sources
through 1 kOhm with the bench's intended pattern (d = 1 from 3.5 us to 9 us), because the
comparator's latch does not hold the bench's first decision in every run (see the note on the
settle bench's first decision). The rows marked "settle bench" are
`signoff sim signoff/aubsit.toml settle --corner tt` (and `slow`, `fast`).

| Corner | Run | dump_offset_mv | int1 settling, step down | step up |
|---|---|---|---|---|
| tt, 30 C, 1.2 V | forced | 7.2 | 0.049 % | 0.012 % |
| slow (ss, 0 C, 1.14 V) | forced | 25.0 | 0.046 % | 0.476 % |
| fast (ff, 85 C, 1.26 V) | forced | 11.3 | 0.053 % | 0.270 % |
| tt, 30 C, 1.2 V | settle bench | 7.2 | 0.051 % | 0.009 % |
| slow (ss, 0 C, 1.14 V) | settle bench, first d = 1 a cycle late | 3.9 | 0.056 % | 0.224 % |
| fast (ff, 85 C, 1.26 V) | settle bench, first d = 1 a cycle late | 15.0 | 0.601 % | 0.615 % |

The specification's 0.2% holds at typical and is missed at the slow and fast corners. The note on
settling at the fast corner traces the fast corner's step up to the hold droop of cell B and to a
kick on VNCC from the second integrator's DAC cascode, not to this dump. The largest
dump offset of any run is 25 mV, against the 50 mV allowed. Whether the bench's steps reach the
lowest memory current, J1 less the peak state, at the slow corner has not been checked.

The first cut's dump of int1 sat at 0.135 V for d = 0 and 0.307 V for d = 1, against a node near
0.46 V. The offsets above are the largest of the four ends of PH1 (two for each decision) over
both integrators.

## Supply current and size

Operating point of the settle bench's blocks at typical and 30 C with the clock stopped and RSTI
high, each block on its own supply source, run by hand with the typical model sections
(schematic). The first cut's column uses the committed integrators and bias with the same
reference blocks of the working tree at that hour, whose vber then drew 12.55 uA.

| Block | First cut | Now |
|---|---|---|
| ptat | 6.17 uA | 6.17 uA |
| vber | 12.55 uA | 13.74 uA |
| bias | 12.68 uA | 9.24 uA |
| clkgen (static) | 0.002 uA | 0.002 uA |
| int1 | 59.33 uA | 62.03 uA |
| int2 | 44.14 uA | 40.97 uA |
| comparator | 7.89 uA | 7.80 uA |
| Total | 142.76 uA | 139.96 uA |

The dumps' standing currents and followers add about 6 uA over the first cut's two dump units (operating point currents of MDS and the sense pairs).
That is paid by the bias block (its VBNC replica now runs at J/4) and by int2 (its comparator copy
is half the memory instead of all of it). J1 is unchanged at ten J units.

| Block | MOS in the first cut | MOS now |
|---|---|---|
| int1, with its two copiers | 54 | 67 |
| int2, with its two copiers | 68 | 77 |
| bias | 16 | 15 |
