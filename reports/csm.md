# Current-source models

Written by `python -m etacurve.report.csm` from the run `etacurve csm -j 2` at commit 4a8a5ac on 2026-12-20.

Each model is played back against the kit's transistor netlist on the same stimulus and load, at input transitions and loads drawn with a fixed seed inside the supply's NLDM index ranges and off their grid points, as ramps and as exponential edges. A figure is the worst error over every point: a delay or slew error as a share of the transistor-level value or of 40 ps where that is larger (the specification's 5 % or 2 ps), and for a point whose delay is under a tenth of its input transition, the error in output crossing time as a share of that transition. The bound is 5 %.

## Worst errors

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| inv_1 | a_none | -40 C | 0.425 V | 1.93 % | 3.22 % | 17 (1) | passes |
| inv_1 | a_none | 25 C | 0.3 V | 2.00 % | 2.82 % | 17 (1) | passes |
| inv_1 | a_none | 25 C | 0.875 V | 0.73 % | 1.52 % | 16 (0) | passes |
| inv_1 | a_none | 25 C | 0.9 V | 0.91 % | 1.48 % | 16 (0) | passes |
| inv_1 | a_none | 125 C | 0.26 V | 2.43 % | 1.45 % | 17 (5) | passes |
| nor3_1 | a_b_0_c_0 | -40 C | 0.425 V | 8.01 % | 8.82 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | -40 C | 0.425 V | 8.21 % | 8.81 % | 17 (5) | misses |
| nor3_1 | c_a_0_b_0 | -40 C | 0.425 V | 9.74 % | 10.40 % | 17 (3) | misses |
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 2.75 % | 4.64 % | 17 (1) | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 3.59 % | 4.93 % | 17 (1) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 0.875 V | | | | playback failed (no operating point) |
| nor3_1 | b_a_0_c_0 | 25 C | 0.875 V | | | | playback failed (no operating point) |
| nor3_1 | a_b_0_c_0 | 25 C | 0.9 V | | | | playback failed (no operating point) |
| nor3_1 | b_a_0_c_0 | 25 C | 0.9 V | | | | playback failed (no operating point) |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 1.62 % | 1.54 % | 17 (2) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.875 V | 2.54 % | 1.74 % | 16 (0) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 0.9 V | 1.41 % | 1.41 % | 16 (0) | passes |
| nor3_1 | a_b_0_c_0 | 125 C | 0.26 V | 4.77 % | 2.76 % | 16 (2) | passes |
| nor3_1 | b_a_0_c_0 | 125 C | 0.26 V | 4.96 % | 5.45 % | 16 (0) | misses |
| nor3_1 | c_a_0_b_0 | 125 C | 0.26 V | 2.04 % | 1.20 % | 16 (2) | passes |

The model column names the related pin and the side-input levels. nor3_1's A and B models hold the pull-up stack node nearest the output as a state; every other model holds the input and the output alone.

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
| sky130_fd_sc_hd__nor3_1__B_Y_negative_unate__A_0_C_0 | 125 C | 0.26 V |

## The two-voltage models of nor3_1

The same playback of models that hold the input and the output alone, from the run `etacurve csm -j 4 --two-voltage --cells sky130_fd_sc_hd__nor3_1 --temperatures 25 --supplies 0.30,1.80 --cache /tmp/named3/cache/csm.sqlite --runs /tmp/named3/runs --output /tmp/named3/two-voltage --pending /dev/null` at commit 4a8a5ac on 2026-12-20.

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 7.89 % | 3.28 % | 17 (1) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 5.75 % | 2.69 % | 17 (1) | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 1.62 % | 1.54 % | 17 (2) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 1.8 V | 21.59 % | 16.76 % | 16 (0) | misses |
| nor3_1 | b_a_0_c_0 | 25 C | 1.8 V | 7.04 % | 3.48 % | 16 (0) | misses |
| nor3_1 | c_a_0_b_0 | 25 C | 1.8 V | 1.71 % | 3.09 % | 17 (1) | passes |

## The stack-state models of nor3_1 at 0.30 and 1.80 V

The same playback of nor3_1's models as delivered, A and B with the stack node as a state, from the run `etacurve csm -j 4 --cells sky130_fd_sc_hd__nor3_1 --temperatures 25 --supplies 0.30,1.80 --cache /tmp/named3/cache/csm.sqlite --runs /tmp/named3/runs --output /tmp/named3/stack --pending /dev/null` at commit 4a8a5ac on 2026-12-20.

| cell | model | temperature | supply | delay | slew | points (zero-crossing class) | verdict |
|---|---|---|---|---|---|---|---|
| nor3_1 | a_b_0_c_0 | 25 C | 0.3 V | 2.66 % | 4.42 % | 17 (1) | passes |
| nor3_1 | b_a_0_c_0 | 25 C | 0.3 V | 3.44 % | 4.76 % | 17 (1) | passes |
| nor3_1 | a_b_0_c_0 | 25 C | 1.8 V | | | | playback failed (no operating point) |
| nor3_1 | b_a_0_c_0 | 25 C | 1.8 V | | | | playback failed (no operating point) |
| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 1.62 % | 1.54 % | 17 (2) | passes |
| nor3_1 | c_a_0_b_0 | 25 C | 1.8 V | 1.71 % | 3.09 % | 17 (1) | passes |

## Functional floors

The lowest fitted supply at each temperature is the cell's floor.

| cell and temperature | floor |
|---|---|
| inv_1 at -40 C | 0.33 V |
| inv_1 at 125 C | 0.25 V |
| inv_1 at 25 C | 0.25 V |
| nor3_1 at -40 C | 0.4 V |
| nor3_1 at 125 C | 0.25 V |
| nor3_1 at 25 C | 0.25 V |

## Histograms

![inv_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__inv_1__025C_0v30.png)
![nor3_1 at 25 C and 0.3 V](csm/sky130_fd_sc_hd__nor3_1__025C_0v30.png)
![inv_1 at 25 C and 0.9 V](csm/sky130_fd_sc_hd__inv_1__025C_0v90.png)
![nor3_1 at 25 C and 0.9 V](csm/sky130_fd_sc_hd__nor3_1__025C_0v90.png)
