# Characterisation cost

These figures come from commit dd1806a, run on 2026-12-21 with `taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run, in a clean clone`.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every transient
of the cell's arcs, side states and table points. The table is the kit's index with the points
of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.

| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) | model load (s) | unit (s) | unit over analysis |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 15 x 17 | 512 | 575 | 21.8 | 10.3 | 10.5 | 23.4 | 2.3 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 15 x 16 | 1460 | 556 | 41.7 | 57.0 | 11.7 | 76.6 | 1.3 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 9 x 17 | 310 | 796 | 27.2 | 8.0 | 10.4 | 19.6 | 2.5 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 10 x 13 | 804 | 641 | 62.3 | 48.1 | 12.0 | 65.5 | 1.4 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 13 x 15 | 390 | 483 | 17.6 | 6.2 | 11.2 | 19.3 | 3.1 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 12 x 13 | 953 | 429 | 30.6 | 26.8 | 7.3 | 39.6 | 1.5 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 16 x 18 | 577 | 715 | 28.8 | 15.4 | 13.6 | 32.7 | 2.1 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 27 x 31 | 5042 | 606 | 44.4 | 207.7 | 12.3 | 251.6 | 1.2 |

The slew-scale units, one per corner, took 56 s together, and the units above 528 s, 9.7 CPU-minutes in all.
A model load took 7.3 to 13.6 s.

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
| installed | 77 |
| unit | 322 |
| lib | 311 |
| check | 15 |
| lut | 150 |
| csm | 3120 |
| signoff | 1567 |
| all of `make test` | 5562 |

signoff's checks other than faults took 31 s and its faults 151 s.

## Projection

We price each cell of the sample not built yet by its transients, with a time per transient that grows
with the transistors (13.4 ms plus 5.21 ms per transistor, fitted to the
measured units), a table the mean size of the measured cells' at that corner, and one model load.
dfxtp_1 gets 520 runs per corner. signoff's checks are priced at 3.8 s per cell and corner, as measured.

| cell | corner | transistors | transients | projected CPU time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_0v30 | 12 | 2400 | 194 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 12 | 1500 | 125 |
| sky130_fd_sc_hd__buf_8 | tt_025C_0v30 | 22 | 480 | 73 |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 22 | 300 | 50 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_0v30 | 24 | 520 | 83 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 24 | 520 | 83 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_0v30 | 10 | 2880 | 200 |
| sky130_fd_sc_hd__mux2i_1 | tt_025C_1v80 | 10 | 1800 | 129 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_0v30 | 10 | 1920 | 137 |
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 10 | 1200 | 90 |

| figure | value |
|---|---|
| measured `make test`, 2 cores | 92.7 min |
| projected CI with every cell of the sample, 2 cores | 103.0 min |
| projected whole grid of 51 corners with all 7 cells, 8 cores | 77 min |

The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,
to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid
figure prices every corner as the mean of the measured corners, with the same number of added
points.

## Device tables

A unit is one sweep kind of one device at every temperature, in one model load. The currents come
from one nested DC sweep per temperature and the capacitances from one AC run per row of Vgs.

| device | sweep | points per temperature | temperatures | simulated | model load (s) | sweeps (s) | unit (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8__w650_l150 | capacitances | 21025 | 3 | 3 | 9.9 | 44.6 | 54.9 |
| sky130_fd_pr__nfet_01v8__w650_l150 | currents | 21025 | 3 | 3 | 8.2 | 1.7 | 10.1 |
| sky130_fd_pr__pfet_01v8_hvt__w1000_l150 | capacitances | 21025 | 3 | 3 | 10.8 | 44.9 | 56.1 |
| sky130_fd_pr__pfet_01v8_hvt__w1000_l150 | currents | 21025 | 3 | 3 | 7.2 | 1.9 | 9.4 |
| sky130_fd_pr__nfet_g5v0d10v5__w1000_l500 | capacitances | 33124 | 3 | 3 | 10.5 | 85.6 | 96.7 |
| sky130_fd_pr__nfet_g5v0d10v5__w1000_l500 | currents | 33124 | 3 | 3 | 10.0 | 3.5 | 13.7 |

The units took 241 CPU-seconds, 182 of them in the sweeps. The lut step of `make test`,
with `etacurve check lut`, took 150 s.

## Current-source models

`etacurve csm` ran 10 screen units (153 s), 31 fit units (721 s), 51 playback units, one per model, supply and stimulus, and 12 chain units. 0 playback units failed and cut their model. The csm step of `make test` took 3120 s, and signoff's spec rows, which play the delivered models again, 1401 s.

| playback units | count | CPU seconds |
|---|---|---|
| glitch cases | 19 | 1683 |
| ramps and exponential edges | 32 | 2266 |
| chains | 11 | 964 |

| fit unit | seconds |
|---|---|
| sky130_fd_sc_hd__a21oi_2 B1 at 125 C (two-voltage), fitted at 0v25, 0v27 | 35 |
| sky130_fd_sc_hd__a21oi_2 B1 at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 78 |
| sky130_fd_sc_hd__a21oi_2 X0, X9 over gate, second at 25, 125 C, 6 supplies | 23 |
| sky130_fd_sc_hd__a21oi_2 X0, X9 over second at 25, 125 C, 6 supplies | 10 |
| sky130_fd_sc_hd__a21oi_2 X1, X6 over gate, second at 25, 125 C, 6 supplies | 24 |
| sky130_fd_sc_hd__a21oi_2 X1, X6 over second at 25, 125 C, 6 supplies | 11 |
| sky130_fd_sc_hd__a21oi_2 X10, X11 over first, second at 25, 125 C, 6 supplies | 22 |
| sky130_fd_sc_hd__a21oi_2 X10, X11 over gate, first, second at 25, 125 C, 6 supplies | 47 |
| sky130_fd_sc_hd__a21oi_2 X2, X3 over gate, second at 25, 125 C, 6 supplies | 22 |
| sky130_fd_sc_hd__a21oi_2 X2, X3 over second at 25, 125 C, 6 supplies | 11 |
| sky130_fd_sc_hd__a21oi_2 X4, X7 over first, second at 25, 125 C, 6 supplies | 22 |
| sky130_fd_sc_hd__a21oi_2 X4, X7 over gate, first, second at 25, 125 C, 6 supplies | 45 |
| sky130_fd_sc_hd__a21oi_2 X5, X8 over gate, second at 25, 125 C, 6 supplies | 21 |
| sky130_fd_sc_hd__a21oi_2 X5, X8 over second at 25, 125 C, 6 supplies | 10 |
| sky130_fd_sc_hd__buf_8 A at 25 C (first stage), fitted at 0v29, 0v31 | 17 |
| sky130_fd_sc_hd__buf_8 A at 25 C (output stage), fitted at 0v29, 0v31 | 27 |
| sky130_fd_sc_hd__inv_1 A at -40 C (two-voltage), fitted at 0v40, 0v45 | 12 |
| sky130_fd_sc_hd__inv_1 A at 125 C (two-voltage), fitted at 0v25, 0v27 | 16 |
| sky130_fd_sc_hd__inv_1 A at 25 C (two-voltage), fitted at 0v29, 0v31, 0v85, 0v90 | 21 |
| sky130_fd_sc_hd__nor3_1 X0 over gate, second at -40, 25, 125 C, 8 supplies | 26 |
| sky130_fd_sc_hd__nor3_1 X0 over second at -40, 25, 125 C, 8 supplies | 8 |
| sky130_fd_sc_hd__nor3_1 X1 over gate, second at -40, 25, 125 C, 8 supplies | 18 |
| sky130_fd_sc_hd__nor3_1 X1 over second at -40, 25, 125 C, 8 supplies | 12 |
| sky130_fd_sc_hd__nor3_1 X2 over gate, second at -40, 25, 125 C, 8 supplies | 18 |
| sky130_fd_sc_hd__nor3_1 X2 over second at -40, 25, 125 C, 8 supplies | 8 |
| sky130_fd_sc_hd__nor3_1 X3 over gate, second at -40, 25, 125 C, 8 supplies | 20 |
| sky130_fd_sc_hd__nor3_1 X3 over second at -40, 25, 125 C, 8 supplies | 8 |
| sky130_fd_sc_hd__nor3_1 X4 over first, second at -40, 25, 125 C, 8 supplies | 20 |
| sky130_fd_sc_hd__nor3_1 X4 over gate, first, second at -40, 25, 125 C, 8 supplies | 47 |
| sky130_fd_sc_hd__nor3_1 X5 over first, second at -40, 25, 125 C, 8 supplies | 23 |
| sky130_fd_sc_hd__nor3_1 X5 over gate, first, second at -40, 25, 125 C, 8 supplies | 42 |

The device-state models' groups ran as 24 units of their own, each loading the models once for every temperature (516 s with the loads, within the fit units above). Each model's groups took these seconds of ngspice runs at its fitted supplies, a group that two models share counted in both:

| model | temperature | seconds |
|---|---|---|
| a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 125 C | 18.9 |
| a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 25 C | 44.2 |
| a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 125 C | 16.8 |
| a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 35.0 |
| a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 125 C | 18.4 |
| a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 40.2 |
| nor3_1__A_Y_negative_unate__B_0_C_0 | -40 C | 12.1 |
| nor3_1__A_Y_negative_unate__B_0_C_0 | 125 C | 10.6 |
| nor3_1__A_Y_negative_unate__B_0_C_0 | 25 C | 26.0 |
| nor3_1__B_Y_negative_unate__A_0_C_0 | -40 C | 14.3 |
| nor3_1__B_Y_negative_unate__A_0_C_0 | 125 C | 13.0 |
| nor3_1__B_Y_negative_unate__A_0_C_0 | 25 C | 28.6 |
| nor3_1__C_Y_negative_unate__A_0_B_0 | -40 C | 15.5 |
| nor3_1__C_Y_negative_unate__A_0_B_0 | 125 C | 15.9 |
| nor3_1__C_Y_negative_unate__A_0_B_0 | 25 C | 33.3 |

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
