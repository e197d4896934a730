# Characterisation cost

These figures come from commit 4a8a5ac, run on 2026-12-20 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 19 | 573 | 625 | 14.1 | 7.4 | 7.8 | 17.1 | 2.3 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 17 | 1551 | 556 | 28.1 | 40.6 | 7.8 | 54.8 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 21.6 | 6.3 | 6.9 | 14.5 | 2.3 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 40.2 | 31.0 | 7.7 | 41.9 | 1.4 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 14 | 364 | 451 | 15.2 | 5.0 | 10.1 | 17.0 | 3.4 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 12 | 881 | 418 | 26.1 | 21.2 | 10.9 | 36.8 | 1.7 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 20 | 641 | 757 | 20.0 | 11.9 | 10.0 | 24.6 | 2.1 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 25 x 30 | 4520 | 600 | 30.3 | 126.9 | 9.7 | 157.8 | 1.2 |

The slew-scale units, one per corner, took 43 s together, and the units above 364 s, 6.8 CPU-minutes in all.
A model load took 6.9 to 10.9 s.

## Against one batch process per point

The same 20 points of sky130_fd_sc_hd__nor3_1 at tt_025C_0v30 ran through one of our workers and
through one `ngspice -b` process per point, which parses the model library again each time. Both
sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the
machine's other cores. These figures come from `python -m etacurve.report.speed` at commit 4a8a5ac on 2026-12-20.

| figure | value |
|---|---|
| our worker, with its start and one model load | 14.4 s |
| one batch process per point, summed | 156.9 s |
| ratio | 10.9 |
| model load in our worker | 10.4 s |
| model load in one batch process | 8.0 s |
| largest difference between the sides, delay and transition | 3.2e-07 |

## CI on 2 cores

`make test` ran on 2 cores from a fresh clone, so the first step made the virtual environment.
Each step ends where the next begins.

| step | seconds |
|---|---|
| installed | 46 |
| unit | 165 |
| lib | 315 |
| check | 12 |
| csm | 579 |
| signoff | 271 |
| all of `make test` | 1388 |

signoff's checks other than faults took 21 s and its faults 97 s.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (11.0 ms plus 3.36 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 2.6 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2700 | 148 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 86 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 540 | 55 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 34 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 57 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 57 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 3240 | 153 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 89 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 2160 | 105 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 62 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 23.1 min |
| projected CI with every cell of the sample, 2 cores | 30.6 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 56 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.

## Current-source models

`etacurve csm` ran 6 screen units (87 s), 9 fit units (444 s) and 20 playback units, one per model and supply. The 16 that played took 498 s; 4 failed at their operating point and were cut. The csm step of `make test` took 579 s, and signoff's spec rows, which play the delivered models again, 162 s.

| fit unit | seconds |
|---|---|
| sky130_fd_sc_hd__inv_1 A at -40 C (two-voltage), fitted at 0v40, 0v45 | 12 |
| sky130_fd_sc_hd__inv_1 A at 125 C (two-voltage), fitted at 0v25, 0v27 | 13 |
| sky130_fd_sc_hd__inv_1 A at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 16 |
| sky130_fd_sc_hd__nor3_1 A, B at -40 C (stack-state), fitted at 0v40, 0v45 | 124 |
| sky130_fd_sc_hd__nor3_1 A, B at 125 C (stack-state), fitted at 0v25, 0v27 | 66 |
| sky130_fd_sc_hd__nor3_1 A, B at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 162 |
| sky130_fd_sc_hd__nor3_1 C at -40 C (two-voltage), fitted at 0v40, 0v45 | 17 |
| sky130_fd_sc_hd__nor3_1 C at 125 C (two-voltage), fitted at 0v25, 0v27 | 15 |
| sky130_fd_sc_hd__nor3_1 C at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 19 |
