# Bisection of the conversion stops

## Design and question

Every transient of the whole sensor on this revision stops with "timestep too small", as the note
"Conversions that stop with timestep too small" describes. This note reports a bisection of the
cheapest failing case, the slow-corner run of the settle bench (case S), in which blocks were
removed or replaced one at a time to find the smallest circuit that still stops. All runs are
scratch copies of case S in `build/stops/`, made from the schematic netlist of this revision
(`cells_now.spice`, copied as `build/stops/base_cells.spice`). No schematic was changed.

## Cases

| Case | Circuit | Clock | Run length | Supplies |
|---|---|---|---|---|
| S | the settle bench at the slow corner and 0 C, all seven blocks | the bench's pattern | 13.5 us | 1.13, 1.135, 1.14, 1.145, 1.15 V |
| L | S with the PTAT core, the VBE reference and the bias block replaced by ideal sources on their seven bias lines | 1 MHz, 2 ns edges | 40 us | the five of S |
| C0 | the clock generator alone, with the sources and load capacitances of S | as L | 40 us | 21 supplies, 1.10 to 1.20 V in 5 mV steps |

The ideal sources hold the bias lines at the values of the last accepted point of S at 1.14 V, the
PMOS lines referred to the supply (VPB = VDD - 0.486 V, VPBC = VDD - 0.699 V, VBPJ = VDD - 0.499 V,
VBPC = VDD - 0.669 V) and the NMOS lines to ground (VNC = 0.335 V, VNCC = 0.507 V, VBNC = 0.781 V).
Case L was made because S stops in only 2 of 5 runs, too rarely to judge a change. The periodic
clock gives L five times as many clock edges as S, and L stops in 4 of 5 runs.

Each run is one `ngspice -b run.sp` in its own folder `build/stops/r_NAME_SUPPLY/`, started by
`build/stops/case.sh NAME SUPPLY`, with the project's options (`method=gear reltol=1e-3 itl4=100
gminsteps=0 rshunt=1e12`, `trtol=1`, `xtrtol=7`, 5 ns maximum step). The result of every run is a
line of `build/stops/results.txt`. Every run counted as not stopping reached the end of its
transient.

## Experiments

A result "k of n" counts the runs that stopped. Each stop names its time, the supply and the
trouble name that ngspice printed.

| Change | Case | Result |
|---|---|---|
| none | S at 1.135 and 1.14 V, the two supplies that stop in the earlier note | both stop, at 12.52 us (1.135 V) and 9.017 us (1.14 V), at `xq1_0` of the PTAT core |
| PTAT core replaced by sources on VPB and VPBC | S | 1 of 5, 4.017 us at 1.15 V, node `clk` |
| VBE reference replaced by sources on VNC and VNCC | S | 2 of 5, 1.028 us at 1.13 V (node `clk`) and 4.016 us at 1.145 V (`xq1_0`) |
| bias block replaced by sources on VBPJ, VBPC and VBNC | S | 0 of 5, and the settling error falls from 0.47% to 0.06% |
| only VBPJ from a source, the bias block kept | S | 1 of 5, 4.527 us at 1.145 V, node `clk` |
| only VBPC from a source | S | 1 of 5, 9.016 us at 1.145 V, `xq1_0` |
| only VBNC from a source | S | 0 of 5 |
| int2 removed | S | 0 of 5 |
| int1 removed, a 100 kOhm load on Y1 | S | 0 of 4 (1.13 to 1.145 V) |
| all blocks but the clock generator removed | S | 0 of 5 |
| PTAT core, VBE reference and bias block all replaced by sources | S | 1 of 5, 3.527 us at 1.145 V, node `clk` |
| `cshunt=1e-16` (0.1 fF on every node, device nodes included) | S | 0 of 5, and the settling error at 1.135 V moves by 0.001% |
| none | L | 4 of 5, from 5.03 us to 28.0 us, node `rsti` each time |
| `cshunt=1e-16` | L | 3 of 5 |
| 0.1 fF from every net of the netlist to ground | L | 3 of 5 |
| comparator replaced by a source on D and its inverse on DB | L | 3 of 5 |
| int2 removed | L | 3 of 4 (1.13 to 1.145 V) |
| int1, int2 and the comparator removed | L | 1 of 5, 2.526 us at 1.14 V, node `xclock.clkb` |
| 1 ns maximum step | L at 1.135, 1.14, 1.145 and 1.15 V, which stop at 5 ns | 0 of 4, with 2.4 times the time points (50079 at 1.135 V against 20884 at 1.13 V with 5 ns) and 1.5 times the run time |
| every MOS replaced by a level-1 MOSFET stand-in | L | 0 of 5, but the settle loop no longer works, so the circuit is not the same |
| none | C0 | 3 of 21, at 15.53 us (1.105 V), 2.526 us (1.14 V) and 8.526 us (1.19 V), node `xclock.clkb` |
| the four rppd replaced by ideal resistors of 90 and 109 kOhm | C0 | 1 of 21, 26.03 us at 1.17 V |
| the four cap_cmim replaced by ideal capacitors of 1.5 fF/um2 | C0 at 1.10 to 1.135 V | 2 of 8, 11.51 us at 1.11 V and 4.526 us at 1.115 V |
| every MOS replaced by a level-1 MOSFET stand-in | C0 | 0 of 21, and PH1 rises within 3.1 ns of C0 |
| 1 ns maximum step | C0 | 0 of 21, with 2.5 times the time points (48778 against 19134 at 1.15 V) |
| stand-ins for the eight MOS of the four RC-driven inverters only | C0 | 5 of 21, from 17.0 to 39.5 us |
| stand-ins for the eight MOS of the WINDOW latch only | C0 | 0 of 21 |
| none, 200 us | C0 at 9 supplies, 1.10 to 1.18 V in 10 mV steps | 4 of 9, at 2.53, 81.0, 97.5 and 102.0 us |
| level-1 MOSFET stand-ins, 200 us | the same 9 supplies | 0 of 9, with about the same number of time points as C0 (96420 against 96093 at 1.15 V) |
| stand-ins for the WINDOW latch only, 200 us | the same 9 supplies | 3 of 9, at 121.5, 153.0 and 186.5 us |

The level-1 stand-ins (`build/stops/cells_level1.spice`) are ngspice MOS level 1 with a threshold
of 0.45 V, a transconductance of 250 and 70 uA/V2, 2.7 nm oxide, overlap and junction
capacitances, at the kit instance's width and length. They only serve to take the PSP model out
of the circuit. In the whole sensor the search for the operating point failed (source stepping
failed and the matrix went singular at the PTAT core), which is why the test was made on L and
C0.

## Smallest circuit that stops

The clock generator alone stops (case C0). The deck is `build/stops/run_C0.sp` with
`build/stops/cells_C0.spice`, which holds only `aubsit_clkgen` (40 MOS of the kit, four rppd
and four cap_cmim). At the slow corner, 0 C and 1.14 V it stops at 2.526 us after 1 s of run time,
with the trouble name `xclock.clkb`. It has no bipolar transistor, so the VBIC model is not needed
for a stop, and the named `xq1_0` of the larger cases is not its seat.

## Where the stops fall

Every stop of this work but one falls 12 to 27 ns after the end of an edge of the clock source,
and the exception, a run of C0 with ideal capacitors, falls 4 ns after it. No stop falls in the
step that follows the source's breakpoint. After the edge the step grows from a few picoseconds,
in the last steps before the stop it doubles each time, and it is 0.3 to 3.3 ns long at the last
accepted point. At that point one of the clock generator's inverters that are driven
by an RC ramp is crossing its threshold, and the transition that it starts has not yet begun.

| Run | Last accepted point | Last step | What is moving |
|---|---|---|---|
| S, 1.14 V | 9.0168 us | 3.33 ns | RCG2 rising through 0.50 V, LATE2 falling through 1.02 V, so PH1 is about to rise |
| L, 1.135 V | 5.0283 us | 0.66 ns | RCW2 falling through 0.47 V, CLEAR rising through 0.43 V, so the WINDOW latch is about to flip |
| C0, 1.14 V | 2.5258 us | 1.76 ns | RCW1 falling through 0.61 V, SET starting to rise, so the WINDOW latch is about to flip |

The step that ngspice tries next is as long as the last one or longer, so it spans a fast,
regenerative transition that was not yet under way. The reported final step, 6.25e-21 s, is one
eighth of the smallest step ngspice allows here (1e-11 of the 5 ns maximum step), so the
retries were cut below that floor. The run does not show how many retries there were. In S the bias
lines move by less than 6 mV during the run, and VNCC by 22 mV. At the last accepted point of
the runs of L and C0 every node sits within the rails. In S the comparator's stack nodes
swing outside the rails during the run (SLAVEP up to 1.43 V, SLAVEN down to -0.34 V, the
integrators' MIC_STACK1 down to -0.37 V), but the same stop occurs in C0, which has no
comparator.

## What ngspice reports

The trouble names of these runs are `xq1_0` of the PTAT core, the nodes `clk` and `rsti`, and, in
the clock generator alone, `xclock.clkb`. `clk` and `rsti` come first in ngspice's node list, right
after the sources, so the name most likely marks the first node in that order that fails the
convergence test, not the node where the failure begins. A named device is always a VBIC instance, and the OSDI
models (PSP and the rppd model) were never named in any run. A release build of ngspice prints
nothing more, since its messages about cut steps are compiled only with `STEPDEBUG`. This work did not rebuild
ngspice and did not recast the failing instant as a DC problem.

`save all` with an ascii `write` after the stop (`build/stops/run_dbg.sp`, `run_Ldbg.sp`,
`run_C0dbg.sp`) gives every node, the device-internal nodes included, up to the last accepted
point. At the last accepted point of S the internal PSP nodes `#si` and `#noi` sit at 0 V, and `#gp`
follows the gate.

## What is shown and what is not

It is shown that a stop needs none of the PTAT core, the VBE reference, the bias block, the
comparator or the two integrators: the clock generator alone, driven as in the bench, stops in
the same way. It is shown that the bipolar model is not needed, and that no MOS with drain and
source on one node is needed, since the clock generator has none. It is shown that a stop is
sensitive to any change of the step sequence. A result of 0 of 5 in case S does not prove a
block innocent. `cshunt`, the bias block, int2 and the removal of all blocks but the clock
generator each gave 0 of 5 in S, yet the same change stopped in L, or a larger circuit without
the block stopped. The rows of S with 0 of 5 are kept
for the record, not as findings.

It is not shown which device evaluation fails, nor whether the failure lies in the PSP model, in
the OSDI interface or in ngspice's retry after a failed step. The level-1 stand-ins removed the
stops in C0 (0 of 21 against 3 of 21, and 0 of 9 against 4 of 9 in 200 us runs), with about as
many time points as the kit's devices. This points at the PSP model, or at the transitions it
makes, but level-1 devices switch at other speeds and thresholds, so the test does not single
out the model's evaluation. Stand-ins in one stage only did not remove the stops, and the
WINDOW latch shows how weak a short sweep is: 0 of 21 in 40 us runs, but 3 of 9 in 200 us runs. A 0.1 fF capacitance on every node did not remove the stops in L, so a
node with no capacitance is not the cause. A 1 ns maximum step removed the stops in C0 and in
the four runs of L that stop at 5 ns, which fits a step too long for the transition it spans. It
was not tried on S or on the whole sensor, and it costs about 2.5 times the time points.

No circuit-level fault was found that a designer would mend in a block. The clock generator's
inverters driven by slow RC ramps are where the stops start, but they work as designed, and no
mend was tried.

## Next steps

Build ngspice with `STEPDEBUG` and run case C0 at 1.14 V (1 s) to see which limit fails at the
first cut step and whether the retries start from the accepted point or from the failed
iterate. Continue the stage-by-stage replacement in the clock generator in 200 us runs. Neither the
kit devices of the RC-driven inverters nor those of the WINDOW latch are needed for a stop, so
the input inverters, the two phase gates and the output buffers remain. Try the 1 ns
maximum step on case S and on a whole conversion, and weigh its cost against the time budget.

The note "Conversion stops: Newton iterates without limiting" took this on with a probe of every
OSDI evaluation and found the mechanism. The clock generator's window latch was replaced (see the
note "Clock generator").
