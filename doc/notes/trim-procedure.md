# Reading and trim procedure

AUBSIT reads temperature as a 13-bit reading D of the bitstream density
mu = I_P/(I_P + w I_C), with D close to 8256 mu and saturating at 8191. You map a reading to
degrees by the fixed line T = A D + B. A and B come once from the typical design and never from
conversions. The one-point trim at 30 C then chooses the CTAT weight w with the 6-bit code k
(0 to 63, mid-code 32), and w rises with k.

## Design constants

`scripts/make_constants.tcl` writes `scripts/aubsit_constants.tcl`. It runs operating points of
`aubsit_ptat` and `aubsit_vber` at the typical corner with the kit's `mos_tt`, `res_typ`,
`cap_typ` and `hbt_typ` sections. A cascoded unit PMOS copies I_P from VPB and VPBC, and a
cascoded unit NMOS copies w I_C from VNC and VNCC, both into 0.5 V, near the integrator node. The trim pins are driven
through 10 kOhm from CMOS levels.

| Constant | Source |
|---|---|
| `slope_c`, `offset_c` | least-squares line of T against 8256 I_P/(I_P + w(32) I_C) at 18 points, 0 to 85 C in steps of 5 C |
| `fit_points` | the number of points of that line |
| `weight_ratio` | w(k)/w(32) for codes 0 to 63 at 30 C, taken as the ratio of I_C/I_P at code k to that at code 32 |

The unit copy sizes, the load voltage and the trim resistor are variables at the top of the
generator. Keep them equal to the copies that DAC1 uses, because a copy error of 0.5 % moves the
line by about 1 C (see the note on the unit copy).

To generate the file from the designed blocks, run this from the project root after xschem has
written the netlists:

    tclsh scripts/make_constants.tcl

`-blocks FILES` names other netlists, `-output FILE` another output, and `-folder FOLDER` the run
folder (default `build/constants`). The committed file comes from the designed `aubsit_ptat` and
`aubsit_vber`, as its header states.

## Code selection

The conversion at 30 C at mid-code gives D30. With m = D30/8256 and the target reading
D_t = (30 - B)/A, m_t = D_t/8256, the needed weight ratio is

    w_needed/w(32) = [m/(1 - m)] / [m_t/(1 - m_t)]

For every code, the trimmed reading follows from odds m/(1 - m) divided by the table's ratio,
and the code whose trimmed reading lies nearest to 30 C in degrees is chosen. A needed ratio
below the first entry or above the last one is a trim range failure. The selection then returns
the end code, with the predicted residual at that code as its shortfall.

A reading is accepted only from a line `NAME = N`, where N is a whole number from 0 to 8191
(ngspice may print 4.123000e+03). A missing line, an empty or absent log, a garbled number, a
fraction, nan and a value outside the scale are errors. A reading of 0 or 8191 cannot be trimmed.
A code that is no whole number from 0 to 63 is refused by every procedure that writes a deck.

## Procedures

| Procedure | Returns |
|---|---|
| `aubsit::reading::load_constants ?FILE?` | loads and checks the constants (default `scripts/aubsit_constants.tcl`) |
| `aubsit::reading::parse TEXT ?NAME?` | the reading printed as `NAME = N` (default `reading`) |
| `aubsit::reading::from_log PATH ?NAME?` | the same from a log file |
| `aubsit::reading::degrees D` | A D + B |
| `aubsit::reading::reading_at T` | (T - B)/A |
| `aubsit::trim::select D30 ?T?` | a dict of `code`, `status` (`ok` or `range`), `needed_ratio`, `target_reading`, `untrimmed_c`, `predicted_c`, `shortfall_c` |
| `aubsit::trim::check_code CODE` | the code as an integer, or an error |
| `aubsit::trim::tap_figures POINTS` | `step_c`, `step_code`, `reversed_steps`, `range_code0_c`, `range_code63_c` from tap currents |
| `aubsit::trim::cover UNTRIMMED RANGE0 RANGE63` | the range left beyond the untrimmed error in the needed direction |

Source `scripts/aubsit_trim.tcl`, which sources `scripts/aubsit_reading.tcl`.

## Post scripts

`scripts/convert_post.tcl` reads `reading` from `$SIGNOFF_DIR/run.log` and the temperature from
`SIGNOFF_TEMP`. `scripts/supply_post.tcl` reads `reading_low` (1.14 V) and `reading_high`
(1.26 V) from the same log. Both take `-constants FILE` and exit with 1 and a message on
standard error when an input is missing or garbled.

| Script | Figure | Meaning |
|---|---|---|
| `convert_post.tcl` | `reading_c` | the reading in degrees |
| | `error_c` | `reading_c` less `SIGNOFF_TEMP` |
| `supply_post.tcl` | `reading_low_c`, `reading_high_c` | both readings in degrees |
| | `shift_c` | the magnitude of their difference |

## Trim bench

`scripts/trim_bench.tcl` is the command of the trim bench. Run it from the project root:

    tclsh scripts/trim_bench.tcl -probe '@n.xafe.x...[delvto]'

`-probe` is required and names one device parameter that carries the mismatch draw, printed from
every conversion deck. On a kit MOS inside subcircuit `x1` the working form is
`@n.x1.xm1.nsg13_lv_nmos[delvto]`. `-conversion` (default `benches/conversion.cir`), `-taps`
(default `benches/trim_taps.cir`) and `-constants` name other files. It needs `SIGNOFF_DIR`,
`SIGNOFF_HEADER` and `SIGNOFF_NETLIST`, and writes each deck with its `run.log` and
`stderr.log` into a folder of its own under `$SIGNOFF_DIR`.

1. One run of the taps deck visits every code at 25 C and 35 C by `alterparam trim_code`,
   `reset`, `option temp` and `op`. The step and the range ends are the changes of mu between
   codes at 30 C divided by dmu/dT from the same run.
2. A conversion at 30 C at code 32 gives D30 and the code.
3. Conversions at the chosen code at 0, 30 and 85 C give the errors after trim.
4. Conversions at the chosen code at 0 C and 1.14 V and at 85 C and 1.26 V give the errors at
   the crossings of supply and temperature, `error_crossings_c`. The note "Trim taps at low
   supply" gives these figures, the taps deck's points at 1.14 V and the option `-run taps`.

Every conversion deck holds the same title, the same `.include` lines of `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and the conversion body, and differs from the others only in its control
block, so every conversion of a run sees the same mismatch draw. The bench fails when the probe
prints differently in any deck. The taps deck holds its own instances of the reference blocks, so
its draw is that of those instances.

The probe must name a device that stays a schematic in every configuration, since an extracted
block's devices are renumbered. The configuration uses `@n.xafe.xvber.xmq.nsg13_lv_pmos[delvto]`.

The control block sets the temperature after `reset`, because `reset` restores the deck's own
temperature (see the note on the temperature).

| Figure | Meaning |
|---|---|
| `step_c` | largest step between adjacent codes at 30 C, as a magnitude |
| `step_code` | lower code of that step |
| `range_code0_c`, `range_code63_c` | shift of the 30 C reading from mid-code at codes 0 and 63 |
| `reading_mid_30` | reading at 30 C at code 32 |
| `untrimmed_c` | its error |
| `code` | chosen code |
| `needed_ratio` | w_needed/w(32) |
| `cover_c` | range in the needed direction less the untrimmed error, negative when the range falls short |
| `reading_0`, `reading_30`, `reading_85` | readings at the chosen code |
| `error_0_c`, `error_30_c`, `error_85_c` | their errors |
| `error_max_c` | largest magnitude of the three errors |
| `residual_c` | error at 30 C after trim |

On a trim range failure the bench says so, goes on with the end code, and prints as `cover_c`
the lesser of the taps' cover and the negative shortfall. It exits with 1 when a simulation fails
or a reading is missing or garbled, and with 0 otherwise, so that the rows judge the figures.

## Decks the bench includes

The conversion body `benches/conversion.cir` holds `.param trim_code=32`, a `.tran` line, and
measures that print `reading` and `idd_ua` when the control block runs it. The taps body
`benches/trim_taps.cir` holds `.param trim_code=32`, the reference blocks with their unit copies,
and two zero-volt sources, `vsense_ip` and `vsense_ic`, that carry I_P and w I_C from their
positive to their negative node.

## Tests

Run every test of the procedure with

    tclsh tests/trim/all.tcl

It ends with a line `N passed, N failed` and lists each miss. The stand-ins are in `tests/cases/`.

| File | Stand-in |
|---|---|
| `conversion_stub.cir` | reading of round(8256 I_P/(I_P + w I_C)) from B sources, with I_P scaled by the header's `ptat_gain` |
| `conversion_stub_over.cir`, `conversion_stub_silent.cir` | a reading beyond the scale, and none |
| `trim_taps_stub.cir` | I_P and w I_C of the same design through `vsense_ip` and `vsense_ic` |
| `trim_blocks_stub.spice` | `aubsit_ptat` and `aubsit_vber` with kit transistor replicas of the unit copies |
| `trim_header_high.spice`, `trim_header_low.spice`, `trim_header_range.spice` | typical models with mismatch at seed 3, gains of w(45)/w(32), w(20)/w(32) and 1.5 |
| `trim_netlist_stub.spice` | one kit NMOS that carries the mismatch draw |
| `trim_constants_simple.tcl` | A = 0.1, B = -382.8 and w(k)/w(32) = exp(0.01 (k - 32)) |

The stand-in design has I_P = 2 uA (T + 273.15)/303.15, I_C = 2.5 uA (1 - 2.4e-3 (T - 30)) and
w(k) = 1/(1 - 2.2e-3 (k - 32)), which give a step of 0.414 C and ends of 11.94 C and -12.40 C.
