# Crossing corners

The sign-off corners pair slow transistors with 0 C, 1.14 V and weak passives, and fast
transistors with 85 C, 1.26 V and strong passives. The specification also asks for one run of
each block's shortest bench at the crossings that its ranges allow, outside CI. The four corners
below were run. Each sets res, cap and hbt together, and a corner that names none of them takes
the kit's typical passives.

| Corner | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | 0 C | typical |
| ff_hot_low | ff | 1.14 V | 85 C | typical |
| ss_bcs | ss | 1.14 V | 0 C | bcs |
| ff_wcs | ff | 1.26 V | 85 C | wcs |

## How the runs were made

Every figure in this note comes from the schematic, without mismatch. The runs used a scratch
configuration under `build/` that includes `signoff/aubsit.toml`, adds the four corners above,
and names three more benches (`benches/refs_op.sp`, `benches/comparator.sp` and
`benches/clkgen.sp`) as the notes on the comparator and the clock generator do. Each run is one
bench at one corner:

```
signoff sim CONFIG BENCH --corner CORNER --out build/crossings/runs/BENCH_CORNER
```

Here CONFIG is that scratch configuration, and the same form of command made the attribution
runs below.

The startup bench ran at the crossing's own temperature (`--at temp=0` for the ss corners and
`--at temp=85` for the ff corners) instead of its row's 0 and 85 C. The other benches ran at the
corner's temperature. The blocks and their benches are these.

| Block | Bench | Rows or figures held |
|---|---|---|
| ptat, vber, bias | startup, refs_op | startup (at most 20 us), operating point and trim steps |
| int1, int2 | settle, loops | settling, dac_steering_margin, dump_offset_mv, clock_nonoverlap, phase_margin, gain_margin |
| comparator | comparator | the limits of the note on the comparator's design |
| clkgen | clkgen | the figures of the note on the clock generator's design |

## Results

### References and bias

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| startup time_us (limit 20) | 15.10 | 13.68 | 14.49 | 14.46 |
| I_P, uA | 1.820 | 2.377 | 2.022 | 2.163 |
| w I_C at code 32, uA | 2.832 | 2.516 | 3.131 | 2.323 |
| J, uA | 4.407 | 4.939 | 4.857 | 4.656 |
| mu at code 32 | 0.3913 | 0.4858 | 0.3924 | 0.4821 |
| largest trim step, % of w | 0.238 | 0.222 | 0.239 | 0.222 |
| smallest trim step, % of w | 0.222 | 0.204 | 0.222 | 0.201 |
| I_C change over supply, drains at 0.6 V, % | 0.030 | 0.046 | 0.031 | 0.050 |

The start-up time is from the startup bench and the rest from `refs_op`. Every block started and
every operating point converged. The trim steps stay between 0.20 and 0.24% of w, as at the
sign-off corners.

### Integrators

| Row | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| settling, % | at most 0.2 | 0.314 | 0.576 | 0.034 | 0.853 |
| dac_steering_margin, ns | at least 0 | 2.878 | 3.074 | 2.877 | 2.768 |
| dump_offset_mv | at most 50 | 16.1 | 10.8 | 10.9 | 14.0 |
| clock_nonoverlap, ns | at least 1 | 1.701 | 1.640 | 1.701 | 1.471 |
| phase_margin, deg | at least 45 | 66.5 (vber) | 65.0 (vber) | 61.1 (vber) | 69.6 (vber) |
| gain_margin, dB | at least 10 | 10.30 (comparator input) | 13.67 (comparator input) | 10.48 (comparator input) | 13.49 (comparator input) |

The settle bench gives the first four rows and the loops bench the last two, with the loop that
sets each least margin in parentheses. The settling row is missed at three of the four crossings,
always on the step up. The step down reads 0.008 to 0.019%.

### Comparator and clock generator

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| delay_ns | 1.36 | 0.90 | 1.36 | 0.76 |
| ph1d_margin_ns | 2.13 | 2.57 | 2.13 | 2.34 |
| offset_na | -6.9 | 27.9 | -6.9 | 27.9 |
| y2_min_v, y2_max_v | 0.584, 0.650 | 0.513, 0.535 | 0.584, 0.650 | 0.513, 0.535 |
| comparator idd_ua | 5.14 | 6.04 | 5.14 | 6.26 |
| gap12_ns, gap21_ns | 1.98, 1.98 | 1.84, 1.83 | 1.98, 1.98 | 1.64, 1.64 |
| ph1d_delay_ns | 3.50 | 3.48 | 3.50 | 3.11 |
| edge_ns | 0.52 | 0.38 | 0.52 | 0.33 |
| clock generator idd_ua | 1.34 | 1.51 | 1.34 | 1.70 |

The comparator made no wrong decision, settled D within 1.4 ns of PH1 and before PH1D, and kept
its offset within 50 nA and Y2 within 0.45 to 0.8 V. Neither bench holds a kit resistor,
capacitor or bipolar device, so a crossing of the passives reads the same as the process corner
at its supply and temperature. The comparator's figures at ss_cold and ss_bcs equal those of the
slow corner in the note on the comparator's design, and at ff_wcs those of its fast corner.

## The settling row at the crossings

### What fails

The settling row misses at ss_cold (0.314%), ff_hot_low (0.576%) and ff_wcs (0.853%), and passes
at ss_bcs (0.034%). The sign-off corners already miss it, with 0.445% at slow and 0.255% at fast,
and the row stands open in the pending list. The crossings show that the passives move the figure
more than the transistors do. Five more settle runs, each with one passive changed, give the step
up below (`signoff sim CONFIG settle --corner NAME`, schematic).

| Corner | Process, supply, temperature | Passives | settling, step up |
|---|---|---|---|
| ss_cold | ss, 1.14 V, 0 C | typical | 0.314% |
| ss_cap_bcs | ss, 1.14 V, 0 C | cap bcs | 0.268% |
| ss_res_bcs | ss, 1.14 V, 0 C | res bcs | 0.0025% |
| ss_bcs | ss, 1.14 V, 0 C | all bcs | 0.034% |
| slow (sign-off) | ss, 1.14 V, 0 C | all wcs | 0.445% |
| ff_typ | ff, 1.26 V, 85 C | typical | 0.538% |
| ff_cap_wcs | ff, 1.26 V, 85 C | cap wcs | 0.687% |
| ff_wcs | ff, 1.26 V, 85 C | all wcs | 0.853% |
| fast (sign-off) | ff, 1.26 V, 85 C | all bcs | 0.255% |

A sixth run, ss_hbt_bcs (ss, 1.14 V, 0 C, hbt bcs alone), stopped with "timestep too small" at
0.501 us at node clk, before either step. It is the same stop as the conversions', and was not
pursued.

### Cause

The settle runs at ss_cold and ss_res_bcs were repeated by hand with ngspice on a copy of the
deck that `signoff sim` wrote, with the bias lines, J1 and both memory currents of int1 saved and
read at fixed times after PH1 rises for the step up. The table gives each change from its value at
450 ns, when the bench reads the error, to 1 us and to 2.9 us, when the bench reads the final value
(schematic).

| Quantity | ss_cold, 1 us | ss_cold, 2.9 us | ss_res_bcs, 1 us | ss_res_bcs, 2.9 us |
|---|---|---|---|---|
| gate of cell A | +0.117 mV | +0.102 mV | +0.141 mV | +0.001 mV |
| cell A current | +14.6 nA | +12.7 nA | +18.4 nA | +0.1 nA |
| J1 | +8.5 nA | +4.8 nA | +10.8 nA | -9.6 nA |
| cell B current | -0.4 nA | -2.4 nA | -0.4 nA | -3.0 nA |
| VBPJ | -19 uV | -19 uV | -26 uV | -5 uV |
| VBPC | +0.48 mV | +0.87 mV | +0.83 mV | +1.51 mV |
| VNCC | +0.49 mV | +0.84 mV | +0.60 mV | +1.05 mV |

Cell A has not settled at 450 ns at either crossing. At 1 us it has moved by about 0.4% of the
32 mV step in both runs, and it follows J1, whose gate VBPJ drifts by 20 to 26 uV while VNCC and
VBPC recover over microseconds. This is the J line's movement that the note on settling at the
fast corner traces to the kick of the second integrator's DAC cascode on VNCC, and that the
pending row on the J line's stiffness holds. With bcs resistors J1 swings back by 2.9 us, so the
bench's final value nearly equals the 450 ns value and the figure reads small, although cell A is
as far from its state at 1 us. Note that the passing figures at ss_bcs and ss_res_bcs come from
this cancellation, not from faster settling.

### Fix

No small mend was found. The note on settling at the fast corner gives the mend that was tried on
scratch netlists, a smaller memory together with a second DAC cascode that stays in saturation,
which lies in the integrators and the DAC of int2 and is not applied. The crossings were not
rerun with it. Until the J line holds within about 2 nA of J1 after a full-scale step, the
settling row stays open at the crossings as at the sign-off corners.

## What was not run

No conversion, mismatch sample or model run was made at the crossings. The startup bench ran at
each crossing's own temperature only. No crossing of res, cap and hbt against each other beyond
the rows above was run.
