# Characterisation cost

These figures come from commit acd3e21, run on 2026-12-19, 20:37 to 20:44 UTC with `python -m etacurve lib -j 2 (empty cache)`.
Other jobs ran on the machine's other cores during the run.

## Measured units

A unit is one cell at one corner on one worker. It loads the deck once and runs every
transient of the cell's arcs, side states and grid points.

| cell | corner | transients | ms per transient | model load (s) | unit (s) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 252 | 60 | 11.3 | 27.4 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_0v30 | 977 | 127 | 10.9 | 137.8 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 126 | 71 | 10.5 | 20.4 |
| sky130_fd_sc_hd__nor3_1 | tt_025C_1v80 | 431 | 159 | 11.6 | 81.7 |
| sky130_fd_sc_hd__inv_1 | tt_125C_0v25 | 252 | 61 | 9.5 | 25.7 |
| sky130_fd_sc_hd__nor3_1 | tt_125C_0v25 | 512 | 127 | 9.9 | 76.6 |
| sky130_fd_sc_hd__inv_1 | tt_n40C_0v40 | 308 | 61 | 9.4 | 29.2 |
| sky130_fd_sc_hd__nor3_1 | tt_n40C_0v40 | 1736 | 124 | 11.5 | 230.1 |

The slew-scale units, one per corner, took 52 s together.
A model load took 9.4 to 11.6 s.

## Projection

We price the 5 cells not built yet by their transients and by a time per transient that
grows with the transistors, 28 ms plus 17.7 ms per transistor, fitted to
the measured units. Each cell gets the mean of 21 transition points that the measured
cells have per corner, and dfxtp_1 gets 520 runs per corner.

| cell | transistors | projected CPU time per corner (s) |
|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 12 | 363 |
| sky130_fd_sc_hd__mux2i_1 | 10 | 372 |
| sky130_fd_sc_hd__xnor2_1 | 10 | 251 |
| sky130_fd_sc_hd__buf_8 | 22 | 133 |
| sky130_fd_sc_hd__dfxtp_1 | 24 | 246 |

| figure | value |
|---|---|
| measured CPU time of this run | 11.3 min |
| projected CPU time, 7 cells at these 4 corners | 102.3 min |
| projected CI characterisation on 2 cores | 51.2 min |
| projected whole grid of 51 corners on 8 cores | 2.7 h |

The whole-grid figure assumes every corner costs the mean of the measured corners, with
the same number of added transition points.
