# Sign-off report

Command: `make signoff` (`python -m goslice signoff --jobs 2`); 71 s wall with 2 workers.
Supplies: low 0.4 V (tech/supply.toml), high 1.8 V. Simulation corners: tt 27 C, ss -40 C; output swing required >= 90% of VDD.

DRC: each cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; Magic `drc(full)` error boxes and kit `sky130A_mr.drc` (feol, beol, offgrid) markers. LVS: netgen against the hand-written CIRCUIT in the cell's source. Sim: extracted netlist with R and C, all input vectors (conb/fill: DC test). XOR: diff, poly, li1, met1 against all 446 kit hd cells.

| cell | area um2 | hd area um2 | Magic DRC | KLayout DRC | LVS | sim tt+ss, low+1.8 V | XOR vs kit | LEF vs GDS | s |
|---|---:|---:|---|---|---|---|---|---|---:|
| buf_2 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 15.4 |
| conb_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 15.4 |
| fill_1 | 1.251 | 1.251 | clean | clean | netlists do not match | pass | rails only = sky130_fd_sc_hd__fill_1 | ok | 14.1 |
| fill_2 | 2.502 | 2.502 | clean | clean | netlists do not match | pass | rails only = sky130_fd_sc_hd__fill_2 | ok | 14.3 |
| inv_1 | 3.754 | 3.754 | clean | clean | match | pass | no match | ok | 13.6 |
| inv_2 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 13.6 |
| inv_4 | 11.261 | 6.256 | clean | clean | match | pass | no match | ok | 13.9 |
| nand2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 13.7 |
| nor2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 13.7 |

Abutment array (516.31 um x 3 rows, middle row mirrored; every ordered pair of our cells and each beside/above/below kit sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1, alternate cells flipped in X): Magic clean, KLayout clean.

Result: FAILURES above.
