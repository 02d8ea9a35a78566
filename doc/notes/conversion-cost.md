# Cost of a conversion

A conversion's CPU time is the device count times the Newton iterations a time point times the
time points. This note keeps the runs that located the cost. Each was made on the first cut's
netlists at typical and 30 C with `method=gear reltol=1e-3 itl4=100` and `rusage` after the
transient, through scratch configurations that are not kept.

## Where the time points go

The first 20 us of a conversion took 50,023 Newton iterations over 8,710 accepted and 3,203
rejected time points, about 2.5 ms of device evaluation an iteration. Sorted by their place in the
clock cycle, the time points of cycles 6 to 9 gather at the two clock edges: about 190 in the
40 ns after each edge, and about 200 more in between, where the step never grew past 5 ns. A deck
that holds an XSPICE code model runs with the truncation tolerance at 1, which keeps the step
that small. With `set xtrtol=7` the same 20 us took 29,721 iterations over 3,819 accepted and 1,294
rejected points. The step between the edges then grew to 16 ns, and the edges kept about 65
points each, but each point took 7.8 iterations.

| Run | Iterations a cycle | Accepted points a cycle | Rejected points a cycle |
|---|---|---|---|
| whole sensor, truncation tolerance 1 | 2,500 | 436 | 160 |
| whole sensor, `xtrtol=7` | 1,486 | 191 | 65 |
| clock generator alone | 1,058 | 171 | 62 |
| clock generator alone, `method=trap` | 542 | 107 | 17 |
| four kit inverters driven by the clock pin | 315 | 89 | 12 |

The clock generator alone costs two thirds of the whole sensor's iterations at `xtrtol=7`. Its
RC delays leave exponential tails that hold the step near a few ns for about 150 ns after each
edge, and its phase gates and window latch switch in sequence. `method=trap` halves its cost but
stopped the whole sensor at 4.5 us with "timestep too small", so the project keeps `gear`.
Tightening or loosening `vntol`, `abstol` and `itl4` changed the clock generator's count by less
than 1%.
