# Decimator

The decimator `aubsit_decimator` (`rtl/aubsit_decimator.sv`) runs the conversion and turns the
128 decisions of the modulator into a 13-bit reading. It is a reset sinc2 accumulator. Every control
step happens on the rising edge of `clk`, and the decision `bs` is sampled on the falling edge,
because the comparator changes D a few ns after the rising edge.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | CLK, 1 MHz |
| `rst_n` | in | asynchronous reset, active low, to the idle state |
| `start` | in | begins a conversion at a rising edge that sees it high after the edge before saw it low, while idle |
| `bs` | in | comparator decision (BS) |
| `int_reset` | out | RSTI, clears the integrators and forces the decision to 0 |
| `dout[12:0]` | out | reading, saturated at 8191 |
| `done` | out | high with `dout` valid, low from the first edge that samples `start` low |

## Sequence

A conversion begins at the rising edge E0 that samples `start` high while the decimator is idle,
when the edge before it sampled `start` low. `int_reset` rises at E0 and
falls at E2, so it is high for exactly two cycles. The decisions sampled at the 128 falling edges
from the one in cycle E2 to E3 on are counted. The first of them is the decision forced to 0 by the
comparator's retimed reset, and it is counted. The first accumulator adds each decision, and the
second adds the first after its update, so all ones give 128 x 129 / 2 = 8256 and the reading
saturates at 8191. `done` rises at E130 with `dout` valid.

## Handshake

The decimator talks to its controller by a four-phase handshake on `start` and `done`. A register
samples `start` at every rising edge, and a conversion is accepted only where it saw `start` low
at the edge before and the decimator is idle. A `start` that stays high, that rises during a
conversion or that is already high when `rst_n` is released therefore starts nothing until it has
been seen low. `done` falls at the first rising edge that samples `start` low, and `dout` keeps its
value until the next accepted conversion ends, so it stays readable after `done` has fallen.

| Controller | What it sees |
|---|---|
| holds `start` until `done`, then drops it | `done` from E130 until the edge after `start` falls |
| pulses `start` for one cycle | `done` for the one cycle from E130 to E131, `dout` valid on its rising edge |

A controller clocked by CLK that raises `start` again as soon as it sees `done` low never samples
a stale `done`, because `done` has fallen before the next conversion can be accepted. The
shortest cycle for such a controller is 134 clock cycles from one accepted start to the next.

## Tests

`make -C tests/rtl test` compiles the decimator with its testbench in Icarus Verilog and runs
74 checks. It covers the idle outputs during and after reset, all zeros, all ones, two
alternating patterns whose sums are checked by hand in the testbench, two periodic densities
against a reference computed from the same definition, and single ones at the first, last,
one-early and one-late cycles (128, 1, 0, 0). The handshake is tested with a pulsed start, which
gives `done` for one cycle while `dout` holds, and with a start held through the conversion, which
gives one conversion and keeps `done` high until `start` falls. Three starts during a conversion
(a one-cycle pulse at cycle 40, and rises at cycles 60 and 129 held past the end) leave the
reading unchanged and begin no second conversion. A controller clocked by CLK runs two
back-to-back conversions on two different bit patterns, in both orders, and must return each
conversion's own reading. The bench ends with an asynchronous reset in the middle of a conversion
and a start held high through a reset, which starts nothing until it has been seen low. The run
ends with `N passed, N failed` and exits non-zero on a failure.

The synthesis step needs only

    iverilog -g2012 -o build/rtl/aubsit_decimator.vvp rtl/aubsit_decimator.sv

Yosys reads the module with `read_slang` and synthesises it with no warning into 49 flip-flops
and about 150 gates (`yosys -m slang -p "read_slang rtl/aubsit_decimator.sv; synth -top
aubsit_decimator"`, generic cells, before the flow).

## Running inside ngspice

`benches/cosim_decimator.sp` runs the decimator through `d_cosim` with Icarus
(`simulation="ivlng"`). The clock pin drives the decimator through a kit buffer
(`sg13g2_buf_2`), a 1010 bitstream comes through another buffer, and `int_reset` reaches the
analog node RSTI through a third buffer. `start` rises at 1.7 us, so the edge at 2 us accepts it.
It falls at 48.7 us and rises again at 50.7 us, during the conversion, and is held until 139.7 us.
The deck prints the reading, the RSTI pulse width and its delay from the CLK edges, the highest
RSTI level after the first pulse (which a second conversion would raise to the supply), the time
at which `done` rises, how long it stays high and its delay from the edge at 140 us.

| Corner | reading | rsti_high_ns | rsti_rise_delay_ns | rsti_fall_delay_ns | rsti_late_mv | done_us | done_high_us | done_fall_delay_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 4160 | 2000 | 1.34 | 1.33 | 0.00007 | 132 | 8 | 1.2 |
| slow | 4160 | 2000 | 1.40 | 1.39 | 0.000002 | 132 | 8 | 1.1 |
| fast | 4160 | 2000 | 1.30 | 1.29 | 0.0045 | 132 | 8 | 1.2 |

The figures come from `signoff sim build/handshake/cosim.toml cosim_decimator --corner tt` (and
slow, fast), with a configuration under `build/` that copies the library and spice tables of the
sign-off configuration and lists the bench. They are from the kit's standard-cell schematics and
the decimator's RTL. The expected reading of the alternating pattern that begins with a 1 at the
first counted decision is 4160.

Note the following when you write a deck that runs the decimator:
- The deck names the compiled model as `$ROOT/build/rtl/aubsit_decimator.vvp`. signoff substitutes
  the project's root, copies the file into the run folder and rewrites `sim_args` to that copy, so
  the `.vvp` must be built before the run.
- `start` must be seen low by at least one rising edge after `rst_n` rises and before the edge
  that is to accept it, and the deck must read `dout` while `done` is high. A deck that pulses
  `start` sees `done` for one cycle only, so it either reads at that cycle or holds `start` high
  until it has read.
- The `ivlng` shim finds `ivlng.vpi` in ngspice's library folder (`/usr/local/lib/ngspice`) by
  itself. The deck names only the `.vvp`.
- signoff supplies the kit standard cells that a deck instantiates, and drops a deck's own
  `.include` of `sg13g2_stdcell.spice`. The deck needs no include.
- Inputs enter through one `adc_bridge` group and outputs leave through one `dac_bridge` group,
  in the order of the module's ports with buses MSB first. Each bridge input has a single threshold
  at half the supply, because a band between two thresholds turns a clock edge into two events.
