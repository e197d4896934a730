# Characterisation cost

These figures come from commit 1acd6cc, run on 2026-12-19 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 19 | 573 | 625 | 14.3 | 7.5 | 8.0 | 17.5 | 2.3 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 17 | 1551 | 556 | 27.1 | 39.2 | 7.9 | 53.4 | 1.4 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 23.8 | 7.0 | 8.3 | 16.6 | 2.4 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 42.5 | 32.9 | 8.0 | 44.2 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 14 | 364 | 451 | 9.4 | 3.0 | 6.9 | 11.2 | 3.7 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 12 | 881 | 418 | 18.1 | 14.7 | 6.5 | 24.6 | 1.7 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 20 | 641 | 757 | 15.4 | 9.1 | 7.1 | 18.1 | 2.0 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 25 x 30 | 4520 | 600 | 23.9 | 100.2 | 7.0 | 122.9 | 1.2 |

The slew-scale units, one per corner, took 36 s together, and the units above 309 s, 5.7 CPU-minutes in all.
A model load took 6.5 to 8.3 s.

## Against one batch process per point

The same 20 points of sky130_fd_sc_hd__nor3_1 at tt_025C_0v30 ran through one of our workers and
through one `ngspice -b` process per point, which parses the model library again each time. Both
sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the
machine's other cores. These figures come from `python -m etacurve.report.speed` at commit 2c0b136 on 2026-12-19.

| figure | value |
|---|---|
| our worker, with its start and one model load | 17.1 s |
| one batch process per point, summed | 181.8 s |
| ratio | 10.6 |
| model load in our worker | 12.8 s |
| model load in one batch process | 9.1 s |
| largest difference between the sides, delay and transition | 3.2e-07 |

## CI on 2 cores

`make test` ran on 2 cores from a fresh clone, so the first step made the virtual environment.
Each step ends where the next begins.

| step | seconds |
|---|---|
| installed | 36 |
| unit | 91 |
| lib | 263 |
| check | 11 |
| signoff | 86 |
| all of `make test` | 487 |

signoff's checks other than faults took 17 s and its faults 77 s.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (9.6 ms plus 3.05 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 2.1 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2700 | 132 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 77 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 540 | 49 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 30 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 51 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 51 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 3240 | 137 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 80 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 2160 | 94 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 56 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 8.1 min |
| projected CI with every cell of the sample, 2 cores | 14.8 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 49 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.
