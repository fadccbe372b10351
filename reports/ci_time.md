# CI time: .ci/run on a clean clone, 2 cores

Made by `bash bench/ci_time.sh --rev d75e476 --against 82584c9`: empty HOME, CI=true; host 8 cores,
2026-12-17. Budget: the specification's 60 minutes on 2 cores, in reference units in tech/spec.toml
[ci].

**Reading this run.** d75e476 cost 0.92 of 82584c9 in CPU seconds (3409 against 3702) and 0.86 in reference units
(1484 against 1727). The units ratio flatters: the reference deck took 2.17 / 2.43 CPU-s on cores 0,1 (before / after
the run) and 2.16 / 2.13 on cores 2,3, so the CPU seconds of the same host at the same time are the fairer ratio here.
The issue's target (70 % of 82584c9's reference units) is not met; where the rest of the CPU goes is in
reports/ci_budget.md ("Where the CPU of a whole CI run goes").

## Side by side (the same time, the same machine; ratio = d75e476 / 82584c9)

| | 82584c9 s | d75e476 s | ratio |
|---|---:|---:|---:|
| wall of .ci/run | 1908 | 1767 | 0.93 |
| cost in reference units (CPU-s / bench/reference.sp CPU-s) | 1727 | 1484 | 0.86 |
| job: block_result | 764 | 715 | 0.94 |
| job: liberty_regenerated | 1722 | 1573 | 0.91 |
| job: signoff_results | 920 | 894 | 0.97 |
| job: slice_damaged | 556 | 546 | 0.98 |
| job: slice_session | 830 | 809 | 0.97 |
| job: slices | 114 | 112 | 0.98 |
| job: slices_extracted | 117 | 115 | 0.98 |
| stage: Debian packages | 0 | 0 | - |
| stage: reference deck | - | 7 | - |
| stage: setup + tool check | 13 | 13 | 1.00 |
| stage: tests (make test) | 1895 | 1739 | 0.92 |
| tests/cases/test_00_hygiene.py | 163.2 | 277.9 | 1.70 |
| tests/cases/test_01_rules.py | 8.8 | 7.8 | 0.89 |
| tests/cases/test_02_cells.py | 67.2 | 54.4 | 0.81 |
| tests/cases/test_03_signoff.py | 742.9 | 618.9 | 0.83 |
| tests/cases/test_03_sim_gates.py | 16.7 | 17.2 | 1.03 |
| tests/cases/test_04_views.py | 4.1 | 3.9 | 0.95 |
| tests/cases/test_05_xor.py | 0.2 | 0.3 | 1.50 |
| tests/cases/test_06_complex.py | 2.6 | 3.3 | 1.27 |
| tests/cases/test_07_flops.py | 59.3 | 57.1 | 0.96 |
| tests/cases/test_08_liberty.py | 818.8 | 687.3 | 0.84 |
| tests/cases/test_09_slice_model.py | 0.1 | 0.2 | 2.00 |
| tests/cases/test_10_slice.py | 0.5 | 0.5 | 1.00 |
| tests/cases/test_11_block.py | 2.1 | 1.9 | 0.90 |
| tests/cases/test_11_flow_gates.py | 2.4 | 3.0 | 1.25 |
| tests/cases/test_12_slice_orfs.py | 1.5 | 2.0 | 1.33 |

## After: commit d75e476, `taskset -c 0,1`, JOBS=2

Exit code 0, wall **1767 s** (29.4 min).
CPU time of the run and its children: cpu user 3299.10 s, system 110.09 s (the 2 cores busy 96 % of the wall time).
Cost: **1484 reference units** (3409 CPU-s / 2.30 CPU-s, the mean of bench/reference.sp on the same cores just before (2.17) and just after (2.43) the run).
.ci/run: CI cost: 3401 CPU-s / 2.25 CPU-s per reference deck (mean of 2.11, 2.38) = 1513 reference units (budget 2988 units, tech/spec.toml [ci]: 60 min on 2 cores where the deck takes 2.41 CPU-s)

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 13 |
| stage: reference deck | 7 |
| stage: tests (make test) | 1739 |
| tests/cases/test_00_hygiene.py | 277.9 |
| tests/cases/test_01_rules.py | 7.8 |
| tests/cases/test_02_cells.py | 54.4 |
| tests/cases/test_03_signoff.py | 618.9 |
| tests/cases/test_03_sim_gates.py | 17.2 |
| tests/cases/test_04_views.py | 3.9 |
| tests/cases/test_05_xor.py | 0.3 |
| tests/cases/test_06_complex.py | 3.3 |
| tests/cases/test_07_flops.py | 57.1 |
| tests/cases/test_08_liberty.py | 687.3 |
| tests/cases/test_09_slice_model.py | 0.2 |
| tests/cases/test_10_slice.py | 0.5 |
| tests/cases/test_11_block.py | 1.9 |
| tests/cases/test_11_flow_gates.py | 3.0 |
| tests/cases/test_12_slice_orfs.py | 2.0 |
| job: slices | 112 |
| job: slice_session | 809 |
| job: slices_extracted | 115 |
| job: slice_damaged | 546 |
| job: block_result | 715 |
| job: liberty_regenerated | 1573 |
| job: signoff_results | 894 |

```
552.45s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
530.54s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
178.50s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
110.10s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
55.81s call     tests/cases/test_00_hygiene.py::test_reference_deck_damaged_is_an_error[no measurement]
48.71s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
29.71s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
22.87s call     tests/cases/test_00_hygiene.py::test_reference_deck_runs_and_measures
22.78s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
13.92s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
612 passed in 1738.28s (0:28:58)
============= background jobs (start and end, s after collection) ==============
      0     112      112 s  slices (nice 0)
      0     809      809 s  slice_session (nice 0)
      0     115      115 s  slices_extracted (nice 0)
      0     546      546 s  slice_damaged (nice 10)
      0     715      715 s  block_result (nice 15)
      0    1573     1573 s  liberty_regenerated (nice 15)
      0     894      894 s  signoff_results (nice 15)
exit code: 0
CI wall time: 1759 s
CI cores: 2
CI CPU: 3401 s
reference deck: 2.38 CPU-s (median of 3 runs: 3.20, 2.30, 2.38; tpd 1.25919e-06 s)
CI cost: 3401 CPU-s / 2.25 CPU-s per reference deck (mean of 2.11, 2.38) = 1513 reference units (budget 2988 units, tech/spec.toml [ci]: 60 min on 2 cores where the deck takes 2.41 CPU-s)
```

## Before: commit 82584c9, `taskset -c 2,3`, JOBS=2

Exit code 0, wall **1908 s** (31.8 min).
CPU time of the run and its children: cpu user 3586.67 s, system 115.36 s (the 2 cores busy 97 % of the wall time).
Cost: **1727 reference units** (3702 CPU-s / 2.14 CPU-s, the mean of bench/reference.sp on the same cores just before (2.16) and just after (2.13) the run).

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 13 |
| stage: tests (make test) | 1895 |
| tests/cases/test_00_hygiene.py | 163.2 |
| tests/cases/test_01_rules.py | 8.8 |
| tests/cases/test_02_cells.py | 67.2 |
| tests/cases/test_03_signoff.py | 742.9 |
| tests/cases/test_03_sim_gates.py | 16.7 |
| tests/cases/test_04_views.py | 4.1 |
| tests/cases/test_05_xor.py | 0.2 |
| tests/cases/test_06_complex.py | 2.6 |
| tests/cases/test_07_flops.py | 59.3 |
| tests/cases/test_08_liberty.py | 818.8 |
| tests/cases/test_09_slice_model.py | 0.1 |
| tests/cases/test_10_slice.py | 0.5 |
| tests/cases/test_11_block.py | 2.1 |
| tests/cases/test_11_flow_gates.py | 2.4 |
| tests/cases/test_12_slice_orfs.py | 1.5 |
| job: slices | 114 |
| job: slice_session | 830 |
| job: slices_extracted | 117 |
| job: slice_damaged | 556 |
| job: block_result | 764 |
| job: liberty_regenerated | 1722 |
| job: signoff_results | 920 |

```
679.04s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
655.74s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
154.35s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
118.34s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
54.49s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
26.56s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
22.31s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
13.80s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
8.19s call     tests/cases/test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs
6.81s call     tests/cases/test_03_signoff.py::test_klayout_batch_with_a_report_not_written_is_an_error
539 passed in 1894.74s (0:31:34)
============= background jobs (start and end, s after collection) ==============
      0     114      114 s  slices (nice 0)
      0     830      830 s  slice_session (nice 0)
      0     118      117 s  slices_extracted (nice 0)
      0     556      556 s  slice_damaged (nice 10)
      0     764      764 s  block_result (nice 15)
      0    1722     1722 s  liberty_regenerated (nice 15)
      0     920      920 s  signoff_results (nice 15)
=== done in 1895 s
=== summary
539 passed in 1894.74s (0:31:34)
exit code: 0
CI wall time: 1908 s
CI cores: 2
```

