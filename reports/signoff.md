# Sign-off report

Command: `make signoff` (`python -m goslice signoff --jobs 8`); 293 s wall with 8 workers.
Supplies: low 0.4 V (tech/supply.toml), high 1.8 V. Simulation corners: tt 27 C, ss -40 C, tt 125 C; output swing required >= 90% of VDD.

DRC: each cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; Magic `drc(full)` error boxes and kit `sky130A_mr.drc` (feol, beol, offgrid) markers. LVS: netgen against the hand-written CIRCUIT in the cell's source. Sim: extracted netlist with R and C, all input vectors (conb/fill: DC test). XOR: diff, poly, li1, met1 against all 446 kit hd cells.

| cell | area um2 | hd area um2 | Magic DRC | KLayout DRC | LVS | sim (3 corners) x (low, 1.8 V) | XOR vs kit | LEF vs GDS | s |
|---|---:|---:|---|---|---|---|---|---|---:|
| aoi21_1 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 13.3 |
| buf_2 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 16.4 |
| conb_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 12.8 |
| dff_1 | 36.285 | 20.019 | clean | clean | match | pass | no match | ok | 43.8 |
| edff_1 | 48.797 | 30.029 | clean | clean | match | pass | no match | ok | 59.9 |
| edff_eq_1 | 58.806 | - | clean | clean | match | pass | no match | ok | 75.2 |
| fill_1 | 1.251 | 1.251 | clean | clean | pins match (no devices) | pass | rails only = sky130_fd_sc_hd__fill_1 | ok | 11.4 |
| fill_2 | 2.502 | 2.502 | clean | clean | pins match (no devices) | pass | rails only = sky130_fd_sc_hd__fill_2 | ok | 15.1 |
| inv_1 | 3.754 | 3.754 | clean | clean | match | pass | no match | ok | 17.2 |
| inv_2 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 20.8 |
| inv_4 | 11.261 | 6.256 | clean | clean | match | pass | no match | ok | 17.3 |
| nand2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 15.2 |
| nor2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 16.3 |
| oai21_1 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 18.2 |
| sdff_1 | 48.797 | 26.275 | clean | clean | match | pass | no match | ok | 67.4 |
| sdff_eq_1 | 58.806 | - | clean | clean | match | pass | no match | ok | 69.3 |
| sedff_1 | 58.806 | 36.285 | clean | clean | match | pass | no match | ok | 69.9 |
| sedff_2 | 61.309 | 37.536 | clean | clean | match | pass | no match | ok | 79.5 |
| sedff_eq_1 | 68.816 | - | clean | clean | match | pass | no match | ok | 82.1 |
| xnor2_1 | 16.266 | 8.758 | clean | clean | match | pass | no match | ok | 25.0 |
| xor2_1 | 16.266 | 8.758 | clean | clean | match | pass | no match | ok | 17.4 |

Abutment array (9513.45 um x 3 rows, middle row mirrored; every ordered pair of our cells and each beside/above/below kit sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1, alternate cells flipped in X): Magic clean, KLayout clean.

Result: every cell clean in every column.
