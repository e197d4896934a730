# Characterisation cost

These figures come from commit 48c0f66, run on 2026-12-21 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 17 | 512 | 575 | 20.3 | 9.5 | 10.3 | 22.2 | 2.3 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 16 | 1460 | 556 | 37.3 | 50.8 | 9.6 | 68.2 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 27.7 | 8.1 | 9.6 | 19.2 | 2.4 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 59.1 | 45.7 | 9.2 | 59.6 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 15 | 390 | 483 | 15.8 | 5.5 | 9.8 | 17.3 | 3.1 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 13 | 953 | 429 | 29.7 | 26.2 | 8.3 | 39.3 | 1.5 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 18 | 577 | 715 | 23.6 | 12.6 | 10.1 | 25.1 | 2.0 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 27 x 31 | 5042 | 606 | 41.1 | 192.7 | 9.1 | 230.2 | 1.2 |

The slew-scale units, one per corner, took 44 s together, and the units above 481 s, 8.8 CPU-minutes in all.
A model load took 8.3 to 10.3 s.

## Against one batch process per point

The same 20 points of sky130_fd_sc_hd__nor3_1 at tt_025C_0v30 ran through one of our workers and
through one `ngspice -b` process per point, which parses the model library again each time. Both
sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the
machine's other cores. These figures come from python -m etacurve.report.speed at commit 07f1b22 on 2026-12-21.

| figure | value |
|---|---|
| our worker, with its start and one model load | 13.8 s |
| one batch process per point, summed | 151.8 s |
| ratio | 11.0 |
| model load in our worker | 10.1 s |
| model load in one batch process | 7.6 s |
| largest difference between the sides, delay and transition | 3.2e-07 |

## CI on 2 cores

`make test` ran on 2 cores from a fresh clone, so the first step made the virtual environment.
Each step ends where the next begins.

| step | seconds |
|---|---|
| installed | 54 |
| unit | 177 |
| lib | 282 |
| check | 14 |
| lut | 146 |
| csm | 2600 |
| signoff | 1053 |
| all of `make test` | 4326 |

signoff's checks other than faults took 27 s and its faults 133 s.

## Against the plan's budget

Each row is a budget step of the plan's "CI and budgets", measured on the run above. The last column
adds the parts not built yet: the Liberty cells of the sample, priced as in the projection below, and
the counter's step at its budget.

| step on 2 cores | budget (min) | measured (min) | over budget (min) | with the parts not built yet (min) |
|---|---|---|---|---|
| install | 1 | 0.9 | -0.1 | 0.9 |
| unit tests | 3 | 3.0 | -0.0 | 3.0 |
| sample characterisation and the between-points check | 12 | 4.9 | -7.1 | 14.0 |
| device tables of three devices and their check | 3 | 2.4 | -0.6 | 2.4 |
| CSM fits, playback, glitch cases and chains of the CI sample | 15 | 43.3 | +28.3 | 43.3 |
| counter, STA, SDF and path runs | 4 | not built | not built | 4.0 |
| signoff run on every configuration, with its faults | 10 | 17.6 | +7.6 | 18.1 |
| total | 50 | 72.1 | +22.1 | 85.7 |

The specification gives CI 60 minutes, and the plan's budget is 50.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (11.9 ms plus 4.99 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 3.4 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2400 | 182 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 117 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 480 | 68 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 46 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 78 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 78 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 2880 | 187 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 121 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 1920 | 128 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 84 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 72.1 min |
| projected CI with every cell of the sample, 2 cores | 81.7 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 72 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.

## Device tables

A unit is one sweep kind of one device at every temperature, in one model load. The currents come
from one nested DC sweep per temperature and the capacitances from one AC run per row of Vgs.

| device | sweep | points per temperature | temperatures | simulated | model load (s) | sweeps (s) | unit (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8__w650_l150 | capacitances | 21025 | 3 | 3 | 10.6 | 44.6 | 55.7 |
| sky130_fd_pr__nfet_01v8__w650_l150 | currents | 21025 | 3 | 3 | 7.2 | 2.1 | 9.4 |
| sky130_fd_pr__pfet_01v8_hvt__w1000_l150 | capacitances | 21025 | 3 | 3 | 9.7 | 42.6 | 52.7 |
| sky130_fd_pr__pfet_01v8_hvt__w1000_l150 | currents | 21025 | 3 | 3 | 7.3 | 2.7 | 10.2 |
| sky130_fd_pr__nfet_g5v0d10v5__w1000_l500 | capacitances | 33124 | 3 | 3 | 8.8 | 82.8 | 92.2 |
| sky130_fd_pr__nfet_g5v0d10v5__w1000_l500 | currents | 33124 | 3 | 3 | 9.7 | 3.6 | 13.5 |

The units took 234 CPU-seconds, 178 of them in the sweeps. The lut step of `make test`,
with `etacurve check lut`, took 146 s.

## Current-source models

`etacurve csm` ran 10 screen units (160 s), 31 fit units (744 s), 51 playback units, one per model, supply and stimulus, and 12 chain units. 0 playback units failed and cut their model. The csm step of `make test` took 2600 s, and signoff's spec rows, which play the delivered models again, 906 s.

| playback units | count | CPU seconds |
|---|---|---|
| glitch cases | 19 | 910 |
| ramps and exponential edges | 32 | 1728 |
| chains | 11 | 942 |
| zero-crossing searches, one per cell and supply | 12 | 192 |

| fit unit | seconds |
|---|---|
| sky130_fd_sc_hd__a21oi_2 B1 at 125 C (two-voltage), fitted at 0v25, 0v27 | 42 |
| sky130_fd_sc_hd__a21oi_2 B1 at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 76 |
| sky130_fd_sc_hd__a21oi_2 X0, X9 over gate, second at 25, 125 C, 6 supplies | 19 |
| sky130_fd_sc_hd__a21oi_2 X0, X9 over second at 25, 125 C, 6 supplies | 11 |
| sky130_fd_sc_hd__a21oi_2 X1, X6 over gate, second at 25, 125 C, 6 supplies | 24 |
| sky130_fd_sc_hd__a21oi_2 X1, X6 over second at 25, 125 C, 6 supplies | 9 |
| sky130_fd_sc_hd__a21oi_2 X10, X11 over first, second at 25, 125 C, 6 supplies | 24 |
| sky130_fd_sc_hd__a21oi_2 X10, X11 over gate, first, second at 25, 125 C, 6 supplies | 43 |
| sky130_fd_sc_hd__a21oi_2 X2, X3 over gate, second at 25, 125 C, 6 supplies | 26 |
| sky130_fd_sc_hd__a21oi_2 X2, X3 over second at 25, 125 C, 6 supplies | 11 |
| sky130_fd_sc_hd__a21oi_2 X4, X7 over first, second at 25, 125 C, 6 supplies | 20 |
| sky130_fd_sc_hd__a21oi_2 X4, X7 over gate, first, second at 25, 125 C, 6 supplies | 55 |
| sky130_fd_sc_hd__a21oi_2 X5, X8 over gate, second at 25, 125 C, 6 supplies | 23 |
| sky130_fd_sc_hd__a21oi_2 X5, X8 over second at 25, 125 C, 6 supplies | 7 |
| sky130_fd_sc_hd__buf_8 A at 25 C (first stage), fitted at 0v29, 0v31 | 18 |
| sky130_fd_sc_hd__buf_8 A at 25 C (output stage), fitted at 0v29, 0v31 | 23 |
| sky130_fd_sc_hd__inv_1 A at -40 C (two-voltage), fitted at 0v40, 0v45 | 15 |
| sky130_fd_sc_hd__inv_1 A at 125 C (two-voltage), fitted at 0v25, 0v27 | 15 |
| sky130_fd_sc_hd__inv_1 A at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 19 |
| sky130_fd_sc_hd__nor3_1 X0 over gate, second at -40, 25, 125 C, 8 supplies | 23 |
| sky130_fd_sc_hd__nor3_1 X0 over second at -40, 25, 125 C, 8 supplies | 11 |
| sky130_fd_sc_hd__nor3_1 X1 over gate, second at -40, 25, 125 C, 8 supplies | 23 |
| sky130_fd_sc_hd__nor3_1 X1 over second at -40, 25, 125 C, 8 supplies | 8 |
| sky130_fd_sc_hd__nor3_1 X2 over gate, second at -40, 25, 125 C, 8 supplies | 23 |
| sky130_fd_sc_hd__nor3_1 X2 over second at -40, 25, 125 C, 8 supplies | 9 |
| sky130_fd_sc_hd__nor3_1 X3 over gate, second at -40, 25, 125 C, 8 supplies | 17 |
| sky130_fd_sc_hd__nor3_1 X3 over second at -40, 25, 125 C, 8 supplies | 9 |
| sky130_fd_sc_hd__nor3_1 X4 over first, second at -40, 25, 125 C, 8 supplies | 26 |
| sky130_fd_sc_hd__nor3_1 X4 over gate, first, second at -40, 25, 125 C, 8 supplies | 48 |
| sky130_fd_sc_hd__nor3_1 X5 over first, second at -40, 25, 125 C, 8 supplies | 17 |
| sky130_fd_sc_hd__nor3_1 X5 over gate, first, second at -40, 25, 125 C, 8 supplies | 47 |

The device-state models' groups ran as 24 units of their own, each loading the models once for every temperature (535 s with the loads, within the fit units above). Each model's groups took these seconds of ngspice runs at its fitted supplies, a group that two models share counted in both:

| model | temperature | seconds |
|---|---|---|
| a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 125 C | 18.5 |
| a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 25 C | 42.4 |
| a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 125 C | 16.9 |
| a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 35.6 |
| a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 125 C | 23.1 |
| a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 49.9 |
| nor3_1__A_Y_negative_unate__B_0_C_0 | -40 C | 12.9 |
| nor3_1__A_Y_negative_unate__B_0_C_0 | 125 C | 12.7 |
| nor3_1__A_Y_negative_unate__B_0_C_0 | 25 C | 27.0 |
| nor3_1__B_Y_negative_unate__A_0_C_0 | -40 C | 16.3 |
| nor3_1__B_Y_negative_unate__A_0_C_0 | 125 C | 17.1 |
| nor3_1__B_Y_negative_unate__A_0_C_0 | 25 C | 36.4 |
| nor3_1__C_Y_negative_unate__A_0_B_0 | -40 C | 15.0 |
| nor3_1__C_Y_negative_unate__A_0_B_0 | 125 C | 16.1 |
| nor3_1__C_Y_negative_unate__A_0_B_0 | 25 C | 32.7 |

The output stages of xnor2_1 and of mux2i_1's S arc are swept over the related input, the internal net
and the output: a nested DC sweep of the two gates at each output level, and AC on a coarser cube.
These figures come from the run `etacurve csm --whole-sample -j 6 --cache /tmp/ws/build/cache/csm.sqlite --runs /tmp/ws/build/runs --output /tmp/ws/build/csm --pending /tmp/ws/nopending` at commit dd29e8c on 2026-12-21.

| model | temperature (C) | fitted supplies | DC points | AC points | seconds | seconds per supply |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | -40 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | -40 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | -40 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | -40 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 25 | 4 | 72500 | 15972 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | 25 | 4 | 72500 | 15972 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | 25 | 4 | 72500 | 15972 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | 25 | 4 | 72500 | 15972 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 125 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | 125 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | 125 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | 125 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | -40 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | -40 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 25 | 4 | 72500 | 15972 | 0 | 0.0 |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 25 | 4 | 72500 | 15972 | 0 | 0.0 |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 125 | 2 | 36250 | 7986 | 0 | 0.0 |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 125 | 2 | 36250 | 7986 | 0 | 0.0 |
