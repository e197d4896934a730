# Current-source models

Written by `python -m etacurve.report.csm` from the run `etacurve csm -j 2` at commit 2688a06 on 2026-12-20.

Each model is played back against the kit's transistor netlist on the same stimulus and load, at input transitions and loads drawn with a fixed seed inside the supply's NLDM index ranges and off their grid points, as ramps and as exponential edges. A figure is the worst error over every point: a delay or slew error as a share of the transistor-level value or of 40 ps where that is larger (the specification's 5 % or 2 ps), and for a point whose delay is under a tenth of its input transition, the error in output crossing time as a share of that transition. The bound is 5 %.

## Worst errors

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| inv_1 | a_none | -40 C | 0.425 V | 1.47 % | 1.64 % | 17 (1) | passes |
| inv_1 | a_none | 25 C | 0.3 V | 0.03 % | 0.02 % | 17 (1) | passes |
| inv_1 | a_none | 25 C | 0.875 V | 1.23 % | 1.40 % | 16 (0) | passes |
| inv_1 | a_none | 25 C | 0.9 V | 0.08 % | 0.12 % | 16 (0) | passes |
| inv_1 | a_none | 125 C | 0.26 V | 0.14 % | 0.17 % | 17 (5) | passes |
| nor3_1 | a_b_0_c_0 | -40 C | 0.425 V | 11.19 % | 11.96 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | -40 C | 0.425 V | 11.35 % | 11.98 % | 17 (5) | misses |
| nor3_1 | c_a_0_b_0 | -40 C | 0.425 V | 9.34 % | 10.41 % | 17 (3) | misses |
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 0.66 % | 0.33 % | 17 (1) | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 0.58 % | 0.17 % | 17 (1) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.875 V | 25.75 % | 9.58 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 0.875 V | 15.55 % | 2.59 % | 16 (0) | misses |
| nor3_1 | a_b_0_c_0 | 25 C | 0.9 V | 31.64 % | 1.83 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 0.9 V | 10.94 % | 1.89 % | 16 (0) | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.30 % | 0.23 % | 17 (2) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.875 V | 0.89 % | 1.40 % | 16 (0) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.9 V | 0.20 % | 0.42 % | 16 (0) | passes |
| nor3_1 | a_b_0_c_0 | 125 C | 0.26 V | 1.17 % | 0.53 % | 16 (2) | passes |
| nor3_1 | b_a_0_c_0 | 125 C | 0.26 V | 0.47 % | 1.67 % | 16 (0) | passes |
| nor3_1 | c_a_0_b_0 | 125 C | 0.26 V | 0.08 % | 0.15 % | 16 (2) | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.51 % | 0.42 % | 17 (3) | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 2.81 % | 6.99 % | 17 (1) | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.875 V | 25.11 % | 2.91 % | 16 (0) | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.875 V | 6.64 % | 11.63 % | 16 (0) | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.9 V | 15.28 % | 2.66 % | 16 (0) | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.9 V | 5.85 % | 3.13 % | 16 (0) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.17 % | 0.15 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.52 % | 0.32 % | 17 (1) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 4.08 % | 6.01 % | 17 (1) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.875 V | 0.75 % | 1.55 % | 16 (0) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.875 V | 0.76 % | 1.28 % | 16 (0) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.875 V | 7.76 % | 26.83 % | 16 (0) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.9 V | 0.33 % | 1.59 % | 16 (0) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.9 V | 0.58 % | 0.72 % | 16 (0) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.9 V | 4.95 % | 21.44 % | 16 (0) | misses |
| a21oi_2 | a1_a2_1_b1_0 | 125 C | 0.26 V | 0.68 % | 2.77 % | 17 (1) | passes |
| a21oi_2 | a2_a1_1_b1_0 | 125 C | 0.26 V | 4.70 % | 4.26 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_0 | 125 C | 0.26 V | 2.43 % | 1.70 % | 17 (3) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 125 C | 0.26 V | 0.15 % | 0.12 % | 17 (1) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 125 C | 0.26 V | 4.42 % | 3.10 % | 17 (1) | passes |

The model column names the related pin and the side-input levels. nor3_1's A and B models and a21oi_2's A1 and A2 models hold the pull-up stack node nearest the output as a state; every other model holds the input and the output alone.

## Glitch cases

The kit's xnor2_1 drives each model's related pin on one side and the cell's on the other, its inputs A and B rising, or A rising and B falling, a fraction of its own delay apart. Each model plays three separations for each pulse: a full pulse, a partial pulse whose peak passes the driven output's threshold by 20 % of the supply, and one that peaks at the threshold. The input transition and the load are drawn once per model with a fixed seed between the two lowest points of the supply's index ranges. Delays are counted from A's edge for the pulse's leading edge and from B's for its trailing edge. Where the cell's pulse passes the threshold by 10 % of the supply the crossings are judged, elsewhere the peak (in percent of the supply) and the width at half the peak.

| cell | model | temperature | supply | delay | slew | peak | width | verdict |
|---|---|---|---|---|---|---|---|---|
| inv_1 | a_none | 25 C | 0.3 V | 0.04 % | 0.13 % | 0.03 % | 0.06 % | passes |
| inv_1 | a_none | 25 C | 0.9 V | 1.61 % | 0.33 % | 2.99 % | 2.57 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 3.09 % | 0.67 % | 1.00 % | 2.91 % | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 1.85 % | 0.35 % | 1.42 % | 2.13 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.9 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| nor3_1 | b_a_0_c_0 | 25 C | 0.9 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.69 % | 0.12 % | 0.82 % | 1.12 % | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.9 V | 7.19 % | 1.01 % | 5.01 % | 7.70 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.68 % | 0.17 % | 0.85 % | 0.64 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 3.91 % | 7.94 % | 4.77 % | 3.90 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.9 V | | | | | glitch failed (low full pulse: the model's pulse does not pass both slew thresholds where the cell's does) |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.9 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.39 % | 0.49 % | 0.36 % | 0.12 % | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.27 % | 0.23 % | 0.37 % | 0.40 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 6.24 % | 7.56 % | 3.16 % | 6.29 % | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.9 V | 3.70 % | 0.77 % | 5.31 % | 5.90 % | misses |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.9 V | 6.19 % | 0.59 % | 9.35 % | 10.71 % | misses |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.9 V | 8.02 % | 26.40 % | 5.61 % | 23.63 % | misses |

## Chains

inv_1's model drives the related pin of each of nor3_1's models, which drives the load, against the same chain of kit cells. The input transition is drawn from inv_1's range and the load from nor3_1's, four of each for each input edge, as ramps and exponential edges. The figures are the chain's delay from inv_1's input to nor3_1's output and nor3_1's output transition. A chain that misses cuts nor3_1's model at that supply.

| chain | temperature | supply | delay | slew | points | verdict |
|---|---|---|---|---|---|---|
| inv_1_a_none-nor3_1_a_b_0_c_0 | -40 C | 0.425 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_b_a_0_c_0 | -40 C | 0.425 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_c_a_0_b_0 | -40 C | 0.425 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 25 C | 0.3 V | 1.04 % | 0.43 % | 16 | passes |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 25 C | 0.3 V | 1.52 % | 0.13 % | 16 | passes |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 25 C | 0.3 V | 0.33 % | 0.21 % | 16 | passes |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 25 C | 0.875 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 25 C | 0.875 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 25 C | 0.875 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 25 C | 0.9 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 25 C | 0.9 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 25 C | 0.9 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 125 C | 0.26 V | 0.50 % | 3.09 % | 16 | passes |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 125 C | 0.26 V | 0.55 % | 0.97 % | 16 | passes |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 125 C | 0.26 V | 0.11 % | 0.99 % | 16 | passes |

## Supplies below a cell's floor

These are facts of the kit's transistors at the grid's supplies, not accuracy misses.

| cell | temperature | supply | reason |
|---|---|---|---|
| a21oi_2 | -40 C | 0.425 V | below the functional floor (1800 mV) |

## Cut from the delivered models

A model is delivered only for the supply intervals whose never-fitted middle passed. These missed and stand in signoff/pending by name.

| model | temperature | played supply |
|---|---|---|
| sky130_fd_sc_hd__nor3_1__A_Y_negative_unate__B_0_C_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__nor3_1__B_Y_negative_unate__A_0_C_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__nor3_1__C_Y_negative_unate__A_0_B_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__nor3_1__A_Y_negative_unate__B_0_C_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__nor3_1__A_Y_negative_unate__B_0_C_0 | 25 C | 0.9 V |
| sky130_fd_sc_hd__nor3_1__B_Y_negative_unate__A_0_C_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__nor3_1__B_Y_negative_unate__A_0_C_0 | 25 C | 0.9 V |
| sky130_fd_sc_hd__nor3_1__C_Y_negative_unate__A_0_B_0 | 25 C | 0.9 V |
| sky130_fd_sc_hd__a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 25 C | 0.9 V |
| sky130_fd_sc_hd__a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 0.9 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_0_A2_0 | 25 C | 0.9 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_0_A2_1 | 25 C | 0.9 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 0.9 V |

## One side state's model in another

Each model of an arc with several side states, played against the cell held in each other side state of the arc, on the same draws, from the run `etacurve csm --cells sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__a21oi_2 --temperatures 25 --supplies 0.3,1.8 --sides -j 3 --output /tmp/exp/r1/csm --cache /tmp/exp/full/cache.sqlite --runs /tmp/exp/r1/runs --pending /dev/null` at commit 77282a3 on 2026-12-20. Its own state's figures stand in the table below it.

| model | supply | cell's side state | delay | slew |
|---|---|---|---|---|
| b1_a1_0_a2_0 | 0.3 V | A1_0_A2_1 | 26.35 % | 26.91 % |
| b1_a1_0_a2_0 | 0.3 V | A1_1_A2_0 | 31.73 % | 36.26 % |
| b1_a1_0_a2_1 | 0.3 V | A1_0_A2_0 | 34.23 % | 37.72 % |
| b1_a1_0_a2_1 | 0.3 V | A1_1_A2_0 | 22.06 % | 21.29 % |
| b1_a1_1_a2_0 | 0.3 V | A1_0_A2_0 | 70.37 % | 75.28 % |
| b1_a1_1_a2_0 | 0.3 V | A1_0_A2_1 | 29.83 % | 27.71 % |
| b1_a1_0_a2_0 | 1.8 V | A1_0_A2_1 | 25.93 % | 26.52 % |
| b1_a1_0_a2_0 | 1.8 V | A1_1_A2_0 | 34.20 % | 32.18 % |
| b1_a1_0_a2_1 | 1.8 V | A1_0_A2_0 | 27.78 % | 34.80 % |
| b1_a1_0_a2_1 | 1.8 V | A1_1_A2_0 | 14.27 % | 28.93 % |
| b1_a1_1_a2_0 | 1.8 V | A1_0_A2_0 | 48.43 % | 44.97 % |
| b1_a1_1_a2_0 | 1.8 V | A1_0_A2_1 | 37.45 % | 33.38 % |

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 0.66 % | 0.33 % | 17 (1) | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 0.58 % | 0.17 % | 17 (1) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 1.8 V | 26.53 % | 20.70 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 1.8 V | 20.17 % | 1.48 % | 16 (0) | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.30 % | 0.23 % | 17 (2) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 1.8 V | 1.38 % | 3.09 % | 17 (1) | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.51 % | 0.42 % | 17 (3) | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 2.81 % | 6.99 % | 17 (1) | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 1.8 V | 17.81 % | 2.42 % | 16 (2) | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 1.8 V | 14.02 % | 6.76 % | 16 (0) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.17 % | 0.15 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.52 % | 0.32 % | 17 (1) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 4.08 % | 6.01 % | 17 (1) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 1.8 V | 0.43 % | 0.43 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 1.8 V | 0.44 % | 0.34 % | 17 (3) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 1.8 V | 3.60 % | 11.55 % | 17 (3) | misses |

| cell | model | temperature | supply | glitch delay | glitch slew | peak | width | verdict |
|---|---|---|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 3.09 % | 0.67 % | 0.99 % | 2.91 % | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 1.85 % | 0.34 % | 1.42 % | 2.14 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 1.8 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| nor3_1 | b_a_0_c_0 | 25 C | 1.8 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.69 % | 0.13 % | 0.82 % | 1.12 % | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 1.8 V | 13.86 % | 5.78 % | 12.11 % | 12.16 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.69 % | 0.18 % | 0.85 % | 0.64 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 3.90 % | 7.94 % | 4.76 % | 3.92 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 1.8 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 1.8 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.39 % | 0.49 % | 0.35 % | 0.11 % | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.27 % | 0.25 % | 0.37 % | 0.41 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 6.24 % | 7.58 % | 3.16 % | 6.29 % | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 1.8 V | 4.40 % | 1.93 % | 7.71 % | 4.88 % | misses |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 1.8 V | 4.80 % | 3.38 % | 5.93 % | 3.29 % | misses |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 1.8 V | 8.89 % | 15.34 % | 1.51 % | 21.43 % | misses |

## The two-voltage models

The same playback of models that hold the input and the output alone, from the run `etacurve csm --two-voltage --cells sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__a21oi_2 --temperatures 25 --supplies 0.3,1.8 -j 3 --output /tmp/exp/r2/csm --cache /tmp/exp/r2/cache.sqlite --runs /tmp/exp/r2/runs --pending /dev/null` at commit 77282a3 on 2026-12-20.

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 8.95 % | 3.47 % | 17 (1) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 6.75 % | 1.75 % | 17 (1) | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.30 % | 0.23 % | 17 (2) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 1.8 V | 22.18 % | 18.54 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 1.8 V | 6.85 % | 3.68 % | 16 (0) | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 1.8 V | 1.38 % | 3.09 % | 17 (1) | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 11.52 % | 8.27 % | 17 (3) | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 3.70 % | 7.49 % | 17 (1) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.17 % | 0.15 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.52 % | 0.32 % | 17 (1) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 4.08 % | 6.01 % | 17 (1) | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 1.8 V | 16.37 % | 10.02 % | 16 (2) | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 1.8 V | 7.84 % | 9.00 % | 16 (0) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 1.8 V | 0.43 % | 0.43 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 1.8 V | 0.44 % | 0.34 % | 17 (3) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 1.8 V | 3.60 % | 11.55 % | 17 (3) | misses |

| cell | model | temperature | supply | glitch delay | glitch slew | peak | width | verdict |
|---|---|---|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 8.68 % | 3.17 % | 8.62 % | 11.19 % | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 4.11 % | 1.75 % | 5.18 % | 6.41 % | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.69 % | 0.13 % | 0.82 % | 1.12 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 1.8 V | 16.98 % | 8.53 % | 21.67 % | 34.99 % | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 1.8 V | 8.00 % | 3.19 % | 15.65 % | 19.78 % | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 1.8 V | 13.86 % | 5.78 % | 12.11 % | 12.16 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 6.28 % | 1.15 % | 8.78 % | 13.46 % | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 5.54 % | 7.86 % | 8.78 % | 8.57 % | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.39 % | 0.49 % | 0.35 % | 0.11 % | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.27 % | 0.25 % | 0.37 % | 0.41 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 6.24 % | 7.58 % | 3.16 % | 6.29 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 1.8 V | 14.61 % | 8.25 % | 19.76 % | 47.45 % | misses |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 1.8 V | 9.69 % | 14.47 % | 16.13 % | 12.53 % | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 1.8 V | 4.40 % | 1.93 % | 7.71 % | 4.88 % | misses |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 1.8 V | 4.80 % | 3.38 % | 5.93 % | 3.29 % | misses |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 1.8 V | 8.89 % | 15.34 % | 1.51 % | 21.43 % | misses |

## Functional floors

The lowest fitted supply at each temperature is the cell's floor.

| cell and temperature | floor |
|---|---|
| a21oi_2 at 125 C | 0.25 V |
| a21oi_2 at 25 C | 0.25 V |
| inv_1 at -40 C | 0.33 V |
| inv_1 at 125 C | 0.25 V |
| inv_1 at 25 C | 0.25 V |
| nor3_1 at -40 C | 0.4 V |
| nor3_1 at 125 C | 0.25 V |
| nor3_1 at 25 C | 0.25 V |

## Histograms

![a21oi_2 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__a21oi_2__025C_0v30.png)
![inv_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__inv_1__025C_0v30.png)
![nor3_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__nor3_1__025C_0v30.png)
![a21oi_2 at 25 C and 0.9 V](csm/sky130_fd_sc_hd__a21oi_2__025C_0v90.png)
![inv_1 at 25 C and 0.9 V](csm/sky130_fd_sc_hd__inv_1__025C_0v90.png)
![nor3_1 at 25 C and 0.9 V](csm/sky130_fd_sc_hd__nor3_1__025C_0v90.png)
