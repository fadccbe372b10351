# Sign-off report

Command: `make signoff` (`python -m goslice signoff --jobs 3`); 600 s wall with 3 workers.
Supplies: low 0.4 V (tech/supply.toml), high 1.8 V. Simulation corners: tt 27 C, ss -40 C, tt 125 C; output swing required >= 90% of VDD.

DRC: each cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; Magic `drc(full)` error boxes and kit `sky130A_mr.drc` (feol, beol, offgrid) markers. LVS: netgen against the hand-written CIRCUIT in the cell's source. Sim: extracted netlist with R and C, all input vectors (conb/fill: DC test). XOR: diff, poly, li1, met1 against all 446 kit hd cells.

| cell | area um2 | hd area um2 | Magic DRC | KLayout DRC | LVS | sim (3 corners) x (low, 1.8 V) | XOR vs kit | LEF vs GDS | s |
|---|---:|---:|---|---|---|---|---|---|---:|
| aoi21_1 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 36.5 |
| buf_2 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 37.6 |
| conb_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 35.6 |
| dff_1 | 36.285 | 20.019 | clean | clean | match | pass | no match | ok | 57.9 |
| edff_1 | 48.797 | 30.029 | clean | clean | match | pass | no match | ok | 78.7 |
| edff_eq_1 | 58.806 | - | clean | clean | match | pass | no match | ok | 109.3 |
| fill_1 | 1.251 | 1.251 | clean | clean | pins match (no devices) | pass | rails only = sky130_fd_sc_hd__fill_1 | ok | 49.8 |
| fill_2 | 2.502 | 2.502 | clean | clean | pins match (no devices) | pass | rails only = sky130_fd_sc_hd__fill_2 | ok | 43.3 |
| inv_1 | 3.754 | 3.754 | clean | clean | match | pass | no match | ok | 38.0 |
| inv_2 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 37.9 |
| inv_4 | 11.261 | 6.256 | clean | clean | match | pass | no match | ok | 38.5 |
| nand2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 35.0 |
| nor2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 37.0 |
| oai21_1 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 34.6 |
| sdff_1 | 48.797 | 26.275 | clean | clean | match | pass | no match | ok | 75.1 |
| sdff_eq_1 | 58.806 | - | clean | clean | match | pass | no match | ok | 110.6 |
| sedff_1 | 58.806 | 36.285 | clean | clean | match | pass | no match | ok | 95.3 |
| sedff_2 | 61.309 | 37.536 | clean | clean | match | pass | no match | ok | 99.5 |
| sedff_eq_1 | 68.816 | - | clean | clean | match | pass | no match | ok | 116.3 |
| xnor2_1 | 16.266 | 8.758 | clean | clean | match | pass | no match | ok | 37.3 |
| xor2_1 | 16.266 | 8.758 | clean | clean | match | pass | no match | ok | 35.1 |

Abutment array (9513.45 um x 3 rows, middle row mirrored; every ordered pair of our cells and each beside/above/below kit sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1, alternate cells flipped in X): Magic clean, KLayout clean.

Result: every cell clean in every column.
