# Lookup between grid points

Written by `etacurve grid -j 5` at commit 4ff28d6 on 2026-12-20, at the corners tt_025C_1v80, tt_025C_0v30, tt_125C_0v25, tt_n40C_0v40.

At every corner we run each arc between grid points and compare the run with the bilinear lookup
of the table we wrote. The runs sit at the middle of every transition interval at every load, and
at the middle of every load interval both at the middle of every transition interval and at the
last transition, together with the fixed cases of tests/cases/between_points.toml. Where a lookup
misses 3.5 % or 1.4 ps, the middle of that interval joins etacurve/grid.toml
for that cell and corner, up to 20 transitions and 24 loads, and the check runs
again, for a fixed number of rounds. A delay under a tenth of its input transition is in the zero-crossing
class, and its error is judged as a share of that transition instead, against 0.35 % here and
0.5 % for the specification, so that the bound does not jump at the class's edge. Intervals
in which the delay changes sign are split like the others, because every delay is then allowed at least
that share of its transition. A lookup that still misses the specification's 5 % or 2 ps keeps the cell out of that corner's Liberty.

## Points added

| cell | corner | transitions added | loads added | left out |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 2 | 10 | no |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 3 | 6 | no |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 8 | 10 | no |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 8 | 9 | no |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 6 | 8 | no |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 5 | 6 | no |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 9 | 11 | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 20 | 24 | no |

## Lookups that still miss

Each row is a run between grid points whose lookup misses the refinement target after the last
round. The error is the lookup's, as a share of the run and as a share of the input transition.
In the zero-crossing class (a delay under a tenth of the input transition) the second is judged. The last
column says whether the row misses the specification's bound by the rule that applies to it.

| cell | corner | arc | table | axis | transition (ns) | load (pF) | crosses zero | run (ns) | lookup (ns) | error | of transition | misses the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | transition | 7.1897e+07 | 0.005856 | yes | -2.3869e+05 | -4.9063e+05 | -105.55 % | -0.350 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 1.6493e+07 | 0.00064625 | no | 1.1837e+06 | 1.1215e+06 | -5.25 % | -0.377 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 3.803e+07 | 0.003387 | no | 2.7021e+06 | 2.565e+06 | -5.07 % | -0.361 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 7.1897e+07 | 0.0047643 | no | -4.6041e+06 | -4.8876e+06 | -6.16 % | -0.394 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 7.1897e+07 | 0.0054823 | yes | -1.6128e+06 | -1.9186e+06 | -18.96 % | -0.425 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 7.1897e+07 | 0.0062295 | yes | 1.0205e+06 | 7.2039e+05 | -29.41 % | -0.417 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 7.1897e+07 | 0.0069765 | yes | 3.2468e+06 | 2.9642e+06 | -8.70 % | -0.393 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 7.1897e+07 | 0.0077235 | no | 5.1491e+06 | 4.8867e+06 | -5.10 % | -0.365 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 7.1897e+07 | 0.008844 | no | 7.5339e+06 | 7.2322e+06 | -4.00 % | -0.420 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 8.7646e+07 | 0.008844 | yes | 4.0136e+06 | 3.6855e+06 | -8.17 % | -0.374 % | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | load | 2.0204e+08 | 0.022432 | yes | 9.6413e+06 | 8.9307e+06 | -7.37 % | -0.352 % | no |

## Fixed cases

| case | cell | corner | run delay (ns) | run transition (ns) | missed |
|---|---|---|---|---|---|
| inv_1-a-fall-n40 | sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 5.8069e+06 | 1.2114e+07 | no |
| nor3_1-b-fall-n40 | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 2.3074e+07 | 6.1485e+07 | no |
| nor3_1-c-fall-n40 | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 8.1285e+06 | 1.7362e+07 | no |
| nor3_1-c-fall-n40-zero-class | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 8.479e+06 | 1.0819e+08 | no |
