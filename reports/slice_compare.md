# Custom slice vs the same RTL through Yosys + OpenROAD-flow-scripts

Command: `python -m goslice slice-compare --jobs 2` (2566 s wall; vmin from flow/slice_orfs/vmin.toml). Only numbers measured by this command are in this file.

- **custom**: goslice.slice.flow (our cells only, pitch-matched rows, scan flops sdff_1, sum flops sdff_eq_1), build/slice/.
- **ORFS**: rtl/slice8.v -> Yosys (registers onto our sdff_1 / sdff_eq_1 by `extract` with flow/slice_orfs/scan_map.v) -> ORFS sky130hd (flow/slice_orfs/config.mk: kit cells for logic and clock tree, our cells DONT_USE except the flops, kit tap cells every 14 um, no port buffers, 3.0 ns clock), build/slice_orfs/ (`python -m goslice slice-orfs`).

## Layout and sign-off

| | custom | ORFS |
|---|---:|---:|
| logic cells (um2) | 640.6 | 435.4 |
| flops (um2) | 1348.8 | 1348.8 |
| taps (um2) | 91.3 | 62.6 |
| cells without taps/fills (um2) | 1989.4 | 1784.2 |
| placement / die (um2) | 2412.3 (110.86 x 21.76) | 4612.4 (67.915 x 67.915, CORE_UTILIZATION 40) |
| Magic drc(full) / KLayout kit deck | 0 / 0 | 0 / 0 |
| netgen LVS vs powered netlist | match | match |
| detailed-route violations | 0 | 0 |

ORFS kit cell types: a2111oi_2, a211o_1, a21oi_1, a31oi_1, and2_1, buf_1, clkbuf_8, clkinvlp_2, inv_1, maj3_1, maj3_2, nand2_1, nor2_1, nor3_1, nor3b_1, o2111a_1, o2111ai_1, o211ai_1, o21bai_1, o221a_4, o22a_1, o22ai_1, or2_1, or2_4, xnor2_1.

## One ngspice session, both versions

Not run by this command (`--no-session`, and no stored session of these netlists and settings). The same one-session test in its CI form (custom slice at the low supply and 1.8 V, ORFS slice at 1.8 V, reltol 1e-4) runs in `make test` (tests/cases/test_12_slice_orfs.py).


Lowest supply at which the ORFS slice passed the whole scan test (flow/slice_orfs/vmin.toml, same test and periods): **0.60 V** (probes (V, pass): 0.40 0, 0.45 0, 0.47 0, 0.50 0, 0.55 (first part passed, whole sequence not finished), 0.60 1, 0.80 1).

## OpenSTA on the ORFS slice (OpenRCX SPEF, reg-to-reg, tt 25 C)

| supply | Liberty | min period (period - WNS) | worst hold slack | cells on the worst path |
|---|---|---:|---:|---|
| 1.80 V | kit tt_025C_1v80 + ours tt_025C_1v80 | 2.48 ns | 427 ps | sdff_1, sdff_eq_1, a2111oi_2, a31oi_1, o2111ai_1, or2_1 |
| 0.40 V | sky130_fd_sc_hd__tt_025C_0v40_goslice.lib + goslice_sc_lv__tt_025C_0v40.lib | 334 us | -1.24 us | sdff_1, sdff_eq_1, a2111oi_2, nor2_1, o2111ai_1, o211ai_1, xnor2_1 |
| 0.60 V | sky130_fd_sc_hd__tt_025C_0v60_goslice.lib + goslice_sc_lv__tt_025C_0v60.lib | 3.97 us | 2.4 ns | sdff_1, sdff_eq_1, a2111oi_2, nor2_1, o2111ai_1, o211ai_1, xnor2_1 |

- kit cells at 0.40 V: 25 characterized (goslice.charz on the kit SPICE netlists, 1220 s) -> `build/slice_orfs/kitlib/sky130_fd_sc_hd__tt_025C_0v40_goslice.lib`; not functional there: none.
- kit cells at 0.60 V: 25 characterized (goslice.charz on the kit SPICE netlists, 1163 s) -> `build/slice_orfs/kitlib/sky130_fd_sc_hd__tt_025C_0v60_goslice.lib`; not functional there: none.

## Critical path and energy (measure.py on the extracted netlists, tt)

Stored results of earlier `measure_both` runs of this module (`--no-measure` reads build/slice_compare/measure/*/result_*.json).

Critical path: shortest clock period at which the worst carry transitions capture (period search, resolution 1.04x); energy per add: 8 random adds at that period; leakage energy per add = VDD x I_leak x T; EDP = energy per add x T.

| version | supply | T (C) | critical path | energy/add | leakage energy/add | EDP |
|---|---|---:|---:|---:|---:|---:|
| custom | 0.40 V | 27 | 8.46 us | 140 fJ | 17.6 fJ | 0.00118 fJs |
| custom | 0.40 V | 125 | 747 ns | 345 fJ | 198 fJ | 0.000257 fJs |
| custom | 1.80 V | -40 | 4.02 ns | 3.15 pJ | 0.0145 fJ | 1.27e-05 fJs |
| custom | 1.80 V | 27 | 4.35 ns | 3.28 pJ | 0.148 fJ | 1.43e-05 fJs |
| custom | 1.80 V | 125 | 4.65 ns | 3.51 pJ | 12.3 fJ | 1.63e-05 fJs |
| orfs | 0.60 V | 27 | 3.37 us | 336 fJ | 8.84 fJ | 0.00113 fJs |
| orfs | 1.80 V | 27 | 2.63 ns | 3.7 pJ | 0.173 fJ | 9.74e-06 fJs |
| orfs | 1.80 V | 125 | 2.74 ns | 3.99 pJ | 5.16 fJ | 1.09e-05 fJs |

## Kit-only baseline (../shared/baseline/kit-slice.md, 1.8 V, ORFS defaults, kit sdfxtp_1)

- standard cells 1540.2 um2 (1242.0 um2 without the 29 port buffers), flops 683.2 um2, combinational 506.7 um2, core 3052.9 um2; OpenSTA tt reg-to-reg min period 1.49 ns; leakage 0.56 nW (kit Liberty). These are the baseline's STA numbers, not ngspice on an extraction.

## The paper (130 nm) beside ours

- 130 nm (the paper's process), 8-bit CLA, 'Sub-threshold Logic Circuit Design using Feedback Equalization' (sections III and IV): equalized vs plain output flops: operating frequency +22.87 % on average over 250-350 mV (+16.2 % at 350 mV, +27.8 % at 250 mV); critical path 255 vs 226 ns at 350 mV (Table I); leakage energy -22.6 %, dynamic +3.47 %; at each design's minimum-energy supply 12.63 vs 10.3 fJ/cycle at 1.28 vs 1.62 MHz (Table II) and EDP -35.4 %; equalizer area overhead about 27 %.
- ours, area: sdff_eq_1 (equalized) 21.62 um wide vs sdff_1 17.94 um: +20.5 % flop area (paper: about +27 %).
- ours, custom vs ORFS at 1.8 V 27 C (tables above): critical path +65.2 %, energy/add -11.3 %, leakage energy/add -14.5 %, EDP +46.5 % (custom relative to ORFS).
- ours, custom at the low supply vs ORFS at its minimum supply, 27 C: critical path +151.0 %, energy/add -58.4 %, leakage energy/add +99.3 %, EDP +4.5 % (custom relative to ORFS).
- the paper compares equalized vs plain output flops in one design; custom vs ORFS differs in every cell, so the rows above are set beside the paper's numbers, not against them.

## Not measured

- the one ngspice session (--no-session, none stored for these netlists and settings)
- custom at 0.40 V, -40 C: critical path / energy not measured (time)
- orfs at 0.60 V, -40 C: critical path / energy not measured (time)
- orfs at 0.60 V, 125 C: critical path / energy not measured (time)
- orfs at 1.80 V, -40 C: critical path / energy not measured (time)
