# Conversion stops: Newton iterates without limiting

## What was found

The notes "Conversions that stop with timestep too small" and "Bisection of the conversion stops"
left open which device evaluation fails. This note gives the mechanism, found with a scratch
diagnostic library outside the repository. It was preloaded into ngspice, wrapped the evaluation
function of every OSDI model that the kit loads (PSP103, its NQS variant, r3_cmc and mosvar), and
logged every evaluation in the transient with a terminal voltage beyond a threshold (20 V unless
stated), with the time point and the instance. With `set ngdebug` in the run's `.spiceinit`,
ngspice also names the nodes that turn NaN.

1. The kit's PSP103 model, compiled by OpenVAF, limits no voltage from one Newton iteration to the
   next. ngspice's own MOS, diode and bipolar models clip each step of a junction or gate voltage,
   but an OSDI model is evaluated at whatever voltages the last linear solve gave.
2. A node whose devices change their current abruptly within a step, and whose own capacitance
   divided by the step is small, can then be sent tens to thousands of volts away in one
   iteration. The devices evaluated there return huge currents, and the next iterate swings the
   other way. Most such Newton solves fail and ngspice cuts the step by eight and retries, which
   costs 100 iterations each time, since ngspice raises any `itl4` below 100 to 100.
3. When a failing solve grows to about 1e7 to 1e10 V, PSP returns NaN. ngspice starts its retry
   from the last iterate, not from the last accepted point, and an OSDI model has no prediction of
   its own, so every retry starts from NaN. The step is cut until it falls below the minimum, and
   the run stops with "timestep too small". The named "trouble" device is whichever bipolar
   instance ngspice checked last, which is why the PTAT core's `xq1_0` was named so often.

In the fatal solve of one conversion at 0 C that was traced iteration by iteration, the largest
terminal voltage wandered between 3 and 300 V for about 55 iterations, then grew to 2e7 V in five
and turned NaN. All 100 iterations of each of the nine retries that followed, down to a step of a
few fs, stayed NaN.

Every stopping run that was probed had NaN warnings under `ngdebug`, and the runs that completed
had none. In a 200 us sweep of the RC clock generator alone, the three runs of nine that stopped
each had ten NaN warnings.

## Where the wild iterates start

Each burst of wild evaluations at one time point was attributed to the instances of its first
iteration. The listed runs are the convert bench's conversions at typical. The kept design stopped at the slow
corner at 5.7 us and at the fast corner at 50.6 us.

| Revision | Run | Stops at | Seat of the bursts |
|---|---|---|---|
| RC clock generator, comparator with a transparent master | 30 C | 13.6 us | the window latch of the clock generator |
| gate-delay clock generator, same comparator | 30 C | 25.6 us | the comparator's master gate and decision NOR, 87 ns into PH2 |
| gate-delay clock generator, comparator written in the gap by a clocked NOR | 0 C, 30 C, 85 C | 13.5, 91.6, 42.0 us | the clocked NOR's stack nodes, the master and the slave, at each clock edge and in PH2 |
| the same, comparator with the slow reader and the window gate | 0 C | 17.6 us | the comparator's `take` node, 83 ns into PH2, then every block at once |
| gate-delay clock generator and the kept comparator, as committed | 0 C, 30 C, 85 C | 6.5, 25.6, 65.0 us | at 0 C the comparator's `take` node, 54 ns into PH2 |

The kept comparator behaves the same way. In the conversion at typical and 0 C on the kept
blocks, which stops at 6.54 us, the fatal solve begins at `take` (13.6 V in the second iteration,
54 ns into PH2), runs through the decision NOR, the slave's input stack and the comparator's gate
node, and then grows to thousands of volts on the gate line of the VBE reference's output mirror
(-2.9 kV) before PSP returns NaN. The trigger and the node that carries the growth are in
different blocks, joined by the bias lines.

In the last revision of the table the bursts also start at the stack nodes of the integrators' switch logic
(the NAND stacks on PH1D, D and RSTI), at the integrators' sample-switch drivers just after PH1
falls, and in the bench's kit flip-flop on BS. The fatal burst at 0 C began at `take`, the output
of the comparator's replica stage, a high-impedance node between a cascoded current source and a
long-channel NMOS, while the input crossed zero.

## What follows for the design

A node is at risk when a large change of device current meets a small capacitance over the step.
Three kinds stand out.

- A gate that flips at a time that no source edge announces, since the solver then tries a long
  step across it. The comparator's decision is such an event.
- The inner node of a series stack whose devices are both off, which only leakage defines.
- A high-impedance analog node that swings between the rails, such as `take`.

Two revisions of the comparator that moved its latches to the clock edges moved the wild iterates
to nodes of the second and third kind and did not remove the stops, so they were not adopted (see
the note "Comparator: a decision written only in the gap"). The sensor holds many nodes of each
kind, in the integrators' switch logic, the latches and the gain stages, so mending them one by one
is not expected to bring a stop rate low enough for 128 cycles at every corner.

With the comparator replaced by an ideal one, a source holding Y2 at 0.58 V and two XSPICE
flip-flops that take the sign of its current at the fall of PH2 and pass it on at the rise of PH1,
the conversion at typical and 0 C stopped at 1.28 us, its wild iterates starting in int2's copier
and dump nodes in the middle of PH1. The integrators' memory and output nodes are high-impedance
nodes by the nature of a current copier, so the mechanism does not rest on one block.

A shorter maximum step is no cure. On the second of those comparator revisions at 0 C, the conversion with
a 1 ns maximum step stopped at 78.5 us after 480 thousand iterations, and with 2 ns at 105.5 us
after 452 thousand, each about 1 ns after a clock edge.

## What would remove the stops

The fatal step needs both a Newton solve that diverges and a retry that starts from its NaN.
Either of two changes outside the design would break that chain. A build of the kit's PSP model
with voltage limiting would keep the iterates near the rails, and an ngspice that starts each
retry from the last accepted point would let a cut step recover, as it does for ngspice's own
models. Neither is in the project's hands, since the kit's compiled models and the machine's
ngspice are what the sign-off runs. Within the design, each mend so far moved the first wild
iterate to another node, so the conversion rows stay open in `signoff/pending`.

## Runs

The conversions are `signoff sim signoff/aubsit.toml convert --corner tt` on each revision's
schematic netlists, rerun in scratch copies of their run folders with the diagnostic library
preloaded. The maximum-step runs change only the `.tran` line of such a copy.
