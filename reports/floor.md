# Functional floor

Written by `etacurve floor -j 2` at commit 2c0b136 on 2026-12-19, over the 51 corners of the grid.

A cell can be characterised at a corner only where its static output lies within 10% of the right
rail in every input state. We run this DC screen (Bench.screen in etacurve/nldm.py) for every
combinational cell at every corner, and the full configuration names each cell only at the corners
where it passes, in one file for each set of cells that stand together.

## Floors

A cell's floor at a temperature is the lowest supply of the grid at and above which it passes at
every supply. Should a cell fail at one supply and pass again below it, the floor stays above that
failure, and the lower pass is listed under the passes below the floor. Each floor is a supply of
the grid, and the real one lies between it and the next supply below. A floor of 0.25 V means that
the cell passes at every supply of the grid, and one of 1.80 V only that it fails at 0.40 V, since
the grid has no supply in between. None means that the cell fails at the highest supply.

| cell | -40 C | 25 C | 125 C |
|---|---|---|---|
| inv_1 | 0.33 V | 0.25 V | 0.25 V |
| nor3_1 | 0.40 V | 0.25 V | 0.25 V |
| a21oi_2 | 1.80 V | 0.25 V | 0.25 V |
| mux2i_1 | 0.40 V | 0.25 V | 0.25 V |
| xnor2_1 | 0.40 V | 0.25 V | 0.25 V |
| buf_8 | 0.33 V | 0.25 V | 0.25 V |

## Corners that fail

Each row is one output level outside its band. The share is the static output over the supply, and
the expected level is the one that the cell's function gives in that input state.

| cell | corner | output | inputs | share of the rail | expected |
|---|---|---|---|---|---|
| inv_1 | tt_n40C_0v25 | Y | A=0 | 61.0% | high |
| inv_1 | tt_n40C_0v26 | Y | A=0 | 65.3% | high |
| inv_1 | tt_n40C_0v27 | Y | A=0 | 69.9% | high |
| inv_1 | tt_n40C_0v28 | Y | A=0 | 74.3% | high |
| inv_1 | tt_n40C_0v29 | Y | A=0 | 78.5% | high |
| inv_1 | tt_n40C_0v30 | Y | A=0 | 82.3% | high |
| inv_1 | tt_n40C_0v31 | Y | A=0 | 85.7% | high |
| inv_1 | tt_n40C_0v32 | Y | A=0 | 88.8% | high |
| nor3_1 | tt_n40C_0v25 | Y | A=0 B=0 C=0 | 4.5% | high |
| nor3_1 | tt_n40C_0v26 | Y | A=0 B=0 C=0 | 4.4% | high |
| nor3_1 | tt_n40C_0v27 | Y | A=0 B=0 C=0 | 4.4% | high |
| nor3_1 | tt_n40C_0v28 | Y | A=0 B=0 C=0 | 4.4% | high |
| nor3_1 | tt_n40C_0v29 | Y | A=0 B=0 C=0 | 4.5% | high |
| nor3_1 | tt_n40C_0v30 | Y | A=0 B=0 C=0 | 4.7% | high |
| nor3_1 | tt_n40C_0v31 | Y | A=0 B=0 C=0 | 5.0% | high |
| nor3_1 | tt_n40C_0v32 | Y | A=0 B=0 C=0 | 5.5% | high |
| nor3_1 | tt_n40C_0v33 | Y | A=0 B=0 C=0 | 6.2% | high |
| nor3_1 | tt_n40C_0v34 | Y | A=0 B=0 C=0 | 7.2% | high |
| nor3_1 | tt_n40C_0v35 | Y | A=0 B=0 C=0 | 8.8% | high |
| nor3_1 | tt_n40C_0v36 | Y | A=0 B=0 C=0 | 11.4% | high |
| nor3_1 | tt_n40C_0v37 | Y | A=0 B=0 C=0 | 17.1% | high |
| nor3_1 | tt_n40C_0v38 | Y | A=0 B=0 C=0 | 43.7% | high |
| nor3_1 | tt_n40C_0v39 | Y | A=0 B=0 C=0 | 82.7% | high |
| a21oi_2 | tt_n40C_0v25 | Y | A1=0 A2=0 B1=0 | 7.8% | high |
| a21oi_2 | tt_n40C_0v25 | Y | A1=0 A2=1 B1=0 | 7.8% | high |
| a21oi_2 | tt_n40C_0v25 | Y | A1=1 A2=0 B1=0 | 3.6% | high |
| a21oi_2 | tt_n40C_0v26 | Y | A1=0 A2=0 B1=0 | 7.7% | high |
| a21oi_2 | tt_n40C_0v26 | Y | A1=0 A2=1 B1=0 | 7.7% | high |
| a21oi_2 | tt_n40C_0v26 | Y | A1=1 A2=0 B1=0 | 3.4% | high |
| a21oi_2 | tt_n40C_0v27 | Y | A1=0 A2=0 B1=0 | 7.6% | high |
| a21oi_2 | tt_n40C_0v27 | Y | A1=0 A2=1 B1=0 | 7.6% | high |
| a21oi_2 | tt_n40C_0v27 | Y | A1=1 A2=0 B1=0 | 3.3% | high |
| a21oi_2 | tt_n40C_0v28 | Y | A1=0 A2=0 B1=0 | 7.8% | high |
| a21oi_2 | tt_n40C_0v28 | Y | A1=0 A2=1 B1=0 | 7.8% | high |
| a21oi_2 | tt_n40C_0v28 | Y | A1=1 A2=0 B1=0 | 3.3% | high |
| a21oi_2 | tt_n40C_0v29 | Y | A1=0 A2=0 B1=0 | 8.1% | high |
| a21oi_2 | tt_n40C_0v29 | Y | A1=0 A2=1 B1=0 | 8.0% | high |
| a21oi_2 | tt_n40C_0v29 | Y | A1=1 A2=0 B1=0 | 3.3% | high |
| a21oi_2 | tt_n40C_0v30 | Y | A1=0 A2=0 B1=0 | 8.6% | high |
| a21oi_2 | tt_n40C_0v30 | Y | A1=0 A2=1 B1=0 | 8.6% | high |
| a21oi_2 | tt_n40C_0v30 | Y | A1=1 A2=0 B1=0 | 3.4% | high |
| a21oi_2 | tt_n40C_0v31 | Y | A1=0 A2=0 B1=0 | 9.6% | high |
| a21oi_2 | tt_n40C_0v31 | Y | A1=0 A2=1 B1=0 | 9.5% | high |
| a21oi_2 | tt_n40C_0v31 | Y | A1=1 A2=0 B1=0 | 3.6% | high |
| a21oi_2 | tt_n40C_0v32 | Y | A1=0 A2=0 B1=0 | 11.3% | high |
| a21oi_2 | tt_n40C_0v32 | Y | A1=0 A2=1 B1=0 | 11.2% | high |
| a21oi_2 | tt_n40C_0v32 | Y | A1=1 A2=0 B1=0 | 3.9% | high |
| a21oi_2 | tt_n40C_0v33 | Y | A1=0 A2=0 B1=0 | 14.5% | high |
| a21oi_2 | tt_n40C_0v33 | Y | A1=0 A2=1 B1=0 | 14.1% | high |
| a21oi_2 | tt_n40C_0v33 | Y | A1=1 A2=0 B1=0 | 4.4% | high |
| a21oi_2 | tt_n40C_0v34 | Y | A1=0 A2=0 B1=0 | 22.8% | high |
| a21oi_2 | tt_n40C_0v34 | Y | A1=0 A2=1 B1=0 | 20.9% | high |
| a21oi_2 | tt_n40C_0v34 | Y | A1=1 A2=0 B1=0 | 5.2% | high |
| a21oi_2 | tt_n40C_0v35 | Y | A1=0 A2=0 B1=0 | 54.2% | high |
| a21oi_2 | tt_n40C_0v35 | Y | A1=0 A2=1 B1=0 | 46.4% | high |
| a21oi_2 | tt_n40C_0v35 | Y | A1=1 A2=0 B1=0 | 6.3% | high |
| a21oi_2 | tt_n40C_0v36 | Y | A1=0 A2=0 B1=0 | 82.2% | high |
| a21oi_2 | tt_n40C_0v36 | Y | A1=0 A2=1 B1=0 | 78.4% | high |
| a21oi_2 | tt_n40C_0v36 | Y | A1=1 A2=0 B1=0 | 8.0% | high |
| a21oi_2 | tt_n40C_0v37 | Y | A1=0 A2=1 B1=0 | 89.0% | high |
| a21oi_2 | tt_n40C_0v37 | Y | A1=1 A2=0 B1=0 | 11.4% | high |
| a21oi_2 | tt_n40C_0v38 | Y | A1=1 A2=0 B1=0 | 21.5% | high |
| a21oi_2 | tt_n40C_0v39 | Y | A1=1 A2=0 B1=0 | 67.8% | high |
| a21oi_2 | tt_n40C_0v40 | Y | A1=1 A2=0 B1=0 | 89.8% | high |
| mux2i_1 | tt_n40C_0v25 | Y | A0=0 A1=0 S=0 | 60.9% | high |
| mux2i_1 | tt_n40C_0v25 | Y | A0=0 A1=0 S=1 | 60.9% | high |
| mux2i_1 | tt_n40C_0v25 | Y | A0=0 A1=1 S=0 | 9.0% | high |
| mux2i_1 | tt_n40C_0v25 | Y | A0=1 A1=0 S=1 | 9.0% | high |
| mux2i_1 | tt_n40C_0v26 | Y | A0=0 A1=0 S=0 | 65.1% | high |
| mux2i_1 | tt_n40C_0v26 | Y | A0=0 A1=0 S=1 | 65.1% | high |
| mux2i_1 | tt_n40C_0v26 | Y | A0=0 A1=1 S=0 | 8.4% | high |
| mux2i_1 | tt_n40C_0v26 | Y | A0=1 A1=0 S=1 | 8.4% | high |
| mux2i_1 | tt_n40C_0v27 | Y | A0=0 A1=0 S=0 | 69.6% | high |
| mux2i_1 | tt_n40C_0v27 | Y | A0=0 A1=0 S=1 | 69.6% | high |
| mux2i_1 | tt_n40C_0v27 | Y | A0=0 A1=1 S=0 | 8.0% | high |
| mux2i_1 | tt_n40C_0v27 | Y | A0=1 A1=0 S=1 | 8.0% | high |
| mux2i_1 | tt_n40C_0v28 | Y | A0=0 A1=0 S=0 | 73.9% | high |
| mux2i_1 | tt_n40C_0v28 | Y | A0=0 A1=0 S=1 | 73.9% | high |
| mux2i_1 | tt_n40C_0v28 | Y | A0=0 A1=1 S=0 | 7.7% | high |
| mux2i_1 | tt_n40C_0v28 | Y | A0=1 A1=0 S=1 | 7.7% | high |
| mux2i_1 | tt_n40C_0v29 | Y | A0=0 A1=0 S=0 | 77.9% | high |
| mux2i_1 | tt_n40C_0v29 | Y | A0=0 A1=0 S=1 | 77.9% | high |
| mux2i_1 | tt_n40C_0v29 | Y | A0=0 A1=1 S=0 | 7.6% | high |
| mux2i_1 | tt_n40C_0v29 | Y | A0=1 A1=0 S=1 | 7.6% | high |
| mux2i_1 | tt_n40C_0v30 | Y | A0=0 A1=0 S=0 | 81.6% | high |
| mux2i_1 | tt_n40C_0v30 | Y | A0=0 A1=0 S=1 | 81.6% | high |
| mux2i_1 | tt_n40C_0v30 | Y | A0=0 A1=1 S=0 | 7.6% | high |
| mux2i_1 | tt_n40C_0v30 | Y | A0=1 A1=0 S=1 | 7.6% | high |
| mux2i_1 | tt_n40C_0v31 | Y | A0=0 A1=0 S=0 | 84.8% | high |
| mux2i_1 | tt_n40C_0v31 | Y | A0=0 A1=0 S=1 | 84.8% | high |
| mux2i_1 | tt_n40C_0v31 | Y | A0=0 A1=1 S=0 | 7.7% | high |
| mux2i_1 | tt_n40C_0v31 | Y | A0=1 A1=0 S=1 | 7.7% | high |
| mux2i_1 | tt_n40C_0v32 | Y | A0=0 A1=0 S=0 | 87.6% | high |
| mux2i_1 | tt_n40C_0v32 | Y | A0=0 A1=0 S=1 | 87.6% | high |
| mux2i_1 | tt_n40C_0v32 | Y | A0=0 A1=1 S=0 | 8.1% | high |
| mux2i_1 | tt_n40C_0v32 | Y | A0=1 A1=0 S=1 | 8.1% | high |
| mux2i_1 | tt_n40C_0v33 | Y | A0=0 A1=1 S=0 | 8.8% | high |
| mux2i_1 | tt_n40C_0v33 | Y | A0=1 A1=0 S=1 | 8.8% | high |
| mux2i_1 | tt_n40C_0v34 | Y | A0=0 A1=1 S=0 | 9.8% | high |
| mux2i_1 | tt_n40C_0v34 | Y | A0=1 A1=0 S=1 | 9.8% | high |
| mux2i_1 | tt_n40C_0v35 | Y | A0=0 A1=1 S=0 | 11.6% | high |
| mux2i_1 | tt_n40C_0v35 | Y | A0=1 A1=0 S=1 | 11.6% | high |
| mux2i_1 | tt_n40C_0v36 | Y | A0=0 A1=1 S=0 | 15.0% | high |
| mux2i_1 | tt_n40C_0v36 | Y | A0=1 A1=0 S=1 | 15.0% | high |
| mux2i_1 | tt_n40C_0v37 | Y | A0=0 A1=1 S=0 | 25.9% | high |
| mux2i_1 | tt_n40C_0v37 | Y | A0=1 A1=0 S=1 | 25.9% | high |
| mux2i_1 | tt_n40C_0v38 | Y | A0=0 A1=1 S=0 | 69.0% | high |
| mux2i_1 | tt_n40C_0v38 | Y | A0=1 A1=0 S=1 | 68.9% | high |
| mux2i_1 | tt_n40C_0v39 | Y | A0=0 A1=1 S=0 | 87.6% | high |
| mux2i_1 | tt_n40C_0v39 | Y | A0=1 A1=0 S=1 | 87.6% | high |
| xnor2_1 | tt_n40C_0v25 | Y | A=0 B=0 | 14.6% | high |
| xnor2_1 | tt_n40C_0v25 | Y | A=0 B=1 | 92.7% | low |
| xnor2_1 | tt_n40C_0v26 | Y | A=0 B=0 | 12.0% | high |
| xnor2_1 | tt_n40C_0v26 | Y | A=0 B=1 | 93.0% | low |
| xnor2_1 | tt_n40C_0v27 | Y | A=0 B=0 | 10.4% | high |
| xnor2_1 | tt_n40C_0v27 | Y | A=0 B=1 | 93.3% | low |
| xnor2_1 | tt_n40C_0v28 | Y | A=0 B=0 | 9.3% | high |
| xnor2_1 | tt_n40C_0v28 | Y | A=0 B=1 | 93.5% | low |
| xnor2_1 | tt_n40C_0v29 | Y | A=0 B=0 | 8.7% | high |
| xnor2_1 | tt_n40C_0v29 | Y | A=0 B=1 | 93.8% | low |
| xnor2_1 | tt_n40C_0v30 | Y | A=0 B=0 | 8.4% | high |
| xnor2_1 | tt_n40C_0v30 | Y | A=0 B=1 | 94.0% | low |
| xnor2_1 | tt_n40C_0v31 | Y | A=0 B=0 | 8.3% | high |
| xnor2_1 | tt_n40C_0v31 | Y | A=0 B=1 | 94.2% | low |
| xnor2_1 | tt_n40C_0v32 | Y | A=0 B=0 | 8.5% | high |
| xnor2_1 | tt_n40C_0v32 | Y | A=0 B=1 | 94.3% | low |
| xnor2_1 | tt_n40C_0v33 | Y | A=0 B=0 | 9.1% | high |
| xnor2_1 | tt_n40C_0v33 | Y | A=0 B=1 | 94.2% | low |
| xnor2_1 | tt_n40C_0v34 | Y | A=0 B=0 | 10.1% | high |
| xnor2_1 | tt_n40C_0v34 | Y | A=0 B=1 | 82.7% | low |
| xnor2_1 | tt_n40C_0v35 | Y | A=0 B=0 | 11.8% | high |
| xnor2_1 | tt_n40C_0v36 | Y | A=0 B=0 | 15.3% | high |
| xnor2_1 | tt_n40C_0v37 | Y | A=0 B=0 | 26.8% | high |
| xnor2_1 | tt_n40C_0v38 | Y | A=0 B=0 | 70.5% | high |
| xnor2_1 | tt_n40C_0v39 | Y | A=0 B=0 | 87.9% | high |
| buf_8 | tt_n40C_0v25 | X | A=0 | 16.3% | low |
| buf_8 | tt_n40C_0v25 | X | A=1 | 60.0% | high |
| buf_8 | tt_n40C_0v26 | X | A=0 | 11.1% | low |
| buf_8 | tt_n40C_0v26 | X | A=1 | 64.5% | high |
| buf_8 | tt_n40C_0v27 | X | A=1 | 69.3% | high |
| buf_8 | tt_n40C_0v28 | X | A=1 | 73.9% | high |
| buf_8 | tt_n40C_0v29 | X | A=1 | 78.2% | high |
| buf_8 | tt_n40C_0v30 | X | A=1 | 82.1% | high |
| buf_8 | tt_n40C_0v31 | X | A=1 | 85.6% | high |
| buf_8 | tt_n40C_0v32 | X | A=1 | 88.7% | high |

## Configurations

The command rewrites these files and removes any file of an earlier split. Each keeps the grid's
order of corners, and together they name every corner once.

| file | cells left out | corners | where |
|---|---|---|---|
| signoff/etacurve-full-without-inv_1-nor3_1-a21oi_2-mux2i_1-xnor2_1-buf_8.toml | inv_1, nor3_1, a21oi_2, mux2i_1, xnor2_1 and buf_8 | 8 | tt_n40C_0v25, tt_n40C_0v26, tt_n40C_0v27, tt_n40C_0v28, tt_n40C_0v29, tt_n40C_0v30, tt_n40C_0v31, tt_n40C_0v32 |
| signoff/etacurve-full-without-nor3_1-a21oi_2-mux2i_1-xnor2_1.toml | nor3_1, a21oi_2, mux2i_1 and xnor2_1 | 7 | tt_n40C_0v33, tt_n40C_0v34, tt_n40C_0v35, tt_n40C_0v36, tt_n40C_0v37, tt_n40C_0v38, tt_n40C_0v39 |
| signoff/etacurve-full-without-a21oi_2.toml | a21oi_2 | 1 | tt_n40C_0v40 |
| signoff/etacurve-full.toml | none | 35 | the rest of the grid |

## Cells that hold state

The screen of dfxtp_1 is a transient sequence that writes and holds each level, and it is not built
yet. This run does not screen such a cell, and every configuration keeps it at every corner.
