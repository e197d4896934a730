# Characterisation cost

These figures come from commit 4931082, run on 2026-12-21 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 17 | 512 | 575 | 24.3 | 11.4 | 12.4 | 26.7 | 2.3 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 16 | 1460 | 556 | 46.6 | 63.4 | 12.4 | 86.2 | 1.4 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 31.7 | 9.3 | 12.5 | 23.5 | 2.5 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 66.7 | 51.5 | 12.2 | 69.2 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 15 | 390 | 483 | 18.2 | 6.4 | 13.3 | 22.0 | 3.4 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 13 | 953 | 429 | 37.7 | 33.1 | 13.1 | 53.1 | 1.6 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 18 | 577 | 715 | 27.8 | 14.9 | 11.2 | 29.2 | 2.0 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 27 x 31 | 5042 | 606 | 49.4 | 231.7 | 11.4 | 278.8 | 1.2 |

The slew-scale units, one per corner, took 55 s together, and the units above 589 s, 10.7 CPU-minutes in all.
A model load took 11.2 to 13.3 s.

## Against one batch process per point

The same 20 points of sky130_fd_sc_hd__nor3_1 at tt_025C_0v30 ran through one of our workers and
through one `ngspice -b` process per point, which parses the model library again each time. Both
sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the
machine's other cores. These figures come from python -m etacurve.report.speed at commit 74cd3d3 on 2026-12-20.

| figure | value |
|---|---|
| our worker, with its start and one model load | 11.7 s |
| one batch process per point, summed | 138.1 s |
| ratio | 11.8 |
| model load in our worker | 8.2 s |
| model load in one batch process | 7.1 s |
| largest difference between the sides, delay and transition | 3.2e-07 |

## CI on 2 cores

`make test` ran on 2 cores from a fresh clone, so the first step made the virtual environment.
Each step ends where the next begins.

| step | seconds |
|---|---|
| installed | 71 |
| unit | 310 |
| lib | 342 |
| check | 21 |
| lut | 174 |
| csm | 2616 |
| signoff | 686 |
| all of `make test` | 4220 |

signoff's checks other than faults took 28 s and its faults 132 s.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (13.2 ms plus 6.15 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 3.5 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2400 | 221 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 143 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 480 | 84 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 57 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 96 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 96 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 2880 | 227 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 147 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 1920 | 156 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 102 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 70.3 min |
| projected CI with every cell of the sample, 2 cores | 82.0 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 88 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.

## Device tables

A unit is one sweep kind of one device at every temperature, in one model load. The currents come
from one nested DC sweep per temperature and the capacitances from one AC run per row of Vgs.

| device | sweep | points per temperature | temperatures | simulated | model load (s) | sweeps (s) | unit (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8__w650_l150 | capacitances | 21025 | 3 | 3 | 13.3 | 54.2 | 68.0 |
| sky130_fd_pr__nfet_01v8__w650_l150 | currents | 21025 | 3 | 3 | 7.8 | 1.7 | 9.7 |
| sky130_fd_pr__pfet_01v8_hvt__w1000_l150 | capacitances | 21025 | 3 | 3 | 11.0 | 48.4 | 59.9 |
| sky130_fd_pr__pfet_01v8_hvt__w1000_l150 | currents | 21025 | 3 | 3 | 12.8 | 1.9 | 14.9 |
| sky130_fd_pr__nfet_g5v0d10v5__w1000_l500 | capacitances | 33124 | 3 | 3 | 14.2 | 96.1 | 110.8 |
| sky130_fd_pr__nfet_g5v0d10v5__w1000_l500 | currents | 33124 | 3 | 3 | 7.4 | 2.8 | 10.4 |

The units took 274 CPU-seconds, 205 of them in the sweeps. The lut step of `make test`,
with `etacurve check lut`, took 174 s.

## Current-source models

`etacurve csm` ran 10 screen units (164 s), 15 fit units (1631 s), 51 playback units, one per model, supply and stimulus, and 12 chain units. 4 playback units failed and cut their model. The csm step of `make test` took 2616 s, and signoff's spec rows, which play the delivered models again, 540 s.

| playback units | count | CPU seconds |
|---|---|---|
| glitch cases | 15 | 985 |
| ramps and exponential edges | 32 | 1519 |
| chains | 6 | 338 |

| fit unit | seconds |
|---|---|
| sky130_fd_sc_hd__a21oi_2 A1, A2 at 125 C (stack-state), fitted at 0v25, 0v27 | 225 |
| sky130_fd_sc_hd__a21oi_2 A1, A2 at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 437 |
| sky130_fd_sc_hd__a21oi_2 B1 at 125 C (two-voltage), fitted at 0v25, 0v27 | 65 |
| sky130_fd_sc_hd__a21oi_2 B1 at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 130 |
| sky130_fd_sc_hd__buf_8 A at 25 C (first stage), fitted at 0v29, 0v31 | 23 |
| sky130_fd_sc_hd__buf_8 A at 25 C (output stage), fitted at 0v29, 0v31 | 30 |
| sky130_fd_sc_hd__inv_1 A at -40 C (two-voltage), fitted at 0v40, 0v45 | 16 |
| sky130_fd_sc_hd__inv_1 A at 125 C (two-voltage), fitted at 0v25, 0v27 | 15 |
| sky130_fd_sc_hd__inv_1 A at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 21 |
| sky130_fd_sc_hd__nor3_1 A, B at -40 C (stack-state), fitted at 0v40, 0v45 | 207 |
| sky130_fd_sc_hd__nor3_1 A, B at 125 C (stack-state), fitted at 0v25, 0v27 | 110 |
| sky130_fd_sc_hd__nor3_1 A, B at 25 C (stack-state), fitted at 0v29, 0v31, 0v85, 0v90 | 276 |
| sky130_fd_sc_hd__nor3_1 C at -40 C (two-voltage), fitted at 0v40, 0v45 | 23 |
| sky130_fd_sc_hd__nor3_1 C at 125 C (two-voltage), fitted at 0v25, 0v27 | 22 |
| sky130_fd_sc_hd__nor3_1 C at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 33 |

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
