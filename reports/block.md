# Test block: every row cell of goslice_sc_lv through OpenROAD-flow-scripts (issue 7, part 2)

Command: `python -m goslice block [--jobs N]` (default N = nproc); test: `tests/cases/test_11_block.py`.
Outputs in `build/block/` (`result.json`, `orfs.log`, `work/` = ORFS WORK_HOME, `signoff/`, `sta/`, `sim/`).

## Design (flow/block/block.v, top `goslice_block`)
Registered 4-bit adder with a zero flag, on our flip-flops only: the 8 operand registers use every flop of the library
(a[0] `sedff_1`, a[1] `sedff_2`, a[2] `sedff_eq_1`, a[3] `sdff_1`, b[0] `sdff_eq_1`, b[1] `edff_1`, b[2]
`edff_eq_1`, b[3] `edff_1`), chained as a scan chain si -> a[0..3] -> b[0] -> so with the block inputs se (shift,
overrides de) and de (data enable; 0 holds the sedff/edff registers) -> operand drivers
(a: `buf_2`; b: `inv_2` -> `inv_4`) -> per bit `xor2_1` (p), `nand2_1` (gn), `inv_1` (g, even bits) / `xnor2_1`
(pn, odd bits) -> carry chain alternating `aoi21_1` (inverted carry) and `oai21_1` (true carry), carry-in tied low
by our `conb_1` -> sums by `xnor2_1`/`xor2_1` -> zero = `nor2_1` x2 + `nand2_1` + `inv_1` -> 6 `dff_1` output flops.
No dead logic: yosys keeps every instance (a first version had 4 unused-output cells that synthesis removed).
Cell lists from the registry (`goslice.cellspec`: row cells = cells with transistors, fills = without); the
expected instance counts are block.v's own (Yosys `stat`); the Icarus testbench (goslice/block.py `TB`) models
each operand register by its flop type and checks sum, zero and scan-out every cycle: 256 operand pairs, 192 random
se/de/si/data cycles, 12 pure shift cycles (462 checked cycles on block.v itself: 359 load, 49 hold, 54 shift).

Flow (`flow/block/config.mk`): platform sky130hd from a copy `build/block/platform/sky130hd` (`cp -rL`, kit GDS in
place of ORFS's own); our LEF + GDS written by one generator run into build/block (LEF identical to
views/goslice_sc_lv.lef, checked each run), `views/goslice_sc_lv__tt_025C_1v80.lib` as ADDITIONAL_LIBS; all our
cells in DONT_USE_CELLS and FILL_CELLS written from the registry into build/block/cells.mk; FILL_CELLS = our fill_1/fill_2 + kit fill_4/fill_8; TAPCELL_TCL `flow/block/tapcell.tcl`
(-distance 14 = R('tap.pitch')); clock 10 ns; GPL_TIMING_DRIVEN=0 (its remove_buffers would drop our buf_2).

## Results (`python -m goslice block --jobs 2`, 2026-12-16, 113 s wall: ORFS 85 s, sign-off 25 s)
| check | result |
|---|---|
| our cells in the final netlist | inv_1 4, inv_2 4, inv_4 4, buf_2 4, nand2_1 5, nor2_1 2, aoi21_1 2, oai21_1 2, xor2_1 5, xnor2_1 5, conb_1 1, dff_1 6, sdff_1 1, sdff_eq_1 1, edff_1 2, edff_eq_1 1, sedff_1 1, sedff_2 1, sedff_eq_1 1 - exactly as block.v instantiates them (Yosys `stat`); fill_1 31, fill_2 37 (ours) |
| kit cells | 3 clkbuf_4 + 1 clkbuf_1 (CTS), 18 clkdlybuf4s50_1 (hold repair), 31 tapvpwrvgnd_1, fill_4 41, fill_8 116 |
| die | 56.47 x 56.47 um, design area 1284 um2 (46 % utilization, ORFS 6_report) |
| detailed route | 0 violations; every pin of every row cell reached |
| Magic drc(full) on merged 6_final.gds | 0 |
| kit KLayout deck (feol, beol, offgrid) | 0 |
| netgen LVS, Magic extraction vs `write_verilog -include_pwr_gnd` + kit SPICE + our CIRCUITs | match |
| Icarus, routed 6_final.v + views/goslice_sc_lv.v + kit models | 462 checked cycles (359 load, 49 hold, 54 shift), 0 mismatches |
| OpenSTA reads views/*.lib | all 6 read, 19 cells each |
| OpenSTA, kit tt + our tt_025C_1v80, SPEF from ORFS, 10 ns clock | setup WNS +3.705 ns, hold WNS +0.481 ns, TNS 0; worst path from sedff_eq_1 through a clkdlybuf4s50_1 hold buffer |

The block is timed at 1.8 V: the kit cells it uses (clock tree, hold buffers) have no Liberty at the low supply in the
kit; the slice comparison (reports/slice_compare.md) characterizes the kit cells it needs there with goslice.charz.
