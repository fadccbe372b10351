# The 8-bit adder slice

Command: `make slice` (`python -m goslice slice --report --jobs 3`); 6571.7 s wall: build + sign-off 143.3 s (OpenROAD 72.6 s); RC extraction 31.3 s; test 1 ngspice session 1247.2 s; non-equalized copy build + sign-off 131.7 s; measurements 4972.0 s.

## Structure

- 110 logic cells (318 placed with taps and fills), one bit per row; every row holds the same cell sequence (sdff_1 A, sdff_1 B, xor2, nand2+inv, aoi21+inv, nand2+inv, aoi21+inv, xor2, sdff_eq_1 S); extra cells at the row end (conb_1 in rows 0 and 4; carry-in flop in row 0; carry-out flop and two inv_1 driving SO in row 7); odd rows mirrored (FS), sharing rails.
- Scan chain (SE = 1 shifts): SI -> ci -> a0 -> b0 -> s0 -> a1 -> ... -> s7 -> co -> SO, row by row (rtl/slice8.v, goslice/slice/netlist.py).
- Kit `sky130_fd_sc_hd__tapvpwrvgnd_1` at most every 14 um (tap.pitch) and at both row ends; the scan flops (sdff_1 17.94 um, sdff_eq_1 21.62 um) are wider than the pitch, so each gets a tap abutting it on both sides: the farthest point of any cell is 10.81 um from a tap (place.tap_reach), under the kit's latch-up rules LU.2/LU.3 (15 um; also checked by Magic's full DRC). Rows padded with fill_1/fill_2 to one width.
- Placement 110.86 x 21.76 um (8 rows x 2.72 um); pins on met3 at the left (row inputs, CLK, SE, SI, CI) and right (S, CO, SO) edges; PDN: met1 followpins + met4 straps.
- Routing: OpenROAD global_route + detailed_route on li1..met3 (flow/slice/route.tcl), 0 violations.

## Sign-off of the merged GDS

- Magic drc(full): 0 errors.
- Kit KLayout deck (feol, beol, offgrid): 0 markers.
- netgen LVS, Magic extraction vs OpenROAD `write_verilog -include_pwr_gnd` with our CIRCUITs as the cell references: **match**; vs the Python SPICE reference (goslice/slice/netlist.py): **match**.
- Non-equalized copy (output flops sdff_1, build/slice_ne): 0 DRT violations, Magic 0, KLayout 0, LVS match / match.

## Simulation

**Test 1**: one ngspice session (`slice8_scan.sp`: two circuits run one after the other, 0.4 V then 1.8 V, tt 27 C) on the Magic-extracted netlist with R and C (resistors below 10 ohm shorted, goslice/slice/bench.py reduce_rc). Sequence (goslice.slice.model.scan_test): 0xa5 + 0x5a + 1 shifted in through the chain (26 shifts), then one capture per pair, each loading the next pair through the A/B/CI ports (0x0f+0x01+0, 0x80+0x80+0, 0xff+0x01+1), then 26 shifts moving the last result (0xff + 0x01 + 1 = 0x01, carry 1) and its operands out at SO while another pattern moves in: 56 clock edges. After every edge from the 26th on, SO, CO and S[7:0] must equal the model with full swing (90% of VDD). Clock: shift period 6 us / capture period 20 us at 0.4 V, 10 ns / 20 ns at 1.8 V (reasons in goslice/slice/bench.py TIMING: flops.md timing, and the S outputs' slow fall at the low supply).

- ngspice: every compared cycle matches the model at both supplies.
- SO stream (after each edge) at 0.4 V: `11111111111111111111111110101100000000000000000000010000`; at 1.8 V: `11111111111111111111111110101100000000000000000000010000`; model/Icarus: `xxxxxxxxxxxxxxxxxxxxxxxxx0101100000000000000000000010000` (x: flops not yet known).
- **Test 2** (Icarus, structural netlist + views/goslice_sc_lv.v, same sequence): agrees with the model and bit for bit with both ngspice SO streams.
- **Test 3** (tests/cases/test_10_slice.py): the extracted netlist with the scan-chain hops into a_2 and a_5 swapped (a_2 takes S[4], a_5 takes S[1]; tests/cases/damage.py) must fail test 1.

## Area

| | this slice (sdff_eq_1 S flops) | non-equalized copy (sdff_1 S flops) | kit baseline (ORFS, ../shared/baseline/kit-slice.md) |
|---|---:|---:|---:|
| logic cells (no taps/fills) | 1989.408 um2 (110 cells) | 1909.331 um2 | 1242.0 um2 (no IO buffers); 1540.2 um2 with them |
| taps | 91.338 um2 | 91.338 um2 | 55.1 um2 |
| bounding box | 2412.314 um2 (110.86 x 21.76) | 2332.237 um2 (107.18 x 21.76) | core 3052.9 um2, die 3459.2 um2 |
| utilization (cells / box) | 82.5% | 81.9% | 50.5 % (std cells / core) |

## Critical path, energy per add, EDP (extracted R+C, tt)

Definitions and method: goslice/slice/measure.py. Critical path: the shortest launch-to-capture period at which the worst-case carry transitions (0xfe+0x00+0 -> 0xff+0x01+0; 0xff+0x01+0 -> 0xfe+0x00+0; 0x00+0x00+0 -> 0xff+0x01+1) all capture correctly, by bracketing and bisection in ngspice to 4 % (the next shorter period probed failed). Energy per add: 8 random adds (fixed seed) through the ports at that period, supply + clock-source energy per add (every add checked against the model). Leakage: clock stopped, supply current at rest x VDD x period. EDP = energy per add x period.

| S flops | VDD | T | period (fails at) | failing at the shorter period | energy/add | of which leakage | leak. current | clock-source share | EDP (J s) | adds wrong at T |
|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|
| sdff_eq_1 | 0.4 V | -40 C | 188 us (184 us) | 0x00+0x00+0 -> 0xff+0x01+1 (s7) | 118 fJ | 1.52 fJ (1%) | 20.2 pA | 1% | 2.23e-17 | 0 |
| sdff_eq_1 | 0.4 V | 27 C | 8.46 us (8.23 us) | 0x00+0x00+0 -> 0xff+0x01+1 (s7) | 140 fJ | 17.6 fJ (13%) | 5.21 nA | 1% | 1.18e-18 | 0 |
| sdff_eq_1 | 0.4 V | 125 C | 751 ns (735 ns) | 0x00+0x00+0 -> 0xff+0x01+1 (s7) | 346 fJ | 199 fJ (58%) | 662 nA | 0% | 2.6e-19 | 0 |
| sdff_eq_1 | 1.8 V | -40 C | 4.02 ns (3.91 ns) | 0xff+0x01+0 -> 0xfe+0x00+0 (s7) | 3.15 pJ | 0.0145 fJ (0%) | 2.01 nA | 1% | 1.27e-20 | 0 |
| sdff_eq_1 | 1.8 V | 27 C | 4.35 ns (4.23 ns) | 0xff+0x01+0 -> 0xfe+0x00+0 (s7) | 3.28 pJ | 0.148 fJ (0%) | 18.9 nA | 1% | 1.43e-20 | 0 |
| sdff_eq_1 | 1.8 V | 125 C | 4.65 ns (4.52 ns) | 0xff+0x01+0 -> 0xfe+0x00+0 (s5) | 3.51 pJ | 12.3 fJ (0%) | 1.46 uA | 1% | 1.63e-20 | 0 |
| sdff_1 | 0.4 V | -40 C | 183 us (178 us) | 0xfe+0x00+0 -> 0xff+0x01+0 (s5) | 113 fJ | 1.48 fJ (1%) | 20.2 pA | 1% | 2.06e-17 | 0 |
| sdff_1 | 0.4 V | 27 C | 7.57 us (7.36 us) | 0xfe+0x00+0 -> 0xff+0x01+0 (s5) | 132 fJ | 15.8 fJ (12%) | 5.21 nA | 1% | 9.96e-19 | 0 |
| sdff_1 | 0.4 V | 125 C | 710 ns (691 ns) | 0xfe+0x00+0 -> 0xff+0x01+0 (s5) | 321 fJ | 188 fJ (59%) | 662 nA | 0% | 2.28e-19 | 0 |
| sdff_1 | 1.8 V | -40 C | 3.81 ns (3.7 ns) | 0xff+0x01+0 -> 0xfe+0x00+0 (s5) | 3 pJ | 0.00713 fJ (0%) | 1.04 nA | 1% | 1.14e-20 | 0 |
| sdff_1 | 1.8 V | 27 C | 4.11 ns (4 ns) | 0xff+0x01+0 -> 0xfe+0x00+0 (s5) | 3.13 pJ | 0.128 fJ (0%) | 17.2 nA | 1% | 1.29e-20 | 0 |
| sdff_1 | 1.8 V | 125 C | 4.52 ns (4.4 ns) | 0xff+0x01+0 -> 0xfe+0x00+0 (s5) | 3.34 pJ | 11.9 fJ (0%) | 1.46 uA | 1% | 1.51e-20 | 0 |

Equalized against non-equalized output flops (negative = the equalized slice is smaller/faster):

| VDD | T | period | energy/add | leakage energy/add | EDP |
|---:|---:|---:|---:|---:|---:|
| 0.4 V | -40 C | +2.8 % | +5.1 % | +3.0 % | +8.1 % |
| 0.4 V | 27 C | +11.8 % | +6.2 % | +11.9 % | +18.7 % |
| 0.4 V | 125 C | +5.7 % | +7.8 % | +5.8 % | +14.0 % |
| 1.8 V | -40 C | +5.7 % | +5.0 % | +104.0 % | +11.0 % |
| 1.8 V | 27 C | +5.7 % | +5.0 % | +15.8 % | +11.0 % |
| 1.8 V | 125 C | +2.8 % | +5.0 % | +3.1 % | +8.0 % |

Set beside the paper (compared, never required): 130 nm (the paper's process), 8-bit CLA, 'Sub-threshold Logic Circuit Design using Feedback Equalization' (sections III and IV): equalized vs plain output flops: operating frequency +22.87 % on average over 250-350 mV (+16.2 % at 350 mV, +27.8 % at 250 mV); critical path 255 vs 226 ns at 350 mV (Table I); leakage energy -22.6 %, dynamic +3.47 %; at each design's minimum-energy supply 12.63 vs 10.3 fJ/cycle at 1.28 vs 1.62 MHz (Table II) and EDP -35.4 %; equalizer area overhead about 27 %. Here the slice's cell area with equalized output flops is +4.2 % against the plain copy.

STA with the project's Liberty (views/goslice_sc_lv__<corner>.lib, our ngspice characterization at -40/25/125 C) and the routed nets' parasitics (OpenRCX, sky130hd rcx_patterns.rules, goslice/slice/sta.py): shortest period = 1 ns clock minus OpenSTA's worst setup slack in functional mode (SE = 0), ideal clock with the search's ramps. Beside it the ngspice period search above (27 C rather than 25 C; cell-internal and wiring R and C from Magic):

| S flops | corner | STA period | ngspice period | STA / ngspice |
|---|---|---:|---:|---:|
| sdff_eq_1 | tt_n40C_0v40 | 199 us | 188 us | 1.06 |
| sdff_eq_1 | tt_025C_0v40 | 9.35 us | 8.46 us | 1.11 |
| sdff_eq_1 | tt_125C_0v40 | 752 ns | 751 ns | 1.00 |
| sdff_eq_1 | tt_n40C_1v80 | 4.51 ns | 4.02 ns | 1.12 |
| sdff_eq_1 | tt_025C_1v80 | 4.83 ns | 4.35 ns | 1.11 |
| sdff_eq_1 | tt_125C_1v80 | 5.25 ns | 4.65 ns | 1.13 |
| sdff_1 | tt_n40C_0v40 | 225 us | 183 us | 1.23 |
| sdff_1 | tt_025C_0v40 | 10.5 us | 7.57 us | 1.39 |
| sdff_1 | tt_125C_0v40 | 864 ns | 710 ns | 1.22 |
| sdff_1 | tt_n40C_1v80 | 4.43 ns | 3.81 ns | 1.16 |
| sdff_1 | tt_025C_1v80 | 4.77 ns | 4.11 ns | 1.16 |
| sdff_1 | tt_125C_1v80 | 5.19 ns | 4.52 ns | 1.15 |

Files: goslice/slice/{netlist,place,flow,bench,measure,model,access}.py, flow/slice/route.tcl, rtl/slice8.v; outputs in build/slice/ (and build/slice_ne/, build/slice_measure/).
