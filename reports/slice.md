# The 8-bit adder slice

Command: `make slice` (`python -m goslice slice --report --jobs 2`); 108.0 s wall (build + sign-off 23.3 s, of which OpenROAD 7.1 s; RC extraction 9.5 s; ngspice 74.5 s).

**Variant built: the combinational core** (`slice8_core`, `python -m goslice slice --core`): the flops are removed and their Q/D nets are ports (AQ[7:0], BQ[7:0], CIQ in; SD[7:0], C8 out). The scan flops sdff_1/sdff_eq_1 are now in the library and reachable by the router; the full slice (placement with them, scan test) is being brought up under issue 6 and is not measured here yet.

**Row style: `nand`.** OpenROAD's detailed router gives a standard cell's pin on the lowest layer via access only (no planar access on li1), and these pins have no legal mcon + met1 landing because another net's met1 jumper runs over them (goslice/slice/access.py): `goslice_sc_lv__xor2_1` B. The router stops with DRT-0073 (no access point). Each row is therefore built from nand2_1/inv_1 only, with the same logic (p = xor from 4 nand2; G_j = nand(!g, nand(p, G_(j-1))); P_j = inv(nand(p, P_(j-1))); c_(i+1) = nand(!G_j, nand(P_j, cg)); s = xor from 4 nand2). The specified row (xor2, nand2+inv, aoi21+inv, nand2+inv, aoi21+inv, xor2) is `--style cells` and is chosen automatically once those pins are reachable.

## Structure

- 122 logic cells (172 placed with taps and fills); every row holds the same cell sequence, extra cells (conb_1 in rows 0 and 4; carry flops) at the row end; odd rows mirrored (FS).
- Kit `sky130_fd_sc_hd__tapvpwrvgnd_1` at most every 14 um (tap.pitch) and at both row ends; rows padded with fill_1/fill_2 to one width.
- Placement 36.80 x 21.76 um (8 rows x 2.72 um); pins on met3 at the left (row inputs) and right (row outputs) edges; PDN: met1 followpins + met4 straps (VPWR/VGND pins).
- Routing: OpenROAD global_route + detailed_route on li1..met3 (flow/slice/route.tcl), 0 violations.

## Sign-off of the merged GDS

- Magic drc(full): 0 errors.
- Kit KLayout deck (feol, beol, offgrid): 0 markers.
- netgen LVS, Magic extraction vs OpenROAD `write_verilog -include_pwr_gnd` with our CIRCUITs as the cell references: **match**; vs the Python SPICE reference (goslice/slice/netlist.py): **match**.

## Simulation

One ngspice session on the Magic-extracted netlist with R and C (tt, 27 C): two copies of the core, at 0.4 V (tech/supply.toml) and 1.8 V, 12 operand vectors of 12 us each, outputs sampled at the end of each vector, full swing required (90% of VDD).

| # | a + b + cin | model sum, cout | low supply | 1.8 V |
|---|---|---|---|---|
| 0 | 0x00 + 0x00 + 0 | 0x00, 0 | 0x00, 0 | 0x00, 0 |
| 1 | 0xff + 0x01 + 1 | 0x01, 1 | 0x01, 1 | 0x01, 1 |
| 2 | 0xff + 0x00 + 1 | 0x00, 1 | 0x00, 1 | 0x00, 1 |
| 3 | 0x00 + 0x00 + 0 | 0x00, 0 | 0x00, 0 | 0x00, 0 |
| 4 | 0xff + 0x01 + 0 | 0x00, 1 | 0x00, 1 | 0x00, 1 |
| 5 | 0x0f + 0x01 + 0 | 0x10, 0 | 0x10, 0 | 0x10, 0 |
| 6 | 0xa5 + 0x5a + 1 | 0x00, 1 | 0x00, 1 | 0x00, 1 |
| 7 | 0x80 + 0x80 + 0 | 0x00, 1 | 0x00, 1 | 0x00, 1 |
| 8 | 0x7f + 0x01 + 0 | 0x80, 0 | 0x80, 0 | 0x80, 0 |
| 9 | 0x29 + 0xf8 + 1 | 0x22, 1 | 0x22, 1 | 0x22, 1 |
| 10 | 0x12 + 0x00 + 0 | 0x12, 0 | 0x12, 0 | 0x12, 0 |
| 11 | 0xf0 + 0xbf + 1 | 0xb0, 1 | 0xb0, 1 | 0xb0, 1 |

ngspice: all outputs match the model. Icarus (structural netlist + views/goslice_sc_lv.v): all match.

## Area against the kit baseline (/work/shared/baseline/kit-slice.md, ORFS defaults)

| | this slice | kit baseline |
|---|---:|---:|
| logic cells (no taps/fills) | 723.194 um2 (122 cells) | 506.7 um2 combinational (65 cells); 1242.0 um2 with flops and clock tree |
| taps | 40.038 um2 | 55.1 um2 |
| bounding box | 800.768 um2 (36.80 x 21.76) | core 3052.9 um2, die 3459.2 um2 |
| utilization (cells / box) | 90.3% | 50.5 % (std cells / core) |

Files: goslice/slice/{netlist,place,flow,bench,access}.py, flow/slice/route.tcl; outputs in build/slice/. The route uses the LEF written from the same generator run as the library GDS (build/slice/goslice_sc_lv.lef; same text as views/goslice_sc_lv.lef when views are current). The GDS merge follows $FLOW_HOME/util/def2stream.py with the klayout Python module and the kit's sky130A.map (pins on x/16, their text on x/5).

## Open

- The full slice (scan flops, scan-in / capture / scan-out in ngspice and Icarus, damaged copy with two scan hops swapped) waits for `sdff_1` and `sdff_eq_1`; the code paths exist (netlist.build(full=True), bench.run_scan, bench.icarus_scan) and were checked only in Icarus with behavioural stand-in flops.
- The specified row needs router-reachable input pins on xor2_1 and aoi21_1 (cell layouts).
- The issue's measurements (critical path by ngspice search and STA, leakage/total energy per add, EDP at -40/27/125 C, equalized vs plain output flops) are not in this report yet.
