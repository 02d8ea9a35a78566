# Trim taps at low supply

The trim table w(k)/w(32) comes from operating points at 1.2 V, and the trim bench's error rows
also convert at 1.2 V. At 0 C and 1.14 V the lowest tap puts the whole of R2 above VBE, and the
vber mirror has the least headroom there. The trim bench therefore measures w I_C at the two code
ends at that crossing, and converts after trim at the two crossings of supply and temperature.

## Taps at low supply

After its 128 tap points at 25 C and 35 C, the taps deck visits codes 0 and 63 at 0 C, once at
1.2 V and once at 1.14 V. Each point sets the code and the supply by `alterparam` before `reset`
and the temperature after it. The supply points come last, because a supply set by `alterparam`
holds through every later `reset`. w I_C is read through the cascoded NMOS unit copy into 0.5 V,
as DAC1 copies it.

| Figure | Meaning |
|---|---|
| `supply_change_code0_pct` | change of w I_C at code 0 and 0 C from 1.2 V to 1.14 V, in percent of its value at 1.2 V |
| `supply_change_code63_pct` | the same at code 63 |

No row judges these figures. They show how far the table, taken at 1.2 V, holds at the low end
of the supply range. A trim step is about 0.22 % of w.

## Results

The figures come from the schematics with junction areas and estimated wire loads, at 1.2 V in
the header and each corner's process, resistor, capacitor and bipolar sections. They were made by
the taps deck alone. `scripts/trim_bench.tcl -run taps` runs the taps deck, prints its figures
and stops before the first conversion. It was run through a copy of `signoff/aubsit.toml` under
`build/` whose trim command adds `-run taps`, one corner at a time:

    signoff sim build/trimx/taps.toml trim --corner tt -j 1 --out build/trimx/tt
    signoff sim build/trimx/taps.toml trim --corner slow -j 1 --out build/trimx/slow
    signoff sim build/trimx/taps.toml trim --corner fast --samples 0 -j 1 --out build/trimx/fast

| Corner | w I_C at code 0, 1.2 V | at 1.14 V | change | w I_C at code 63, 1.2 V | at 1.14 V | change |
|---|---|---|---|---|---|---|
| tt | 2.72600 uA | 2.72550 uA | -0.0185 % | 3.13606 uA | 3.13590 uA | -0.0051 % |
| slow | 2.41227 uA | 2.41179 uA | -0.0196 % | 2.77916 uA | 2.77896 uA | -0.0071 % |
| fast | 3.17507 uA | 3.17444 uA | -0.0197 % | 3.64385 uA | 3.64365 uA | -0.0055 % |

The same runs at tt and slow also covered the five fixed-seed mismatch samples of the trim rows.

| Samples | change at code 0 | change at code 63 |
|---|---|---|
| tt, seeds 1 to 5 | -0.0235 % to +0.0062 % | -0.0105 % to +0.0247 % |
| slow, seeds 1 to 5 | -0.0523 % to +0.0164 % | -0.0202 % to +0.0344 % |

I_P moved by at most 0.016 % between the two supplies at the corners and 0.029 % on the
samples, from the same logs (`taps/run.log` of each run). The largest change of
w I_C, 0.052 % on a slow sample, is about a quarter of a trim step, or about 0.1 C through
d ln(I_P/I_C)/dT of about 5.6e-3 per K. The vber mirror therefore keeps its headroom at both
code ends at 0 C and 1.14 V, and the table taken at 1.2 V holds there.

The step and range figures of the same runs equal those of the taps deck in the last CI run, so
the supply points at the end of the deck leave the tap points unchanged.

| Corner | `step_c` | `range_code0_c` | `range_code63_c` |
|---|---|---|---|
| tt | 0.3954 C | 12.516 C | -12.133 C |
| slow | 0.4147 C | 12.769 C | -12.363 C |
| fast | 0.3907 C | 12.234 C | -11.884 C |

## Conversions at the crossings

After the three conversions at 0, 30 and 85 C at 1.2 V, the bench converts at the chosen code at
0 C and 1.14 V and at 85 C and 1.26 V. Each of these decks differs from the others only in its
control block, which adds `alterparam vdd` before `reset`, so every conversion of a run keeps the
same mismatch draw. With the crossings a trim run holds six conversions, which CI's count of 62
conversions already includes. They are reached only after the four earlier conversions complete,
so they add no time to runs that stop earlier.

| Figure | Meaning |
|---|---|
| `reading_0_low`, `reading_85_high` | readings at 0 C and 1.14 V and at 85 C and 1.26 V |
| `error_0_low_c`, `error_85_high_c` | their errors |
| `error_crossings_c` | the larger magnitude of the two errors, judged by the project's own row `error_crossings` against 2.5 C |

`error_crossings_c` is printed only when both conversions have completed and given a whole
reading. A conversion that stops, prints no reading or prints a garbled one makes the bench exit
with 1. No figure exists yet, because every conversion of the sensor stops with "timestep too
small", so the bench fails with its first conversion and never reaches the crossings (see the
note "Conversion stops: Newton iterates without limiting"). The row stands in the pending list for
that reason.

## Tests

`tests/trim/taps.test` checks the supply points, their control block, their parsing and the
change at each code end, in both orders of size and sign. `tests/trim/bench.test` runs the bench
on stand-ins.

| Stand-in | What it gives |
|---|---|
| `trim_taps_stub.cir` | w I_C changes by -0.6 % at code 0 and -1.2 % at code 63 at 0 C and 1.14 V |
| `trim_conversion_body.cir` | the ideal reading of the stand-in design, included by the stand-ins below |
| `trim_conversion_cold_worst.cir` | readings 30 codes low at 1.14 V and 10 codes high at 1.26 V |
| `trim_conversion_hot_worst.cir` | readings 10 codes low at 1.14 V and 30 codes high at 1.26 V |
| `trim_conversion_crossing_stop.cir` | a transient that stops with "timestep too small" at 1.14 V |
| `trim_conversion_crossing_missing.cir` | no reading at 1.26 V |
| `trim_conversion_crossing_garbled.cir` | a reading half a code off a whole number at 1.26 V |

Run them with `tclsh tests/trim/all.tcl`.
