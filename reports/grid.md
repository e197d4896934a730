# Lookup between grid points

Written by `etacurve grid -j 6` at commit 2c0b136 on 2026-12-19, at the corners tt_025C_1v80, tt_025C_0v30, tt_125C_0v25, tt_n40C_0v40.

At every corner we run each arc between grid points and compare the run with the bilinear lookup
of the table we wrote. The runs sit at the middle of every transition interval at every load, and
at the middle of every load interval both at the middle of every transition interval and at the
last transition, together with the fixed cases of tests/cases/between_points.toml. Where a lookup
misses 3.5 % or 1.4 ps, the middle of that interval joins etacurve/grid.toml
for that cell and corner, up to 20 transitions and 24 loads, and the check runs
again, for a fixed number of rounds. A delay under a tenth of its input transition is judged as a share
of that transition instead. An interval in which the delay changes sign is never split, because a share
of a delay near zero cannot converge. A lookup that still misses the specification's 5 % or
2 ps outside such an interval keeps the cell out of that corner's Liberty.

## Points added

| cell | corner | transitions added | loads added | left out |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 2 | 10 | no |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 3 | 6 | no |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 8 | 12 | no |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 8 | 10 | no |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 6 | 7 | no |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 5 | 5 | no |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 9 | 13 | no |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 18 | 23 | no |

## Lookups that still miss

After the last round no lookup missed.

## Fixed cases

| case | cell | corner | run delay (ns) | run transition (ns) | missed |
|---|---|---|---|---|---|
| inv_1-a-fall-n40 | sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 5.8069e+06 | 1.2114e+07 | no |
| nor3_1-b-fall-n40 | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 2.3074e+07 | 6.1485e+07 | no |
| nor3_1-c-fall-n40 | sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 8.1285e+06 | 1.7362e+07 | no |
