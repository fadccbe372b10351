# Sign-off report

Command: `make signoff` (`python -m goslice signoff --jobs 2`); 15 s wall with 2 workers.
Supplies: low 0.4 V (tech/supply.toml), high 1.8 V. Simulation corners: tt 27 C, ss -40 C, tt 125 C; output swing required >= 90% of VDD.

DRC: each cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; Magic `drc(full)` error boxes and kit `sky130A_mr.drc` (feol, beol, offgrid) markers. LVS: netgen against the hand-written CIRCUIT in the cell's source. Sim: extracted netlist with R and C, all input vectors (conb/fill: DC test). XOR: diff, poly, li1, met1 against all 446 kit hd cells.

| cell | area um2 | hd area um2 | Magic DRC | KLayout DRC | LVS | sim (3 corners) x (low, 1.8 V) | XOR vs kit | LEF vs GDS | s |
|---|---:|---:|---|---|---|---|---|---|---:|
| buf_2 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 14.2 |

Abutment array (28.25 um x 3 rows, middle row mirrored; every ordered pair of our cells and each beside/above/below kit sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1, alternate cells flipped in X): Magic clean, KLayout clean.

Result: every cell clean in every column.
