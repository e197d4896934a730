# Lookup between transition points

Written by `etacurve grid --rounds 1 -j 4` at commit ff47bc7 on 2026-12-19, at the corners tt_025C_1v80, tt_025C_0v30, tt_125C_0v25, tt_n40C_0v40.

At every corner we run each arc at the middle of every transition interval, at every load of
the kit's index, and compare the run with the bilinear lookup of the written table. Where a
lookup misses 3.5 % or 1.4 ps, the middle of that interval joins
etacurve/grid.toml for that cell and corner, and the check runs again, for a fixed number of rounds.

These lookups still missed after the last round. Where the table's values at the two ends of
the interval have opposite signs, the delay crosses zero inside it and a share of the delay
means little. The table lists the run and the lookup in ns.

| cell | corner | arc | table | interval (x scale) | load (pF) | crosses zero | run | lookup | error |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | B->Y negative_unate | cell_fall | 0.2424 to 0.2624 | 0.0005 | yes | -4.866e+04 | -5.805e+04 | -9.39e+03 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | B->Y negative_unate | cell_fall | 0.4665 to 0.5126 | 0.002354 | yes | 7.695e+04 | 5.676e+04 | -2.02e+04 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | 0.1051 to 0.1138 | 0.0005 | yes | 8.141e+04 | 7.179e+04 | -9.63e+03 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | 0.1424 to 0.1524 | 0.001085 | yes | -2.056e+05 | -2.142e+05 | -8.54e+03 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | 0.2024 to 0.2224 | 0.002354 | yes | 2.573e+05 | 2.339e+05 | -2.34e+04 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | 0.7038 to 0.7568 | 0.01109 | yes | -9.364e+05 | -9.821e+05 | -4.57e+04 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | C->Y negative_unate | cell_fall | 1.394 to 1.5 | 0.02405 | yes | 4.903e+05 | 4.012e+05 | -8.91e+04 |
