# Lookup between grid points

Written by `etacurve grid -j 4 --rounds 1` at commit 643a305 on 2026-12-22, at the corners tt_025C_1v80, tt_025C_0v30, tt_125C_0v25, tt_n40C_0v40.

At every corner we run each arc between grid points and compare the run with the bilinear lookup
of the table we wrote. The runs sit at the middle of every transition interval at every load, and
at the middle of every load interval both at the middle of every transition interval and at the
last transition, together with the fixed cases of tests/cases/between_points.toml. Where a lookup
misses 3.5 % or 1.4 ps, whichever is larger, the middle of that interval joins
etacurve/grid.toml for that cell and corner, up to 20 transitions and 24 loads, and the
check runs again, for a fixed number of rounds. Every delay is judged this way, so near a zero
crossing, where a slow input makes the delay change sign, a lookup is allowed the floor alone. A lookup
that still misses the specification's 5 % or 2 ps keeps the cell out of that
corner's Liberty.

## Points added

| cell | corner | transitions added | loads added | left out |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 2 | 10 | no |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 3 | 7 | no |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 20 | 24 | between-points check misses the specification's bound in 12 lookups; worst A->Y negative_unate cell_fall at 1.676e+06 ns, 0.0005522 pF (load axis): lookup -536.7 ns against run -269.6 ns, 267 ns off where 13.5 ns is allowed (19.8 times the bound) |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 18 | 24 | between-points check misses the specification's bound in 34 lookups; worst C->Y negative_unate cell_fall at 3.116e+06 ns, 0.001482 pF (transition axis): lookup 39.44 ns against run 155.5 ns, 116 ns off where 7.78 ns is allowed (14.9 times the bound) |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 15 | 23 | between-points check misses the specification's bound in 5 lookups; worst A->Y negative_unate cell_rise at 2.841e+04 ns, 0.001074 pF (transition axis): lookup -6.079 ns against run -4.775 ns, 1.3 ns off where 0.239 ns is allowed (5.46 times the bound) |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 5 | 6 | no |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 20 | 24 | between-points check misses the specification's bound in 25 lookups; worst A->Y negative_unate cell_fall at 1.034e+08 ns, 0.001475 pF (load axis): lookup -2.316e+05 ns against run -1.721e+05 ns, 5.94e+04 ns off where 8.61e+03 ns is allowed (6.9 times the bound) |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 20 | 24 | between-points check misses the specification's bound in 142 lookups; worst A->Y negative_unate cell_fall at 1.566e+08 ns, 0.001878 pF (load axis): lookup -3.511e+04 ns against run 3199 ns, 3.83e+04 ns off where 160 ns is allowed (240 times the bound) |

## Lookups that still miss

Each row counts the runs between grid points of one table whose lookup still misses the refinement
target after the last round, and those of them that miss the specification's 5 % of the run or 2 ps.
It gives the worst of them, with the error allowed there. A table cell crosses zero where its four
values have both signs.

| cell | corner | arc | table | target missed | bound missed | in cells that cross zero | worst at transition (ns) | load (pF) | run (ns) | lookup (ns) | allowed (ns) | times the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | A->Y negative_unate | cell_fall | 15 | 12 | 15 | 1.6763e+06 | 0.0005522 | -269.56 | -536.68 | 13.5 | 19.8 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | A->Y negative_unate | cell_fall | 16 | 11 | 16 | 4.1973e+06 | 0.001561 | -483.94 | -801.92 | 24.2 | 13.1 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | B->Y negative_unate | cell_fall | 14 | 11 | 14 | 3.5306e+06 | 0.001362 | -778.94 | -1200.1 | 38.9 | 10.8 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | C->Y negative_unate | cell_fall | 18 | 12 | 18 | 3.1159e+06 | 0.001482 | 155.51 | 39.442 | 7.78 | 14.9 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | A->Y negative_unate | cell_rise | 10 | 5 | 10 | 28410 | 0.001074 | -4.7746 | -6.079 | 0.239 | 5.46 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | A->Y negative_unate | cell_fall | 35 | 25 | 35 | 1.034e+08 | 0.0014746 | -1.7213e+05 | -2.3155e+05 | 8.61e+03 | 6.9 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | A->Y negative_unate | cell_fall | 24 | 18 | 24 | 1.5663e+08 | 0.0018785 | 3198.6 | -35108 | 160 | 240 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | B->Y negative_unate | cell_fall | 71 | 43 | 48 | 8.7646e+07 | 0.0025266 | 53200 | -66576 | 2.66e+03 | 45 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | 111 | 81 | 70 | 2.0204e+08 | 0.01919 | -2.3737e+05 | -7.0695e+05 | 1.19e+04 | 39.6 |

## Fixed cases

| case | cell | corner | run delay (ns) | run transition (ns) | missed |
|---|---|---|---|---|---|
| nor3_1-b-fall-0v30-sign-change | sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | -807.79 | 7.4836e+05 | no |
| inv_1-a-fall-n40 | sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 5.807e+06 | 1.2114e+07 | no |
| nor3_1-b-fall-n40 | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 2.3074e+07 | 6.1485e+07 | no |
| nor3_1-c-fall-n40 | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 8.1285e+06 | 1.7362e+07 | no |
| nor3_1-c-fall-n40-zero-class | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 8.479e+06 | 1.0819e+08 | no |
| nor3_1-c-fall-n40-sign-change | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | -1.1175e+07 | 1.05e+08 | no |
