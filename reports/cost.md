# Characterisation cost

These figures come from commit 2688a06, run on 2026-12-20 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 19 | 573 | 625 | 13.4 | 7.2 | 5.0 | 13.4 | 1.9 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 17 | 1551 | 556 | 23.5 | 34.2 | 5.8 | 45.1 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 16.8 | 4.9 | 5.1 | 10.8 | 2.2 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 33.2 | 25.7 | 4.6 | 32.8 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 14 | 364 | 451 | 10.1 | 3.3 | 5.9 | 10.2 | 3.1 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 12 | 881 | 418 | 18.8 | 15.4 | 6.1 | 24.6 | 1.6 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 20 | 641 | 757 | 14.5 | 8.7 | 7.8 | 18.3 | 2.1 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 25 x 30 | 4520 | 600 | 26.3 | 111.2 | 5.7 | 134.2 | 1.2 |

The slew-scale units, one per corner, took 25 s together, and the units above 289 s, 5.2 CPU-minutes in all.
A model load took 4.6 to 7.8 s.

## Against one batch process per point

The same 20 points of sky130_fd_sc_hd__nor3_1 at tt_025C_0v30 ran through one of our workers and
through one `ngspice -b` process per point, which parses the model library again each time. Both
sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the
machine's other cores. These figures come from python -m etacurve.report.speed at commit 2688a06 on 2026-12-20.

| figure | value |
|---|---|
| our worker, with its start and one model load | 10.6 s |
| one batch process per point, summed | 127.7 s |
| ratio | 12.0 |
| model load in our worker | 7.7 s |
| model load in one batch process | 6.2 s |
| largest difference between the sides, delay and transition | 3.2e-07 |

## CI on 2 cores

`make test` ran on 2 cores from a fresh clone, so the first step made the virtual environment.
Each step ends where the next begins.

| step | seconds |
|---|---|
| installed | 58 |
| unit | 220 |
| lib | 250 |
| check | 10 |
| csm | 1504 |
| signoff | 389 |
| all of `make test` | 2431 |

signoff's checks other than faults took 15 s and its faults 58 s.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (7.8 ms plus 2.95 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 1.8 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2700 | 122 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 71 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 540 | 45 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 28 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 47 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 47 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 3240 | 127 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 73 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 2160 | 86 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 50 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 40.5 min |
| projected CI with every cell of the sample, 2 cores | 46.6 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 45 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.

## Current-source models

`etacurve csm` ran 9 screen units (77 s), 13 fit units (740 s), 58 playback units, one per model, supply and stimulus, and 15 chain units. 4 playback units failed and cut their model. The csm step of `make test` took 1504 s, and signoff's spec rows, which play the delivered models again, 324 s.

| playback units | count | CPU seconds |
|---|---|---|
| ramps and exponential edges | 40 | 1152 |
| glitch cases | 14 | 524 |
| chains | 6 | 206 |

| fit unit | seconds |
|---|---|
| sky130_fd_sc_hd__a21oi_2 A1, A2 at 125 C (stack-state), fitted at 0v25, 0v27 | 104 |
| sky130_fd_sc_hd__a21oi_2 A1, A2 at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 214 |
| sky130_fd_sc_hd__a21oi_2 B1 at 125 C (two-voltage), fitted at 0v25, 0v27 | 26 |
| sky130_fd_sc_hd__a21oi_2 B1 at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 50 |
| sky130_fd_sc_hd__inv_1 A at -40 C (two-voltage), fitted at 0v40, 0v45 | 7 |
| sky130_fd_sc_hd__inv_1 A at 125 C (two-voltage), fitted at 0v25, 0v27 | 6 |
| sky130_fd_sc_hd__inv_1 A at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 9 |
| sky130_fd_sc_hd__nor3_1 A, B at -40 C (stack-state), fitted at 0v40, 0v45 | 90 |
| sky130_fd_sc_hd__nor3_1 A, B at 125 C (stack-state), fitted at 0v25, 0v27 | 57 |
| sky130_fd_sc_hd__nor3_1 A, B at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 139 |
| sky130_fd_sc_hd__nor3_1 C at -40 C (two-voltage), fitted at 0v40, 0v45 | 10 |
| sky130_fd_sc_hd__nor3_1 C at 125 C (two-voltage), fitted at 0v25, 0v27 | 10 |
| sky130_fd_sc_hd__nor3_1 C at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 19 |
