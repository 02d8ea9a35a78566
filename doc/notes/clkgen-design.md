# Clock generator

`aubsit_clkgen` makes the two non-overlapping phases PH1 and PH2, their complements, and the
injection window PH1D with its complement PH2D from the CLK pin. It is made of gate delays only,
60 transistors with no resistor, capacitor or latch. It replaced a design of RC delays and a
window latch, which the note "Clock generator of RC delays (replaced)" describes, because that
latch was where the clock generator alone stopped the solver.

## Design

CLK passes two small inverters, CLKB and its buffer, which load the 1 kOhm pin with a few fF and
tolerate its 2 ns edges. Two cross-coupled NOR gates make the phases. The PH1 gate sees CLKB and a
late copy of PH2, and the PH2 gate sees the buffered CLK and a late copy of PH1, so a phase rises
only after the other has fallen and its late copy has followed. Each gate drives its complement
output and then its true output through inverters of 1.5 um NMOS and 3 um PMOS.

Each phase's complement drives a chain of six inverters with 1 um channels (0.3 um NMOS, 0.6 um
PMOS), whose delay of about 0.5 ns a stage is set by the long channel. The third stage is the late
copy that ends the gap, so the gap is the delay of the phase gate, its buffer and three stages. The
fifth stage is the delayed phase that opens the window, and the sixth lags it by one stage.

Transmission gates selected by CLK make the window. While CLK is high, PH1D follows the fifth
stage of the PH1 chain, so it rises about 3 ns after PH1. While CLK is low, it follows the sixth
stage of the PH2 chain, so it falls one stage after PH2D rises. PH2D is made the same way from the
other chain. The two windows therefore switch make-before-break and overlap by about 0.3 ns, so a
steered current always has a path. Each window output has its own inverter of 1.5 um NMOS and 3 um
PMOS.

Every node is driven by a gate at all times, and every timed event follows a clock edge by a few
gate delays, where the solver still takes short steps after the edge. There is no latch that can
resolve slowly and no RC ramp that crosses a gate's threshold at an unannounced time.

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
| PH1D | out | rises about 3 ns after PH1 rises, falls after PH2 rises |
| PH2D | out | complement of PH1D, overlapping it by about 0.3 ns at each change |

Each output is sized for about 150 fF (switch gates, logic and wires of two integrators and the
comparator).

## Results

`benches/clkgen.sp` drives CLK through 1 kOhm with 2 ns edges and loads every output with 150 fF.
Gaps are between 50% crossings, the smaller of two cycles each. Edges are 10 to 90%, the slowest of
the six outputs. The supply current includes charging the six loads. The figures come from the
schematic, with `signoff sim` on that bench under a scratch configuration that lists the blocks and
copies the [spice] table of the signoff configuration (`--corner tt`, `slow`, `fast`). Mismatch was
not run on this revision.

| Corner | gap12_ns | gap21_ns | ph1d_delay_ns | ph1d_fall_delay_ns | window_overlap_ns | edge_ns | idd_ua |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 30 C | 1.71 | 1.71 | 3.15 | 3.44 | 0.29 | 0.41 | 1.51 |
| slow, ss, 1.14 V, 0 C | 1.99 | 1.98 | 3.50 | 3.80 | 0.30 | 0.52 | 1.39 |
| fast, ff, 1.26 V, 85 C | 1.64 | 1.64 | 3.11 | 3.41 | 0.30 | 0.33 | 1.78 |

Every edge is well under 1 ns, and the supply current stays below the 2.5 uA that the plan allows
the block.

The gap is 1.6 to 2.0 ns against the 10 to 20 ns of the plan, which was set for the RC design.
The design review, in its section "Review of the clocking change", records the review of that
change. An independent review of this revision found gaps of 1.34 ns at ff, 0 C and 1.26 V and
2.38 ns at ss, 85 C and 1.14 V on the bench's loads, and 1.13 to 1.65 ns at the storage-switch
gates with the sensor's loads. Mismatch on 24 samples moved the gap by 0.03 ns. The non-overlap
that the integrators need is set by the edges of their switch gates, which are below 0.6 ns, so at
least 1 ns at the storage-switch gates is the figure to hold at every corner and on the laid-out
lines. The project's own row `clock_nonoverlap` holds it on the settle bench, where the least gap
between the sample gates of the two cells of either integrator is 1.50 ns at typical, 1.70 ns at
slow and 1.47 ns at fast (`signoff sim signoff/aubsit.toml settle --corner tt,slow,fast`,
schematic).

PH1D must rise after the comparator's D has settled at the DACs. The review measured 2.2 to 2.9
ns of steering margin on the settle bench at typical, slow, fast and ff at 0 C. Two more stages in
each chain added about 1 ns to the PH1D delay and gave 3.65 to 3.74 ns at typical, but with them
the settle bench found no operating point at the slow corner, so they were not kept. The
measurement lines of the bench are tested on synthetic phases by `make -s -C tests/rtl measure`.

## Simulation cost

The clock generator alone, at the slow corner in 200 us
runs at nine supplies from 1.10 to 1.18 V (a scratch deck of the block driven as in the settle
bench, 5 ns maximum step), stopped with
"timestep too small" in none of nine runs, against four of nine for the RC design. It took about
360 thousand Newton iterations in 200 us, about 1,800 a clock cycle, against about 430 thousand
for the RC design, so it does not meet the budget of about 780 a cycle for the whole sensor on
its own. Most of them fall in the first 10 ns after each clock edge, where the gates of the chain
switch one after another and the solver takes about 130 time points.
