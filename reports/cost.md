# Characterisation cost

These figures come from commit a3953d3, run on 2026-12-20 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 19 | 573 | 625 | 21.2 | 11.2 | 7.2 | 20.8 | 1.9 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 17 | 1551 | 556 | 32.2 | 46.4 | 10.8 | 64.1 | 1.4 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 30.5 | 9.0 | 7.9 | 18.3 | 2.0 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 54.9 | 42.4 | 7.9 | 54.3 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 14 | 364 | 451 | 15.0 | 4.9 | 6.9 | 13.2 | 2.7 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 12 | 881 | 418 | 26.8 | 21.7 | 7.4 | 33.1 | 1.5 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 20 | 641 | 757 | 23.6 | 14.0 | 8.9 | 25.5 | 1.8 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 25 x 30 | 4520 | 600 | 33.3 | 139.3 | 8.0 | 168.6 | 1.2 |

The slew-scale units, one per corner, took 44 s together, and the units above 398 s, 7.4 CPU-minutes in all.
A model load took 6.9 to 10.8 s.

## Against one batch process per point

The same 20 points of sky130_fd_sc_hd__nor3_1 at tt_025C_0v30 ran through one of our workers and
through one `ngspice -b` process per point, which parses the model library again each time. Both
sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the
machine's other cores. These figures come from python -m etacurve.report.speed at commit a3953d3 on 2026-12-20.

| figure | value |
|---|---|
| our worker, with its start and one model load | 9.8 s |
| one batch process per point, summed | 140.8 s |
| ratio | 14.4 |
| model load in our worker | 7.1 s |
| model load in one batch process | 7.1 s |
| largest difference between the sides, delay and transition | 3.2e-07 |

## CI on 2 cores

`make test` ran on 2 cores from a fresh clone, so the first step made the virtual environment.
Each step ends where the next begins.

| step | seconds |
|---|---|
| installed | 51 |
| unit | 265 |
| lib | 343 |
| check | 17 |
| csm | 2421 |
| signoff | 494 |
| all of `make test` | 3591 |

signoff's checks other than faults took 21 s and its faults 94 s.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (15.4 ms plus 3.55 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 2.6 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2700 | 165 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 95 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 540 | 59 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 36 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 61 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 61 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 3240 | 173 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 100 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 2160 | 118 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 69 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 59.9 min |
| projected CI with every cell of the sample, 2 cores | 68.1 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 62 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.

## Current-source models

`etacurve csm` ran 11 screen units (167 s), 18 fit units (1446 s), 59 playback units, one per model, supply and stimulus, and 12 chain units. 4 playback units failed and cut their model. The csm step of `make test` took 2421 s, and signoff's spec rows, which play the delivered models again, 389 s.

| playback units | count | CPU seconds |
|---|---|---|
| glitch cases | 19 | 1006 |
| ramps and exponential edges | 36 | 1543 |
| chains | 6 | 227 |

| fit unit | seconds |
|---|---|
| sky130_fd_sc_hd__a21oi_2 A1, A2 at 125 C (stack-state), fitted at 0v25, 0v27 | 211 |
| sky130_fd_sc_hd__a21oi_2 A1, A2 at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 376 |
| sky130_fd_sc_hd__a21oi_2 B1 at 125 C (two-voltage), fitted at 0v25, 0v27 | 62 |
| sky130_fd_sc_hd__a21oi_2 B1 at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 99 |
| sky130_fd_sc_hd__buf_8 A at 25 C (first stage), fitted at 0v29, 0v31 | 18 |
| sky130_fd_sc_hd__buf_8 A at 25 C (output stage), fitted at 0v29, 0v31 | 19 |
| sky130_fd_sc_hd__inv_1 A at -40 C (two-voltage), fitted at 0v40, 0v45 | 11 |
| sky130_fd_sc_hd__inv_1 A at 125 C (two-voltage), fitted at 0v25, 0v27 | 14 |
| sky130_fd_sc_hd__inv_1 A at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 17 |
| sky130_fd_sc_hd__nor3_1 A, B at -40 C (stack-state), fitted at 0v40, 0v45 | 133 |
| sky130_fd_sc_hd__nor3_1 A, B at 125 C (stack-state), fitted at 0v25, 0v27 | 75 |
| sky130_fd_sc_hd__nor3_1 A, B at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 196 |
| sky130_fd_sc_hd__nor3_1 C at -40 C (two-voltage), fitted at 0v40, 0v45 | 18 |
| sky130_fd_sc_hd__nor3_1 C at 125 C (two-voltage), fitted at 0v25, 0v27 | 21 |
| sky130_fd_sc_hd__nor3_1 C at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 31 |
| sky130_fd_sc_hd__xnor2_1 A at 25 C (output stage), fitted at 0v29, 0v31 | 63 |
| sky130_fd_sc_hd__xnor2_1 A, B at 25 C (first stage), fitted at 0v29, 0v31 | 32 |
| sky130_fd_sc_hd__xnor2_1 B at 25 C (output stage), fitted at 0v29, 0v31 | 51 |

The output stages of xnor2_1 and of mux2i_1's S arc are swept over the related input, the internal net
and the output: a nested DC sweep of the two gates at each output level, and AC on a coarser cube.
These figures come from the run `etacurve csm --whole-sample -j 6 --cache /tmp/ws/build/cache/csm.sqlite --runs /tmp/ws/build/runs --output /tmp/ws/build/csm --pending /tmp/ws/nopending` at commit 9de3d48 on 2026-12-20.

| model | temperature (C) | fitted supplies | DC points | AC points | seconds | seconds per supply |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | -40 | 2 | 36250 | 7986 | 29 | 14.4 |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | -40 | 2 | 36250 | 7986 | 31 | 15.4 |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | -40 | 2 | 36250 | 7986 | 32 | 16.1 |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | -40 | 2 | 36250 | 7986 | 24 | 12.2 |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 25 | 4 | 72500 | 15972 | 46 | 11.6 |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | 25 | 4 | 72500 | 15972 | 43 | 10.7 |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | 25 | 4 | 72500 | 15972 | 55 | 13.8 |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | 25 | 4 | 72500 | 15972 | 45 | 11.2 |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 125 | 2 | 36250 | 7986 | 28 | 14.1 |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | 125 | 2 | 36250 | 7986 | 19 | 9.5 |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | 125 | 2 | 36250 | 7986 | 25 | 12.7 |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | 125 | 2 | 36250 | 7986 | 17 | 8.5 |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | -40 | 2 | 36250 | 7986 | 51 | 25.4 |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | -40 | 2 | 36250 | 7986 | 43 | 21.5 |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 25 | 4 | 72500 | 15972 | 81 | 20.3 |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 25 | 4 | 72500 | 15972 | 67 | 16.7 |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 125 | 2 | 36250 | 7986 | 40 | 19.9 |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 125 | 2 | 36250 | 7986 | 32 | 16.0 |
