# Conversions that stop with "timestep too small"

## What fails

No conversion of the whole sensor has completed on this revision. Each run stops with "timestep
too small" after 1.5 to 72 us of its 134 us, with the step cut to about 1e-20 s. ngspice names the
PTAT core's `xq1_0` most often, and in other runs `xq2_0`, `xq3_0` of vber, the nodes `trim0`,
`rsti` and `xvber.ncm`, or no cause at all. Nodes such as `trim0` and `rsti` are driven through
1 kOhm from a source, so the name is not the seat of the failure: the whole Newton iteration stops
converging, and ngspice reports whichever node or device it checked last. Just before the stop the
nodes of the PTAT core move by less than 0.1 mV, and the step had been growing.

The settle bench shows the same failure at the slow corner (9.017 us, at `xq1_0`), which makes it
a cheap case: its run folder, rerun by ngspice directly, stops in 45 s.

## What was tried

Every entry is one change against the project's settings (`method=gear reltol=1e-3 itl4=100
gminsteps=0 rshunt=1e12`, `xtrtol=7`), made on scratch copies of run folders, none kept. A
conversion is at typical and 30 C unless stated. The blocks changed during the work, so each
entry names the netlists it ran on:

- A: the blocks of this revision, 20 ns maximum step.
- B: an intermediate revision (two-level trim, integrators before their last edits), 20 ns.
- C: B with npn13G2 self-heating on and a 5 ns maximum step, the case that stopped soonest.
- D: the first cut's integrators and bias with the revised reference blocks.
- S: the slow-corner settle run of this revision at five supplies from 1.13 V to 1.15 V.

| Change | Case | Result |
|---|---|---|
| none | A | stops at 13.6 us |
| none | B | stops at 60.5 us |
| none | C | stops at 1.5 us |
| none | S | 2 of 5 stop |
| truncation tolerance 1 instead of 7 | D | stops at 7.0 us |
| 2 pF on VPBC and VNCC | D | stops at 8.5 us |
| `gmin=1e-10` | B | stops at 10.5 us |
| `gmin=1e-11` | S | 0 of 5 stop, but the settling error moves by 0.07% |
| `gmin=1e-11` | C | no stop in 15 minutes, when a time limit ended the run |
| `gmin=1e-11` | A at 0, 30 and 85 C | stop at 23.6, 7.0 and 22.6 us |
| `itl4=10`, or `itl4=30` | S | the same 2 of 5 stop at the same times |
| `reltol=1e-4` | B | stops at 43.5 us |
| `reltol=1e-4` | C | stops at 9.0 us |
| `method=trap` | C | stops at 6.5 us |
| KLU in place of Sparse | C | stops at 10.5 us |
| `pivrel=1e-2` | C | stops at 14.5 us |
| `abstol=1e-10 vntol=1e-5` | C | stops at 27.5 us |
| no `rshunt` | C | stops at 24.6 us |
| `nodedamping=1` | C | stops at 53.5 us |
| `nodedamping=1 absdv=0.1 reldv=0.05` | C | no stop in 15 minutes, when a time limit ended the run |
| `nodedamping=1 absdv=0.1 reldv=0.05` | A | stops at 24.6 us |
| 10 ns maximum step | B with self-heating on | stops at 71.5 us |
| self-heating on (`selft` at the kit's default) | B at 0 C, 30 C and slow | stop at 7.6, 18.5 and 18.6 us, and the loops bench's operating point fails |
| self-heating on | S | 0 of 5 stop |
| 1 pF from each input node of the PTAT op-amp to ground | S | 0 of 5 stop |
| the same | A | stops at 27.5 us |
| the same with `nodedamping=1 absdv=0.1 reldv=0.05` | A | stops at 16.6 us |
| every rppd replaced by an ideal resistor of about its value | S | 3 of 5 stop |
| every npn13G2 replaced by a plain Gummel-Poon transistor of about its saturation current | S | 1 of 5 stops |
| the copiers' dummy switches, whose drain and source share one node, split by 1 Ohm | S | 1 of 5 stops |
| the clock generator's four rppd replaced by ideal resistors | C | stops at 24.5 us |
| the clock generator replaced by ideal phases with its timing | A | stops at 32.6 us |
| the decimator and its bridges replaced by a source on RSTI | C | stops at 70.0 us |

No setting and no single block removes the stops, so the cause is not the decimator, the clock
generator's delays, the resistor model, the bipolar model alone or the solver's matrix ordering.
The MOS model, present in every case, is the one device model not yet replaced in a test. Since `itl4` from 10 to 100
gives the same stops at the same times, each failing Newton iteration ends before its tenth pass,
which points at an evaluation that fails outright rather than at an iteration that wanders, and
ngspice printed no singular-matrix warning. The PTAT core takes part
in most stops, and the stops move with any change of the step sequence.

## A conversion that completes

With a 1 ns maximum step (`.tran 20n 134u 0 1n` in a scratch copy of the convert deck, the
project's other settings unchanged) the conversion at typical and 30 C completed on this revision's
netlists. It is the first completed conversion of the repaired blocks.

| Figure | Value |
|---|---|
| Reading | 3506, which the design line maps to 29.85 C, an error of -0.15 C |
| Weighted count of the applied decisions | 3506, so the count error is 0 |
| Decisions of 1 | 55 of 128 (density 0.4297) |
| DAC1's injected currents at the sampling instants | I_P 4.036 uA, w I_C 5.458 uA, which predict a density of 0.4251 |
| Supply current, 5 us to 131 us | 139.3 uA |
| Newton iterations | 416,946, about four times the 100 thousand allowed |

The same step did not hold elsewhere: at typical and 0 C the run stopped at 0.52 us, at the slow
corner at 19.5 us and at the fast corner at 26.0 us, each with "timestep too small". So a 1 ns
step is no cure, and the 30 C run completed by the luck of its step sequence. The run at 30 C took
about 20 minutes on a machine shared with CI. Its post stopped because the deck asked
ngspice for `rusage trantpts`, which prints nothing; the deck now asks for `rusage tranpoints`. The
convert bench in CI keeps the 20 ns step, because 61 conversions at this cost do not fit in CI's
time, so CI still sees the stops.

## Next steps

The note "Bisection of the conversion stops" carries this work on. It finds that the clock
generator alone stops in the same way, that a 1 ns maximum step removed the stops wherever it was
tried there, and that replacing every MOS by a level-1 stand-in removed them in the clock
generator alone. In the whole sensor a 1 ns step let one conversion through and not three others. The device evaluation that fails is still not known. Until a conversion completes, the rows
that need one (`function_typ`, `function_corners`, `supply_current`, `supply_shift`, the trim rows,
`count_error`, `newton_k`) have no figure and stand in `signoff/pending`.

The note "Conversion stops: Newton iterates without limiting" later found the mechanism: a
failing Newton solve grows to NaN in the kit's PSP model, which limits no iterate, and ngspice
retries from the NaN.
