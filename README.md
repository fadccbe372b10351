# goslice

A SKY130 standard-cell library for circuits that run near and below threshold as well as at 1.8 V,
generated in Python with gdstk from one design-rule table transcribed from the installed kit, and
the 8-bit adder slice that proves it (scan flops sdff_1 on A, B, carry-in and carry-out, equalized output flops
sdff_eq_1, scan chain through the rows; `python -m goslice slice --core` builds the combinational core alone).

On a fresh machine that meets the preconditions below:

```sh
make build     # sets up .venv, builds build/goslice_sc_lv.gds, views/goslice_sc_lv.{lef,v}, build/png/*.png,
               # the 8-bit scan slice build/slice/ (placed by us, routed by OpenROAD, DRC/LVS-checked), the same
               # slice RTL through Yosys + ORFS onto our scan flops + sky130_fd_sc_hd (build/slice_orfs/), and the
               # test block using every row cell (build/block/), both DRC/LVS-checked
make test      # sets up .venv, runs the test ladder in tests/cases (rules, cells, full sign-off, views)
```

Other commands: `make signoff` (per-cell DRC/LVS/extracted-simulation table in reports/signoff.md),
`make lowsupply` (the minimum-energy bench that chose the low supply, reports/low_supply.md),
`make slice` (the slice, its scan test on the extracted netlist in ngspice and Icarus, a copy with plain output
flops, and the critical-path / energy / EDP measurements at both supplies and -40/27/125 C, reports/slice.md;
long: about an hour or more on 3 jobs),
`make liberty` (ngspice characterization of every cell, flip-flops included (`goslice/charz.py`,
`goslice/charz_seq.py`) -> views/goslice_sc_lv__tt_{n40C,025C,125C}_{low,1v80}.lib, checks and
plots in reports/liberty.md; `python -m goslice liberty --flop-plot` redraws the flops' clock-to-Q and leakage
against supply, reports/liberty_flops*.png),
`python -m goslice block` (a block using every row cell through OpenROAD-flow-scripts, reports/block.md),
`python -m goslice slice-orfs` (rtl/slice8.v through Yosys + OpenROAD-flow-scripts onto kit cells plus our scan
flops, flow/slice_orfs/, signed off like the block -> build/slice_orfs/),
`python -m goslice slice-compare [--vmin-search]` (both slices in one ngspice session, the ORFS slice's lowest
working supply, kit-cell Liberty at the low supplies, measurements -> reports/slice_compare.md; long).
A missing tool or PDK stops either command with one line naming it.

## Preconditions
`make setup` (run by every make target) checks them with `python -m goslice check-tools`: each missing item
stops it with one line `goslice: error: missing: X (...)` and exit code 2. Nothing is skipped in the tests.
- EDA tools on PATH: `magic`, `netgen`, `ngspice`, `klayout`, `openroad`, `sta` (OpenSTA), `yosys`, `iverilog` and
  `vvp` (Icarus Verilog).
- `PDK_ROOT`: the folder holding `sky130A` (the kit with `sky130_fd_sc_hd` and its `libs.tech` set-up).
- `FLOW_HOME`: OpenROAD-flow-scripts' `flow/` folder, holding `platforms/sky130hd` (nothing is written there).
- Debian packages (`.ci/run` installs those missing with `apt-get update` + `apt-get install -y`): `make`,
  `util-linux` (`setarch`, for reproducible Magic extraction), `git` (the tests check that they change no tracked
  file), `coreutils` (`env`, `cp`, `nproc`), `time` (ORFS's make runs `env time`) and `python3-venv`; `python3` on PATH must
  be 3.11 or newer.
- Python packages: every one at its exact version in `requirements.txt` (the whole environment; `pyproject.toml`
  names the direct ones at the same versions), installed from PyPI into `.venv` by `make setup` (`pip install
  --no-deps -r requirements.txt`, then `pip check`). `HOME` may be an empty folder.

Outputs go to `build/`, or to `$GOSLICE_BUILD` when it is set (one variable, read by `goslice/build.py`). The tests
set it to a folder below pytest's session folder and fail if the session changed a tracked file or `build/`.
ngspice runs on one thread per run (`set num_threads=1` in a `.spiceinit` beside each run). Tool time limits are
only hang guards (an error `goslice.Hang`, never a check's result); the routers are bounded by iteration counts.
Magic extractions are cached by content in `<build>/extract_cache` (key: the GDS bytes, top cell, LVS or R+C, the
script, Magic's version and the kit's Magic set-up; entries are renamed into place whole), so the sign-off, the
characterizer and the flop tests extract each cell once per build folder. The sign-off runs the Magic DRC of all cells
in one Magic process and the KLayout deck of the cells in one KLayout process per worker (same decks and counts as one
process per cell; `bench/step_profile.py` profiles a test run per step).

## Checks that cannot judge are errors
A check that cannot judge what it was given stops with one line `goslice: error: ...` (`goslice.GosliceError`); it
never returns an empty error count, a match or a pass. Every tool's exit code is checked (`tools.run`).
- Magic DRC (`tools.magic_drc`, `magic_drc_many`): the GDS must exist and hold each top (read with the klayout
  module first), Magic must have read each top from the GDS (a `load` of a missing name creates an empty cell that
  Magic reports clean), no `Cell ... couldn't be read`, and Magic's bounding box of each top must equal the GDS's
  (all layers but the boundary layers 235/4 and 236/0) to half the manufacturing grid.
- KLayout DRC: the report must parse whole, name the top cell, and declare the deck's categories of each switched
  section (`tools.KLAYOUT_SENTINELS`); the batch run must print each job's end marker.
- LVS (`tools.lvs`, `slice.flow.lvs_verilog`): both netlists hold their subckt (or module) whole; netgen's report is
  read by `tools.lvs_verdict` over the whole hierarchy: a match needs the final `Circuits match uniquely.`, every
  compared cell `Netlists match uniquely.` (or `with N symmetries.`) and no property, port or pin message anywhere;
  the reason names the cell, the property and both values, the nets or the pins. A missing or cut report is an
  error. Cells without devices (fill) pass only by their own rule (`tools.lvs_no_devices`: no device on either side,
  the same pins). netgen compares W and L with the tolerance of the kit's set-up, used unchanged
  (`tools.lvs_tolerances` reads it: 1 % for the FETs the cells use), and matches pins by name; so the cell sign-off
  also holds the port order of the layout and reference subckt lines to the registry's (the circuit's subckt line,
  which Verilog and Liberty use; the layout writes its pin labels in that order, and Magic numbers ports in the order
  it reads them: `tools.port_order`), the slice and block LVS hold each of our cells' references to it, and the slice's
  top, in its SPICE reference and its layout, to the slice's order (`slice.netlist.top_ports`, the RTL's; the slice's
  merged GDS carries its pin texts in that order: `slice.flow.merge_gds`); the ORFS designs (the block, the ORFS slice)
  are signed off on a copy of ORFS's GDS with their top pin texts in their RTL's order, then the platform's supplies
  (`orfs.verilog_ports`, `orfs.supply_ports`), and their layout's top is held to it (`orfs.lvs_design`). Every merged
  GDS also carries our cells' pin texts in the registry's order (`slice.flow.order_labels`), so inside a hierarchy
  the layout's cell subckt lines are held to it too. What CI damages to prove these checks is listed at the end of
  reports/signoff.md (`signoff.DAMAGED`).
- Extraction: the GDS must hold the top, and Magic's netlist must hold the top's subckt whole.
- Simulation (`sim.measured`): an ngspice run that printed fewer measurements than its deck asks for (stopped early,
  a cut deck or netlist, a value that is not a number) is an error naming the deck, the log and how many of how many
  values it printed; a failed `.meas` counts as missing unless the deck allows it (`may_fail`).
- Icarus (`orfs.icarus`, the slice's scan bench): iverilog and vvp exit codes are checked and vvp must print as many
  result rows as the testbench's sequence has.
- STA (`orfs.sta`, `slice.sta`): every input must exist; an `Error` line, a missing end marker, any finding of
  OpenSTA's `check_setup -verbose` (an unconstrained endpoint, an unclocked register, a port without delay) or an
  infinite worst slack is an error naming the design and the log.
- Detailed route (`orfs.route_violations`): a log without `Number of violations = N` is an error, never a count.
- XOR against the kit cells (`xorcheck.kit_matches`): a missing or unreadable GDS, a kit GDS without cells on the
  compared layers, or a named cell missing from our GDS is an error, never "no match".

The tests that remove or garble each gate's input are in `tests/cases/test_03_signoff.py` (DRC, LVS, extraction,
abutment array), `tests/cases/test_03_sim_gates.py` (ngspice, Icarus) and `tests/cases/test_11_flow_gates.py` (STA,
detailed route, XOR, Liberty reads).

## CI time
`.ci/run` (the README's `make test` after `make setup`) ends with the pytest summary, its exit code, the wall time,
the core count and the run's cost in reference units. Wall times of different hosts (and of one host on different
days) do not compare, so `.ci/run` times a fixed ngspice deck (`bench/reference.sp`, 2.4 to 4 CPU-s, median of 3
runs; `bench/refcost.py`) before and after the tests and divides the CPU seconds of the whole run by the mean. The budget in these units
is in `tech/spec.toml` [ci]: the specification's 60 minutes on 2 cores on the host where the deck took
`reference_cpu_s`. A run whose cost cannot be computed (the deck failed, no measurement) ends with exit code 1. In the tests the long builds and simulations are background jobs started at collection
(`tests/cases/conftest.py`): the slice builds and then the ONE ngspice session of both slices (the single-threaded
critical path) at nice 0, the damaged custom slice (its extracted netlist with two scan hops swapped, first-fail
ngspice run) at nice 10, the block, the Liberty regeneration, the sign-off and the tests themselves at nice 15, so both cores stay busy and the session is never
slowed down; pytest prints their start and end. Tool runs keep the test session's kernel scheduling group (a process
group of their own, not a new session: with autogroups a new session would ignore nice), and process pools spawn
their workers rather than fork a process that runs threads. Where the time goes: reports/ci_budget.md.
`bash bench/ci_time.sh [--rev REV] [--cores 0,1]` runs `.ci/run` on a clean clone pinned to two cores with an empty
HOME and writes `reports/ci_time.md` (per stage, per test file, CPU time, cost in reference units from the deck timed
on the same cores just before); two runs on disjoint core pairs at the same time (`--against OLDREV`) compare two
revisions on the same machine noise.

## Layout of the project
- `tech/sky130A_rules.toml`: the one rule table and layer map; every entry names its kit rule and source file,
  and `tests/cases/test_01_rules.py` re-reads the kit to check each value. `tech/supply.toml`: the chosen low supply.
  `tech/spec.toml`: the specification's figures (so far the CI budget).
- `goslice/cells/<cell>.py`: one small file per cell: the hand-written SPICE circuit (also the LVS reference),
  the truth function, and a stick placement (device order, li1 routes on the hd track grid). A new file
  is picked up by every view and every check.
- `goslice/layout.py`: the generator (row template + devices + routes); `lef.py`, `verilog.py`: views;
  `signoff.py`, `sim.py`, `tools.py`, `xorcheck.py`: the checks.
- Names follow the kit grammar: cells `goslice_sc_lv__inv_1`.

## Row template
2.72 um rows on the 0.46 um `unithd` site; 0.48 um met1 VPWR/VGND rails with li1 rails and mcons on the
li1 x-tracks; nwell, nsdm, psdm and npc bands at the kit's heights; lvtn kept lvtn.2/2 inside the cell
edges; an hvtp strip (hvtp.1 tall) along the VPWR edge so the kit cells' hvtp band stays continuous.
Kit tap cell `sky130_fd_sc_hd__tapvpwrvgnd_1` every 14 um (`tap.pitch`), well inside LU.2/LU.3 (15 um).
Pull-downs `nfet_01v8_lvt` W 0.5 L 0.15, pull-ups `pfet_01v8_lvt` W 0.65 L 0.5 (see goslice/cells/inv_1.py).
