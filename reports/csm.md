# Current-source models

Written by `python -m etacurve.report.csm` from the run `etacurve csm --whole-sample -j 6 --cache /tmp/ws/build/cache/csm.sqlite --runs /tmp/ws/build/runs --output /tmp/ws/build/csm --pending /tmp/ws/nopending` at commit dd29e8c on 2026-12-21.

Each model is played back against the kit's transistor netlist on the same stimulus and load, at input transitions and loads drawn with a fixed seed inside the supply's NLDM index ranges and off their grid points, as ramps and as exponential edges. A figure is the worst error over every point: a delay or slew error as a share of the transistor-level value or of 40 ps where that is larger (the specification's 5 % or 2 ps). A point whose delay is under a tenth of its input transition is in the zero-crossing class, and its figure is the error in output crossing time as a share of a tenth of that transition (or of 40 ps where that is larger), so that 5 % there is 0.5 % of the transition and the bound does not jump at the class's edge. The bound is 5 %.

## Worst errors

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| xnor2_1 | a_b_0 | -40 C | 0.425 V | 12.33 % | 9.63 % | 17 (1) | misses |
| xnor2_1 | a_b_1 | -40 C | 0.425 V | 3.85 % | 4.36 % | 16 (0) | passes |
| xnor2_1 | b_a_0 | -40 C | 0.425 V | 8.55 % | 9.61 % | 17 (1) | misses |
| xnor2_1 | b_a_1 | -40 C | 0.425 V | 3.00 % | 5.70 % | 16 (0) | misses |
| xnor2_1 | a_b_0 | 25 C | 0.3 V | 3.01 % | 3.20 % | 17 (1) | passes |
| xnor2_1 | a_b_1 | 25 C | 0.3 V | 2.48 % | 0.90 % | 16 (0) | passes |
| xnor2_1 | a_b_0 | 25 C | 0.875 V | 6.57 % | 9.62 % | 16 (0) | misses |
| xnor2_1 | a_b_1 | 25 C | 0.875 V | 2.60 % | 5.08 % | 16 (0) | misses |
| xnor2_1 | b_a_0 | 25 C | 0.3 V | 2.15 % | 3.71 % | 17 (1) | passes |
| xnor2_1 | b_a_1 | 25 C | 0.3 V | 1.43 % | 1.37 % | 16 (0) | passes |
| xnor2_1 | b_a_0 | 25 C | 0.875 V | 5.07 % | 9.22 % | 16 (0) | misses |
| xnor2_1 | b_a_1 | 25 C | 0.875 V | 3.33 % | 7.13 % | 16 (0) | misses |
| xnor2_1 | a_b_0 | 125 C | 0.26 V | 9.42 % | 9.87 % | 16 (0) | misses |
| xnor2_1 | a_b_1 | 125 C | 0.26 V | 3.11 % | 1.85 % | 16 (0) | passes |
| xnor2_1 | b_a_0 | 125 C | 0.26 V | 1.93 % | 1.91 % | 17 (5) | passes |
| xnor2_1 | b_a_1 | 125 C | 0.26 V | 1.63 % | 3.61 % | 16 (0) | passes |
| buf_8 | a_none | -40 C | 0.425 V | 5.05 % | 4.19 % | 17 (3) | misses |
| buf_8 | a_none | 25 C | 0.3 V | 0.03 % | 0.13 % | 17 (1) | passes |
| buf_8 | a_none | 25 C | 0.875 V | 0.91 % | 1.56 % | 16 (0) | passes |
| buf_8 | a_none | 125 C | 0.26 V | 0.07 % | 0.08 % | 17 (1) | passes |
| mux2i_1 | s_a0_0_a1_1 | -40 C | 0.425 V | 12.45 % | 9.63 % | 17 (1) | misses |
| mux2i_1 | s_a0_1_a1_0 | -40 C | 0.425 V | 8.26 % | 9.63 % | 16 (0) | misses |
| mux2i_1 | s_a0_0_a1_1 | 25 C | 0.3 V | 2.75 % | 6.09 % | 17 (3) | misses |
| mux2i_1 | s_a0_1_a1_0 | 25 C | 0.3 V | 1.89 % | 4.71 % | 16 (0) | passes |
| mux2i_1 | s_a0_0_a1_1 | 25 C | 0.875 V | 3.54 % | 19.23 % | 16 (0) | misses |
| mux2i_1 | s_a0_1_a1_0 | 25 C | 0.875 V | 5.41 % | 10.00 % | 16 (0) | misses |
| mux2i_1 | s_a0_0_a1_1 | 125 C | 0.26 V | 2.51 % | 6.54 % | 16 (0) | misses |
| mux2i_1 | s_a0_1_a1_0 | 125 C | 0.26 V | 5.14 % | 8.91 % | 16 (0) | misses |
| inv_1 | a_none | -40 C | 0.425 V | 2.69 % | 1.64 % | 17 (1) | passes |
| inv_1 | a_none | 25 C | 0.3 V | 0.07 % | 0.02 % | 17 (1) | passes |
| inv_1 | a_none | 25 C | 0.875 V | 1.23 % | 1.40 % | 16 (0) | passes |
| inv_1 | a_none | 125 C | 0.26 V | 0.14 % | 0.17 % | 17 (5) | passes |
| nor3_1 | a_b_0_c_0 | -40 C | 0.425 V | 1.23 % | 1.93 % | 16 (0) | passes |
| nor3_1 | b_a_0_c_0 | -40 C | 0.425 V | 2.20 % | 1.50 % | 17 (5) | passes |
| nor3_1 | c_a_0_b_0 | -40 C | 0.425 V | 1.43 % | 1.66 % | 17 (3) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 0.14 % | 0.21 % | 17 (1) | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 0.18 % | 0.20 % | 17 (1) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.28 % | 0.37 % | 17 (2) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.875 V | 0.90 % | 1.39 % | 16 (0) | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.875 V | 0.91 % | 2.31 % | 16 (0) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.875 V | 0.51 % | 1.40 % | 16 (0) | passes |
| nor3_1 | a_b_0_c_0 | 125 C | 0.26 V | 0.36 % | 0.45 % | 16 (2) | passes |
| nor3_1 | b_a_0_c_0 | 125 C | 0.26 V | 0.44 % | 0.77 % | 16 (0) | passes |
| nor3_1 | c_a_0_b_0 | 125 C | 0.26 V | 0.27 % | 0.34 % | 16 (2) | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.28 % | 0.14 % | 17 (3) | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 0.14 % | 0.10 % | 17 (1) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 0.15 % | 0.07 % | 17 (1) | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.875 V | 0.89 % | 3.23 % | 16 (0) | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.875 V | 0.89 % | 2.93 % | 16 (0) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.875 V | 0.44 % | 1.14 % | 16 (0) | misses |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.42 % | 0.15 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.52 % | 0.32 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.875 V | 0.75 % | 1.55 % | 16 (0) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.875 V | 0.76 % | 1.28 % | 16 (0) | passes |
| a21oi_2 | a1_a2_1_b1_0 | 125 C | 0.26 V | 0.31 % | 0.43 % | 17 (1) | passes |
| a21oi_2 | a2_a1_1_b1_0 | 125 C | 0.26 V | 0.28 % | 0.31 % | 17 (1) | passes |
| a21oi_2 | b1_a1_1_a2_0 | 125 C | 0.26 V | 0.34 % | 0.29 % | 17 (1) | passes |
| a21oi_2 | b1_a1_0_a2_0 | 125 C | 0.26 V | 2.43 % | 1.70 % | 17 (3) | passes |
| a21oi_2 | b1_a1_0_a2_1 | 125 C | 0.26 V | 0.16 % | 0.12 % | 17 (1) | passes |
| mux2i_1 | a0_a1_0_s_0 | -40 C | 0.425 V | 9.96 % | 10.12 % | 16 (0) | misses |
| mux2i_1 | a0_a1_1_s_0 | -40 C | 0.425 V | 9.77 % | 12.22 % | 17 (4) | misses |
| mux2i_1 | a1_a0_0_s_1 | -40 C | 0.425 V | 8.13 % | 10.12 % | 16 (0) | misses |
| mux2i_1 | a1_a0_1_s_1 | -40 C | 0.425 V | 11.06 % | 12.21 % | 17 (2) | misses |
| mux2i_1 | a0_a1_0_s_0 | 25 C | 0.3 V | 7.77 % | 8.12 % | 17 (1) | misses |
| mux2i_1 | a0_a1_1_s_0 | 25 C | 0.3 V | 9.59 % | 5.28 % | 17 (1) | misses |
| mux2i_1 | a1_a0_0_s_1 | 25 C | 0.3 V | 8.47 % | 5.56 % | 17 (3) | misses |
| mux2i_1 | a1_a0_1_s_1 | 25 C | 0.3 V | 9.54 % | 6.02 % | 17 (1) | misses |
| mux2i_1 | a0_a1_0_s_0 | 25 C | 0.875 V | 5.38 % | 14.50 % | 16 (0) | misses |
| mux2i_1 | a0_a1_1_s_0 | 25 C | 0.875 V | 4.36 % | 25.51 % | 16 (0) | misses |
| mux2i_1 | a1_a0_0_s_1 | 25 C | 0.875 V | 9.00 % | 26.35 % | 16 (0) | misses |
| mux2i_1 | a1_a0_1_s_1 | 25 C | 0.875 V | 4.08 % | 17.78 % | 16 (0) | misses |
| mux2i_1 | a0_a1_0_s_0 | 125 C | 0.26 V | 9.80 % | 3.35 % | 17 (1) | misses |
| mux2i_1 | a0_a1_1_s_0 | 125 C | 0.26 V | 8.52 % | 3.20 % | 16 (2) | misses |
| mux2i_1 | a1_a0_0_s_1 | 125 C | 0.26 V | 5.22 % | 4.31 % | 17 (3) | misses |
| mux2i_1 | a1_a0_1_s_1 | 125 C | 0.26 V | 10.10 % | 2.57 % | 16 (0) | misses |

The model column names the related pin and the side-input levels. nor3_1's three models, a21oi_2's A1 and A2 models and its B1 model with A1 = 1 and A2 = 0 hold every internal node of the output stage as a state, each device group with tables of its own. xnor2_1's models, buf_8's and mux2i_1's S models are two stages joined at the cell's internal net, and the output stages of xnor2_1 and of mux2i_1's S arc depend on the related input as well. Every other model holds the input and the output alone.

## States

At every point a model with states plays, each state's voltage is compared with the same net of the kit's cell over the whole transient. The figure is the largest difference over the model's points as a share of the supply, against 2 %. A miss cuts the model at that supply as a playback miss does.

| cell | model | temperature | supply | largest difference | verdict |
|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | -40 C | 0.425 V | 0.31 % | passes |
| nor3_1 | b_a_0_c_0 | -40 C | 0.425 V | 0.76 % | passes |
| nor3_1 | c_a_0_b_0 | -40 C | 0.425 V | 0.33 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 0.35 % | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 0.28 % | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.24 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.875 V | 1.43 % | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.875 V | 1.14 % | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.875 V | 0.70 % | passes |
| nor3_1 | a_b_0_c_0 | 125 C | 0.26 V | 0.31 % | passes |
| nor3_1 | b_a_0_c_0 | 125 C | 0.26 V | 0.54 % | passes |
| nor3_1 | c_a_0_b_0 | 125 C | 0.26 V | 0.23 % | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.67 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 0.22 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 0.34 % | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.875 V | 1.48 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.875 V | 1.76 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.875 V | 5.21 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 125 C | 0.26 V | 1.18 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 125 C | 0.26 V | 0.24 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 125 C | 0.26 V | 0.15 % | passes |

## Fit cost of the device tables

The seconds of ngspice runs that tabulate each model's device groups at its fitted supplies, without the model loads; a group that two models share counts in both, and a table found stored counts nothing.

| model | temperature | seconds | states |
|---|---|---|---|
| a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 125 C | 22.2 s | a_114_47#=a_285_47# a_27_297# |
| a21oi_2__A1_Y_negative_unate__A2_1_B1_0 | 25 C | 44.6 s | a_114_47#=a_285_47# a_27_297# |
| a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 125 C | 18.0 s | a_114_47#=a_285_47# a_27_297# |
| a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 35.4 s | a_114_47#=a_285_47# a_27_297# |
| a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 125 C | 21.1 s | a_114_47#=a_285_47# a_27_297# |
| a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 40.7 s | a_114_47#=a_285_47# a_27_297# |
| nor3_1__A_Y_negative_unate__B_0_C_0 | -40 C | 14.5 s | a_109_297# a_193_297# |
| nor3_1__A_Y_negative_unate__B_0_C_0 | 125 C | 13.1 s | a_109_297# a_193_297# |
| nor3_1__A_Y_negative_unate__B_0_C_0 | 25 C | 29.8 s | a_109_297# a_193_297# |
| nor3_1__B_Y_negative_unate__A_0_C_0 | -40 C | 17.2 s | a_109_297# a_193_297# |
| nor3_1__B_Y_negative_unate__A_0_C_0 | 125 C | 17.9 s | a_109_297# a_193_297# |
| nor3_1__B_Y_negative_unate__A_0_C_0 | 25 C | 38.9 s | a_109_297# a_193_297# |
| nor3_1__C_Y_negative_unate__A_0_B_0 | -40 C | 18.1 s | a_109_297# a_193_297# |
| nor3_1__C_Y_negative_unate__A_0_B_0 | 125 C | 17.3 s | a_109_297# a_193_297# |
| nor3_1__C_Y_negative_unate__A_0_B_0 | 25 C | 38.5 s | a_109_297# a_193_297# |

## Glitch cases

The kit's xnor2_1 drives each model's related pin on one side and the cell's on the other, its inputs A and B rising, or A rising and B falling, a fraction of its own delay apart. Each model plays three separations for each pulse: a full pulse, a partial pulse whose peak passes the driven output's threshold by 20 % of the supply, and one that peaks at the threshold. The input transition and the load are drawn once per model with a fixed seed between the two lowest points of the supply's index ranges. Delays are counted from A's edge for the pulse's leading edge and from B's for its trailing edge. Where the cell's pulse passes the threshold by 10 % of the supply the crossings are judged, elsewhere the peak (in percent of the supply) and the width at half the peak.

| cell | model | temperature | supply | delay | slew | peak | width | verdict |
|---|---|---|---|---|---|---|---|---|
| xnor2_1 | a_b_0 | 25 C | 0.3 V | 5.53 % | 5.67 % | 6.38 % | 6.31 % | misses |
| xnor2_1 | a_b_1 | 25 C | 0.3 V | 2.36 % | 1.51 % | 3.46 % | 4.47 % | passes |
| xnor2_1 | a_b_0 | 25 C | 0.875 V | 17.08 % | 25.36 % | 15.71 % | 10.88 % | misses |
| xnor2_1 | a_b_1 | 25 C | 0.875 V | 8.29 % | 15.71 % | 13.94 % | 21.05 % | misses |
| xnor2_1 | b_a_0 | 25 C | 0.3 V | 7.49 % | 6.82 % | 7.89 % | 7.39 % | misses |
| xnor2_1 | b_a_1 | 25 C | 0.3 V | 3.36 % | 6.21 % | 9.39 % | 5.48 % | misses |
| xnor2_1 | b_a_0 | 25 C | 0.875 V | 32.23 % | 29.95 % | 25.02 % | 45.31 % | misses |
| xnor2_1 | b_a_1 | 25 C | 0.875 V | 6.09 % | 12.33 % | 13.49 % | 20.71 % | misses |
| buf_8 | a_none | 25 C | 0.3 V | 0.06 % | 0.14 % | 0.08 % | 0.06 % | passes |
| buf_8 | a_none | 25 C | 0.875 V | 5.37 % | 10.11 % | 6.74 % | 9.50 % | misses |
| mux2i_1 | s_a0_0_a1_1 | 25 C | 0.3 V | 3.41 % | 5.24 % | 6.22 % | 4.60 % | misses |
| mux2i_1 | s_a0_1_a1_0 | 25 C | 0.3 V | 4.57 % | 4.94 % | 7.04 % | 8.13 % | misses |
| mux2i_1 | s_a0_0_a1_1 | 25 C | 0.875 V | 11.28 % | 17.93 % | 13.65 % | 8.65 % | misses |
| mux2i_1 | s_a0_1_a1_0 | 25 C | 0.875 V | 21.03 % | 19.19 % | 26.30 % | 18.26 % | misses |
| inv_1 | a_none | 25 C | 0.3 V | 0.04 % | 0.13 % | 0.03 % | 0.06 % | passes |
| inv_1 | a_none | 25 C | 0.875 V | 1.14 % | 1.05 % | 2.17 % | 2.10 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 0.15 % | 0.13 % | 0.12 % | 0.10 % | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 0.20 % | 0.13 % | 0.17 % | 0.07 % | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 0.23 % | 0.08 % | 0.14 % | 0.13 % | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.875 V | 2.59 % | 2.10 % | 1.97 % | 3.02 % | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.875 V | 1.80 % | 1.02 % | 1.70 % | 1.50 % | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.875 V | 6.13 % | 0.91 % | 3.75 % | 5.37 % | misses |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.3 V | 0.13 % | 0.05 % | 0.12 % | 0.08 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.3 V | 0.09 % | 0.08 % | 0.10 % | 0.07 % | passes |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.3 V | 0.05 % | 0.07 % | 0.07 % | 0.09 % | passes |
| a21oi_2 | a1_a2_1_b1_0 | 25 C | 0.875 V | 2.82 % | 1.71 % | 4.43 % | 4.25 % | passes |
| a21oi_2 | a2_a1_1_b1_0 | 25 C | 0.875 V | 4.01 % | 2.67 % | 5.24 % | 4.49 % | misses |
| a21oi_2 | b1_a1_1_a2_0 | 25 C | 0.875 V | 3.09 % | 0.91 % | 3.82 % | 4.49 % | passes |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.3 V | 0.39 % | 0.49 % | 0.36 % | 0.12 % | passes |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.3 V | 0.27 % | 0.23 % | 0.37 % | 0.40 % | passes |
| a21oi_2 | b1_a1_0_a2_0 | 25 C | 0.875 V | 4.82 % | 1.70 % | 5.57 % | 6.79 % | misses |
| a21oi_2 | b1_a1_0_a2_1 | 25 C | 0.875 V | 4.67 % | 1.18 % | 8.13 % | 10.20 % | misses |
| mux2i_1 | a0_a1_0_s_0 | 25 C | 0.3 V | 3.13 % | 10.49 % | 2.82 % | 8.54 % | misses |
| mux2i_1 | a0_a1_1_s_0 | 25 C | 0.3 V | | | | | glitch failed (low full pulse: the model's pulse does not pass both slew thresholds where the cell's does) |
| mux2i_1 | a1_a0_0_s_1 | 25 C | 0.3 V | 3.12 % | 12.75 % | 3.22 % | 9.43 % | misses |
| mux2i_1 | a1_a0_1_s_1 | 25 C | 0.3 V | | | | | glitch failed (low full pulse: the model's pulse does not pass both slew thresholds where the cell's does) |
| mux2i_1 | a0_a1_0_s_0 | 25 C | 0.875 V | | | | | glitch failed (low clearing pulse: the model's pulse does not pass the output threshold by the margin where the cell's does) |
| mux2i_1 | a0_a1_1_s_0 | 25 C | 0.875 V | 5.60 % | 21.27 % | 4.83 % | 11.42 % | misses |
| mux2i_1 | a1_a0_0_s_1 | 25 C | 0.875 V | 6.90 % | 28.85 % | 5.84 % | 16.59 % | misses |
| mux2i_1 | a1_a0_1_s_1 | 25 C | 0.875 V | 5.96 % | 20.20 % | 5.51 % | 15.07 % | misses |

## Chains

inv_1's model drives the related pin of each of nor3_1's models, which drives the load, against the same chain of kit cells. The input transition is drawn from inv_1's range and the load from nor3_1's, four of each for each input edge, as ramps and exponential edges. The figures are the chain's delay from inv_1's input to nor3_1's output and nor3_1's output transition. A chain that misses cuts nor3_1's model at that supply.

| chain | temperature | supply | delay | slew | points | verdict |
|---|---|---|---|---|---|---|
| inv_1_a_none-nor3_1_a_b_0_c_0 | -40 C | 0.425 V | 1.39 % | 1.90 % | 16 | passes |
| inv_1_a_none-nor3_1_b_a_0_c_0 | -40 C | 0.425 V | 3.09 % | 1.93 % | 16 | passes |
| inv_1_a_none-nor3_1_c_a_0_b_0 | -40 C | 0.425 V | 3.26 % | 8.53 % | 16 | misses |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 25 C | 0.3 V | 0.07 % | 0.23 % | 16 | passes |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 25 C | 0.3 V | 0.11 % | 0.17 % | 16 | passes |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 25 C | 0.3 V | 0.08 % | 0.12 % | 16 | passes |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 25 C | 0.875 V | 0.80 % | 2.29 % | 16 | passes |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 25 C | 0.875 V | 0.83 % | 2.03 % | 16 | passes |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 25 C | 0.875 V | | | | not played: a model of the chain is cut at this supply |
| inv_1_a_none-nor3_1_a_b_0_c_0 | 125 C | 0.26 V | 0.23 % | 0.22 % | 16 | passes |
| inv_1_a_none-nor3_1_b_a_0_c_0 | 125 C | 0.26 V | 0.37 % | 0.12 % | 16 | passes |
| inv_1_a_none-nor3_1_c_a_0_b_0 | 125 C | 0.26 V | 0.77 % | 0.68 % | 16 | passes |

## Supplies below a cell's floor

These are facts of the kit's transistors at the grid's supplies, not accuracy misses.

| cell | temperature | supply | reason |
|---|---|---|---|
| a21oi_2 | -40 C | 0.425 V | below the functional floor (1800 mV) |

## Cut from the delivered models

A model is delivered only for the supply intervals whose never-fitted middle passed. These missed and stand in signoff/pending by name.

| model | temperature | played supply |
|---|---|---|
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | -40 C | 0.425 V |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__xnor2_1__A_Y_positive_unate__B_1 | 25 C | 0.875 V |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__xnor2_1__B_Y_negative_unate__A_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | 25 C | 0.3 V |
| sky130_fd_sc_hd__xnor2_1__B_Y_positive_unate__A_1 | 25 C | 0.875 V |
| sky130_fd_sc_hd__xnor2_1__A_Y_negative_unate__B_0 | 125 C | 0.26 V |
| sky130_fd_sc_hd__buf_8__A_X_positive_unate__none | -40 C | 0.425 V |
| sky130_fd_sc_hd__buf_8__A_X_positive_unate__none | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | -40 C | 0.425 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 25 C | 0.3 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_negative_unate__A0_0_A1_1 | 125 C | 0.26 V |
| sky130_fd_sc_hd__mux2i_1__S_Y_positive_unate__A0_1_A1_0 | 125 C | 0.26 V |
| sky130_fd_sc_hd__nor3_1__C_Y_negative_unate__A_0_B_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__nor3_1__C_Y_negative_unate__A_0_B_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__A2_Y_negative_unate__A1_1_B1_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_1_A2_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_0_A2_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__a21oi_2__B1_Y_negative_unate__A1_0_A2_1 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_0_S_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_1_S_0 | -40 C | 0.425 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_0_S_1 | -40 C | 0.425 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_1_S_1 | -40 C | 0.425 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_0_S_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_0_S_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_1_S_0 | 25 C | 0.3 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_1_S_0 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_0_S_1 | 25 C | 0.3 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_0_S_1 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_1_S_1 | 25 C | 0.3 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_1_S_1 | 25 C | 0.875 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_0_S_0 | 125 C | 0.26 V |
| sky130_fd_sc_hd__mux2i_1__A0_Y_negative_unate__A1_1_S_0 | 125 C | 0.26 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_0_S_1 | 125 C | 0.26 V |
| sky130_fd_sc_hd__mux2i_1__A1_Y_negative_unate__A0_1_S_1 | 125 C | 0.26 V |

## Functional floors

The lowest fitted supply at each temperature is the cell's floor.

| cell and temperature | floor |
|---|---|
| a21oi_2 at 125 C | 0.25 V |
| a21oi_2 at 25 C | 0.25 V |
| buf_8 at -40 C | 0.33 V |
| buf_8 at 125 C | 0.25 V |
| buf_8 at 25 C | 0.25 V |
| inv_1 at -40 C | 0.33 V |
| inv_1 at 125 C | 0.25 V |
| inv_1 at 25 C | 0.25 V |
| mux2i_1 at -40 C | 0.4 V |
| mux2i_1 at 125 C | 0.25 V |
| mux2i_1 at 25 C | 0.25 V |
| nor3_1 at -40 C | 0.4 V |
| nor3_1 at 125 C | 0.25 V |
| nor3_1 at 25 C | 0.25 V |
| xnor2_1 at -40 C | 0.4 V |
| xnor2_1 at 125 C | 0.25 V |
| xnor2_1 at 25 C | 0.25 V |

## Histograms

![a21oi_2 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__a21oi_2__025C_0v30.png)
![buf_8 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__buf_8__025C_0v30.png)
![inv_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__inv_1__025C_0v30.png)
![mux2i_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__mux2i_1__025C_0v30.png)
![nor3_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__nor3_1__025C_0v30.png)
![xnor2_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__xnor2_1__025C_0v30.png)
![a21oi_2 at 25 C and 0.875 V](csm/sky130_fd_sc_hd__a21oi_2__025C_0v875.png)
![buf_8 at 25 C and 0.875 V](csm/sky130_fd_sc_hd__buf_8__025C_0v875.png)
![inv_1 at 25 C and 0.875 V](csm/sky130_fd_sc_hd__inv_1__025C_0v875.png)
![mux2i_1 at 25 C and 0.875 V](csm/sky130_fd_sc_hd__mux2i_1__025C_0v875.png)
![nor3_1 at 25 C and 0.875 V](csm/sky130_fd_sc_hd__nor3_1__025C_0v875.png)
![xnor2_1 at 25 C and 0.875 V](csm/sky130_fd_sc_hd__xnor2_1__025C_0v875.png)
