# AUBSIT temperature sensor

AUBSIT is a trimmed temperature-sensor hard macro for IHP SG13G2. A bipolar core makes a PTAT
current I_P and a VBE/R current I_C, and a second-order switched-current incremental delta-sigma
modulator balances them, so that its bitstream density is mu = I_P / (I_P + w I_C). The weight w
comes from a 6-bit trim code. A reset sinc2 decimator in SystemVerilog turns the 128 decisions of
a conversion into a 13-bit reading D, and a fixed line T = A D + B maps it to degrees. A one-point
trim at 30 C chooses the code.

Each integrator is a pair of second-generation current copiers with regulated-cascode memory
transistors on one shared node. Every analog block is a transistor schematic, and the first
integrator with DAC1 is also drawn in Magic. Its extracted netlist stands in for its schematic in
every bench. The results below show where the design stands against the specification. The main open
item is that the conversions of the benches stop in ngspice with "timestep too small", so every
row that needs a reading stands open. The kit's PSP model limits no Newton iterate, a failing solve
can grow to NaN, and ngspice retries from the NaN. The note "Conversion stops: Newton iterates
without limiting" gives the mechanism and where it starts.

```
   +------+ VPB VPBC   +------+ VNC VNCC        CLK
   | ptat |----------->| vber |<-- TRIM[5:0]     |
   +------+            +------+                  v
      |                   |                  +--------+  PH1 PH2 PH1D
      v                   v                  | clkgen |---------------+
   +-----------------------------+           +--------+               |
   | bias: J from I_P + w I_C    |                                    |
   +-----------------------------+                                    |
      |             |                                                 |
      v             v                                                 |
   +--------+ Y1 +--------+ Y2 +------------+                         |
   | int1   |--->| int2   |--->| comparator |--- BS ---> decimator    |
   | DAC1   |    | DAC2   |    +------------+            (SystemVerilog)
   +--------+    +--------+      |     ^                    |
      ^   ^         ^  ^         |     +---- RSTI <---------+
      |   +---------|--+---- D --+          DOUT[12:0], DONE
      +-------------+
```

## Ports

The front end `aubsit_afe` (`spice/aubsit_afe.spice`) holds the seven leaf blocks and their wires.
The decimator runs beside it and reaches it through kit standard cells.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| CLK | in | 1 MHz conversion clock, CMOS levels |
| TRIM0 to TRIM5 | in | trim code, w rises with the code, mid-code 32 |
| RSTI | in | integrator reset from the decimator, active high, two cycles |
| BS | out | bitstream, the decision that the DACs apply, valid after the falling clock edge |

| Decimator port | Direction | Function |
|---|---|---|
| clk, rst_n | in | CLK and an asynchronous reset |
| start | in | a low-to-high change while idle begins a conversion; a held start or a start during a conversion starts nothing |
| bs | in | BS, taken at the falling edge |
| int_reset | out | RSTI through a kit buffer |
| dout[12:0], done | out | the reading, saturating at 8191, and its valid flag; done falls at the first clock edge that samples start low, and dout holds until the next accepted start |

## Layout

`make layout` draws `aubsit_int1` (`layout/aubsit_int1.tcl`) and checks it with the kit's DRC,
netgen LVS and Magic's extraction. The note "First integrator layout" gives its floorplan, its
matched groups and its figures.

![First integrator with DAC1](doc/aubsit_int1_layout.png)

| Figure | Result | Run |
|---|---|---|
| size | 149.2 um by 162.4 um | `make layout` |
| DRC, LVS | no violation, 70 devices and 16 ports match | `make layout` |
| extracted wiring | 600 fF, C only | `make layout` |
| settling with int1 extracted | 0.015 % at typical, 0.448 % at slow, 0.253 % at fast | `signoff sim signoff/aubsit_int1.toml settle --corner tt,slow,fast` |

In `signoff/aubsit_int1.toml`, the configuration of the drawn block, signoff judges the settling
row on extracted layout only once every block of the settle bench is drawn. Until the other blocks
are, it prints the figure with int1 extracted as the row's schematic item, and `signoff/pending`
holds the row.

## Results

Every figure below comes from the schematics with junction areas and estimated wire loads, none
from a model, and names the run that made it. The figures marked "extracted" come from
benches with int1 extracted and the other blocks as schematics. The loops bench's copier loops are
copies of the copier's schematic even then. `signoff/pending` lists each
row that is not met, with its reason.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typ, function_corners | within 2.5 C at typical, 16 C at each corner | no figure: every conversion stops with "timestep too small"; with int1 extracted at typical at 10.6 us (0 C), 75.6 us (30 C) and 17.5 us (85 C), at slow at 6.5 us and at fast at 14.6 us (on int1's schematic 6.5, 25.6, 65.0, 5.7 and 50.6 us) | CI, `signoff run signoff/aubsit.toml` |
| supply_current | at most 150 uA, typical | no figure from the bench; 139.3 uA in a scratch conversion with a 1 ns maximum step on the earlier RC clock generator | convert bench |
| supply_shift, error_*, trim_cover* | as the specification | no figure: they need conversions | |
| trim_step | at most 0.5 C | 0.397 C at typical, 0.411 C at slow, 0.400 C at fast from the reference blocks' operating points at all 64 codes; the trim bench itself fails with its first conversion | `refs_op` |
| settling | at most 0.2 % | extracted, 0.015 % at typical, 0.448 % at slow, 0.253 % at fast (schematic 0.048 %, 0.445 %, 0.255 %) | `signoff sim signoff/aubsit_int1.toml settle --corner tt,slow,fast` |
| startup | at most 20 us | extracted, 12.6 to 15.9 us at 0 and 85 C at every corner | CI, `signoff run signoff/aubsit.toml` |
| phase_margin | at least 45 deg | extracted, 59.3 deg (vber loop, fast) over every loop | CI, `signoff run signoff/aubsit.toml` |
| gain_margin | at least 10 dB | extracted, 10.17 dB (comparator input loop, slow) over every loop | the same |
| dump_offset_mv (own row) | at most 50 mV | extracted, 6.7 mV at typical, 22.3 mV at slow, 11.0 mV at fast | settle bench, the same run |
| dac_steering_margin (own row) | at least 0 ns | extracted, 2.69 ns at typical, 2.85 ns at slow, 2.75 ns at fast | settle bench, the same run |
| clock_nonoverlap (own row) | at least 1 ns | extracted, 1.45 ns at typical, 1.62 ns at slow, 1.45 ns at fast | settle bench, the same run |
| int1_noise (own row) | s at most 1.0e-3 at fast | extracted, 6.35e-3 at fast, 7.10e-3 at typical, 7.20e-3 at slow (estimate from .noise); the note "Noise of the first integrator" gives the rest | `signoff sim signoff/aubsit.toml noise --corner tt,slow,fast` |
| error_crossings (own row) | within 2.5 C | no figure: it needs conversions after trim | trim bench |
| count_error, newton_k (own rows) | 0 codes, at most 100 thousand | no figure from the bench; at typical the conversions ran at about 2,900 iterations a cycle until they stopped, about 390 thousand for a conversion | convert bench |
| model_agreement, logic, flow | as the specification | not built | |
| sndr | at least 66 dB at OSR 128, relative input 0.5, every corner (model) | not built; the extracted int1's noise estimate (.noise) gives about 49 to 50 dB by 10 log(4/s^2), so the row fails until int1_noise is met | `signoff sim signoff/aubsit.toml noise --corner tt,slow,fast` |

The loops bench measures the PTAT and vber op-amp loops, the four regulated-cascode loops of the
integrators and the comparator's input loop at two input currents. The PTAT op-amp's DC PSRR is
80.0 dB at typical, 85.4 dB at slow and 74.8 dB at fast (the same loops runs).

The line T = A D + B has A = 0.08778 C a code and B = -277.90 C. It is the least-squares fit to the
ideal reading 8256 I_P/(I_P + w I_C) from operating points of `aubsit_ptat` and `aubsit_vber` at 18
temperatures from 0 to 85 C at the typical corner, and departs from them by at most 0.299 C
(`tclsh scripts/make_constants.tcl`, schematic). The trim table from the same runs spans a weight
ratio of 0.931 to 1.071 over the 64 codes.

No conversion of the convert bench has completed on this revision, so `make typ` records no
reading and no CPU time yet. The notes on conversions that stop list the settings and circuit
changes tried and what each did. A shorter maximum step is no cure: with 1 ns and 2 ns the
conversion at typical and 0 C on a comparator revision that was not kept stopped at 78.5 us and
105.5 us, after 480 and 452 thousand Newton iterations. The clock generator is now made of gate
delays only. Alone it no longer stopped in nine slow-corner runs where the RC design stopped in
four, and the settle bench now completes at the slow corner, but the clock generator alone takes
about 1,800 Newton iterations a cycle against the 780 that the whole sensor may use.

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind. The first runs the main
job, one conversion at 0, 30 and 85 C at the typical corner, printing each reading and its error.
The second runs the own tests and then the sign-off.

```
make typ
make test
```

| Target | What it runs |
|---|---|
| `make typ` | one conversion at 0, 30 and 85 C at the typical corner |
| `make corners` | the same conversions at 0, 30 and 85 C at the slow and fast corners, each at its own supply, printing each reading and error |
| `make mismatch` | the trim procedure and its conversions at the typical corner and on the five fixed-seed mismatch samples, printing the code, readings and errors of each |
| `make trim CORNER=slow SEED=3` | the trim procedure at 30 C, then conversions at 0, 30 and 85 C, printing the untrimmed error, the code and the residual, at the corner and on five mismatch samples of the draw SEED (0 is the draw that CI uses) |
| `make layout` | draws int1 in Magic, then runs DRC, LVS and extraction through `signoff` |
| `make layout-plot` | plots the layout into `doc/aubsit_int1_layout.png` with KLayout's Python module (`$PYTHON_EXE`) |
| `make test` | builds the netlists, the decimator and the layout, runs the own tests, then `signoff run` on each configuration in `signoff/` |

The machine must have ngspice 45 with XSPICE and the Icarus `d_cosim` shim, xschem, Icarus
Verilog, Magic, netgen, KLayout, tclsh with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks them and
installs the Debian packages among them.

## Sign-off

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/aubsit.toml`
runs every bench at the typical, slow and fast corners and on the mismatch set, and holds each
figure to the specification's limits, which `signoff/aubsit.limits.toml` keeps unchanged. Its last
line is the verdict, and only SIGNOFF PASS means signed off. `signoff/pending` lists every row that
is not met yet, with its best figure and reason, and every part that is not built yet.

On a machine with 8 cores, `.ci/run` on a fresh clone with an empty HOME took about 31 minutes
(91 CPU minutes) and ended SIGNOFF OPEN for both configurations. Of the 28 items of `aubsit`, 6
passed (startup, phase_margin, gain_margin, dac_steering_margin, dump_offset_mv and
clock_nonoverlap, with int1 extracted), its fault was caught, and every other item stands in
`signoff/pending`. `aubsit_int1` passed DRC, LVS, extraction and its layout fault, and its settling
row stands in `signoff/pending`. Most of the time went to the trim bench's conversions, which
stop. Once conversions complete, CI's 62 conversions will dominate its time, which is why the
cost of a conversion is a row of its own.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `layout/` | Magic Tcl of the first integrator and its plot script |
| `spice/` | the front end above the leaves, with estimated wire loads |
| `benches/` | ngspice decks of the benches |
| `scripts/` | Tcl: reading, trim procedure, design constants, bench scripts |
| `rtl/` | the decimator |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | own tests and their inputs |
| `doc/` | design review and design notes |
