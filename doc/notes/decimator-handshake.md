# Decimator handshake

The first decimator began a conversion at every rising edge of `clk` that saw `start` high. A
controller that held `start` high until it saw `done` therefore restarted the conversion at every
edge, and the conversion never finished. A start that came during a conversion restarted it too,
and `done` stayed high until the next start, so a controller clocked by CLK that raised `start`
sampled the old `done` at the edge that accepted the new start. It took the previous reading and
stayed one reading late from then on.

## Fix

The decimator now runs the four-phase handshake of the plan. A register keeps the level of
`start` at each rising edge, and a conversion is accepted only at an edge that sees `start` high
after the edge before saw it low, and only while the decimator is idle. `done` rises with `dout`
valid and falls at the first edge that samples `start` low. `dout` keeps its value until the next
accepted conversion ends. The register clears on `rst_n`, so a `start` that is already high when
the reset is released is not taken for a rise.

## Tests

The testbench in `tests/rtl` holds a start through a conversion, raises one during a conversion
in three places, and runs two back-to-back conversions through a controller clocked by CLK on two
bit patterns in both orders. The first decimator fails 40 of its 74 checks, among them every
handshake check. A version that keeps `done` high until the next accepted start fails the
controller's checks, since its controller then waits for `done` to fall and never sees it, and a
version that accepts a level of `start` instead of a rise fails the held and the during-conversion
checks. The checks of the counting, the window edges and the reset are unchanged apart from `done`,
which a one-cycle start now shows for one cycle.

## Decks

A conversion deck that pulses `start` sees `done` for one cycle, from the 130th edge after the
accepted one to the next edge. It must read the reading within that cycle or hold `start` high
until it has read.
