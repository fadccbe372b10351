# Sign-off report

Command: `make signoff` (`python -m goslice signoff --jobs 4`); 140 s wall with 4 workers.
Supplies: low 0.4 V (tech/supply.toml), high 1.8 V. Simulation corners: tt 27 C, ss -40 C, tt 125 C; output swing required >= 90% of VDD.

DRC: each cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; Magic `drc(full)` error boxes and kit `sky130A_mr.drc` (feol, beol, offgrid) markers. LVS: netgen against the hand-written CIRCUIT in the cell's source. Sim: extracted netlist with R and C, all input vectors (conb/fill: DC test). XOR: diff, poly, li1, met1 against all 446 kit hd cells. s: the cell's own job (LVS, R+C extraction, simulation); the DRC of all cells runs in one Magic process and in KLayout processes shared by the cells.

| cell | area um2 | hd area um2 | Magic DRC | KLayout DRC | LVS | sim (3 corners) x (low, 1.8 V) | XOR vs kit | LEF vs GDS | s |
|---|---:|---:|---|---|---|---|---|---|---:|
| aoi21_1 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 1.1 |
| buf_2 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 0.6 |
| conb_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 0.3 |
| dff_1 | 36.285 | 20.019 | clean | clean | match | pass | no match | ok | 15.2 |
| edff_1 | 48.797 | 30.029 | clean | clean | match | pass | no match | ok | 22.1 |
| edff_eq_1 | 58.806 | - | clean | clean | match | pass | no match | ok | 33.1 |
| fill_1 | 1.251 | 1.251 | clean | clean | pins match (no devices) | pass | rails only = sky130_fd_sc_hd__fill_1 | ok | 0.1 |
| fill_2 | 2.502 | 2.502 | clean | clean | pins match (no devices) | pass | rails only = sky130_fd_sc_hd__fill_2 | ok | 0.1 |
| inv_1 | 3.754 | 3.754 | clean | clean | match | pass | no match | ok | 0.3 |
| inv_2 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 0.4 |
| inv_4 | 11.261 | 6.256 | clean | clean | match | pass | no match | ok | 0.6 |
| nand2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 0.5 |
| nor2_1 | 6.256 | 3.754 | clean | clean | match | pass | no match | ok | 0.4 |
| oai21_1 | 8.758 | 5.005 | clean | clean | match | pass | no match | ok | 0.7 |
| sdff_1 | 48.797 | 26.275 | clean | clean | match | pass | no match | ok | 27.6 |
| sdff_eq_1 | 58.806 | - | clean | clean | match | pass | no match | ok | 49.0 |
| sedff_1 | 58.806 | 36.285 | clean | clean | match | pass | no match | ok | 35.8 |
| sedff_2 | 61.309 | 37.536 | clean | clean | match | pass | no match | ok | 42.0 |
| sedff_eq_1 | 68.816 | - | clean | clean | match | pass | no match | ok | 73.8 |
| xnor2_1 | 16.266 | 8.758 | clean | clean | match | pass | no match | ok | 0.8 |
| xor2_1 | 16.266 | 8.758 | clean | clean | match | pass | no match | ok | 0.9 |

Abutment array (9513.45 um x 3 rows, middle row mirrored; every ordered pair of our cells and each beside/above/below kit sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1, alternate cells flipped in X): Magic clean, KLayout clean.

Result: every cell clean in every column.

## What CI damages to prove these checks

Each a copy damaged by a test in `tests/cases` (never by goslice); the test asserts the check's failure.

| check | damaged copy | test |
|---|---|---|
| DRC | inv_1's A pad one grid step closer than li.3 to the Y strap (exactly at li.3: clean) | `test_03_signoff.py::test_spacing_cut_fails_drc` |
| LVS | inv_1 without the only contact of its gate A | `test_03_signoff.py::test_only_contact_removed_fails_lvs` |
| LVS | inv_1, dff_1: one device's W (an nFET) or L (a pFET) one grid step past the netgen set-up's tolerance, in the layout (DRC-clean) or in the reference; one step inside it matches | `test_03_signoff.py::test_lvs_alone_catches_a_device_past_the_tolerance` |
| LVS | inv_1, dff_1, fill_1: two ports swapped in the subckt line of the reference or of the extracted layout netlist (netgen alone matches them by name; the port order against the registry tells) | `test_03_signoff.py::test_lvs_alone_catches_two_ports_swapped` |
| LVS | aoi21_1 with its inputs swapped | `test_06_complex.py::test_aoi21_inputs_swapped_fail_lvs_and_simulation` |
| LVS | oai21_1 with its series node cut | `test_06_complex.py::test_oai21_series_node_cut_fails_lvs` |
| LVS | sdff_1 with D and SI swapped | `test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs` |
| LVS | the equalized flops with the equalizer's feedback cut | `test_07_flops.py::test_cut_equalizer_feedback_fails_threshold_test_and_lvs` |
| LVS | hierarchical: one nFET W in a subcell 0.98 % and 1.01 % off (two inv_1) | `test_03_signoff.py::test_hierarchical_lvs_property_inside_a_subcell` |
| LVS | the slice: one nFET W of a subcell 1.01 % / 0.995 % off, in the layout netlist or the cell references | `test_10_slice.py::test_slice_lvs_catches_a_subcell_device_past_the_tolerance` |
| LVS | the slice: two ports of a subcell swapped in its subckt line, in the layout netlist or the cell references | `test_10_slice.py::test_slice_lvs_catches_two_ports_swapped_in_a_subcell` |
| LVS | the slice: two ports swapped in the top subckt line of its SPICE reference or of its extracted layout netlist | `test_10_slice.py::test_slice_lvs_catches_two_top_ports_swapped` |
| LVS | the block: one nFET W of a subcell 1.01 % / 0.995 % off, in the layout netlist or the cell references | `test_11_block.py::test_block_lvs_catches_a_subcell_device_past_the_tolerance` |
| LVS | the block: two ports of a subcell swapped in its subckt line, in the layout netlist or the cell references | `test_11_block.py::test_block_lvs_catches_two_ports_swapped_in_a_subcell` |
| LVS | the block: two ports swapped in the top subckt line of the extracted layout netlist (held to the RTL's order) | `test_11_block.py::test_block_lvs_catches_two_top_ports_swapped` |
| LVS | the ORFS slice: two ports swapped in the top subckt line of the extracted layout netlist | `test_12_slice_orfs.py::test_orfs_slice_lvs_catches_two_top_ports_swapped` |
| LVS | the ORFS slice: the SI pins of two flops swapped in its powered netlist | `test_12_slice_orfs.py::test_damaged_copy_is_caught` |
