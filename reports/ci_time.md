# CI time: .ci/run on a clean clone, 2 cores

Made by `bash bench/ci_time.sh --rev HEAD --against 82584c9`: empty HOME, CI=true; host 8 cores,
2026-12-17. Budget: the specification's 60 minutes on 2 cores, in reference units in tech/spec.toml
[ci].

**Reading this run.** A second side-by-side run with the core pairs swapped (the commit before on cores 0,1, the new
one on 2,3), after f3c4a34 began to time the reference deck before and after each run: f3c4a34 cost 0.98 of 82584c9
in CPU seconds (4419 against 4518) and 0.96 in reference units (1995 against 2081; the deck took 2.20 / 2.14 CPU-s on
cores 0,1 and 2.32 / 2.11 on cores 2,3, before / after). With the run below (0.97 in CPU seconds) the faster
constraint searches save 2 to 3 % of CI's CPU; the target of 70 % of the reference units is not met. This run's own
.ci/run line: "CI cost: 4412 CPU-s / 2.12 CPU-s per reference deck (mean of 2.12, 2.13) = 2076 reference units (budget
2988 units ...)"; the budget's reference time (2.41 CPU-s) is the .ci/run measurement of the run below.

## Side by side (the same time, the same machine; ratio = f3c4a34 / 82584c9)

| | 82584c9 s | f3c4a34 s | ratio |
|---|---:|---:|---:|
| wall of .ci/run | 2312 | 2272 | 0.98 |
| cost in reference units (CPU-s / bench/reference.sp CPU-s) | 2081 | 1995 | 0.96 |
| job: block_result | 922 | 895 | 0.97 |
| job: liberty_regenerated | 2126 | 2067 | 0.97 |
| job: signoff_results | 1228 | 1233 | 1.00 |
| job: slice_damaged | 694 | 719 | 1.04 |
| job: slice_session | 1192 | 1209 | 1.01 |
| job: slices | 123 | 122 | 0.99 |
| job: slices_extracted | 126 | 125 | 0.99 |
| stage: Debian packages | 0 | 0 | - |
| stage: reference deck | - | 7 | - |
| stage: setup + tool check | 15 | 13 | 0.87 |
| stage: tests (make test) | 2297 | 2245 | 0.98 |
| tests/cases/test_00_hygiene.py | 210.3 | 249.9 | 1.19 |
| tests/cases/test_01_rules.py | 9.7 | 11.1 | 1.14 |
| tests/cases/test_02_cells.py | 69.2 | 76.3 | 1.10 |
| tests/cases/test_03_signoff.py | 1018.3 | 976.7 | 0.96 |
| tests/cases/test_03_sim_gates.py | 20.3 | 19.2 | 0.95 |
| tests/cases/test_04_views.py | 3.0 | 3.9 | 1.30 |
| tests/cases/test_05_xor.py | 0.1 | 0.2 | 2.00 |
| tests/cases/test_06_complex.py | 3.0 | 3.3 | 1.10 |
| tests/cases/test_07_flops.py | 69.4 | 73.2 | 1.05 |
| tests/cases/test_08_liberty.py | 884.2 | 819.1 | 0.93 |
| tests/cases/test_09_slice_model.py | 0.2 | 0.2 | 1.00 |
| tests/cases/test_10_slice.py | 0.5 | 0.5 | 1.00 |
| tests/cases/test_11_block.py | 2.1 | 1.8 | 0.86 |
| tests/cases/test_11_flow_gates.py | 2.8 | 2.5 | 0.89 |
| tests/cases/test_12_slice_orfs.py | 1.5 | 1.6 | 1.07 |

## After: commit f3c4a34, `taskset -c 2,3`, JOBS=2

Exit code 0, wall **2272 s** (37.9 min).
CPU time of the run and its children: cpu user 4283.56 s, system 135.21 s (the 2 cores busy 97 % of the wall time).
Cost: **1995 reference units** (4419 CPU-s / 2.21 CPU-s, the mean of bench/reference.sp on the same cores just before (2.32) and just after (2.11) the run).
.ci/run: CI cost: 4412 CPU-s / 2.12 CPU-s per reference deck (mean of 2.12, 2.13) = 2076 reference units (budget 2988 units, tech/spec.toml [ci]: 60 min on 2 cores where the deck takes 2.41 CPU-s)

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 13 |
| stage: reference deck | 7 |
| stage: tests (make test) | 2245 |
| tests/cases/test_00_hygiene.py | 249.9 |
| tests/cases/test_01_rules.py | 11.1 |
| tests/cases/test_02_cells.py | 76.3 |
| tests/cases/test_03_signoff.py | 976.7 |
| tests/cases/test_03_sim_gates.py | 19.2 |
| tests/cases/test_04_views.py | 3.9 |
| tests/cases/test_05_xor.py | 0.2 |
| tests/cases/test_06_complex.py | 3.3 |
| tests/cases/test_07_flops.py | 73.2 |
| tests/cases/test_08_liberty.py | 819.1 |
| tests/cases/test_09_slice_model.py | 0.2 |
| tests/cases/test_10_slice.py | 0.5 |
| tests/cases/test_11_block.py | 1.8 |
| tests/cases/test_11_flow_gates.py | 2.5 |
| tests/cases/test_12_slice_orfs.py | 1.6 |
| job: slices | 122 |
| job: slice_session | 1209 |
| job: slices_extracted | 125 |
| job: slice_damaged | 719 |
| job: block_result | 895 |
| job: liberty_regenerated | 2067 |
| job: signoff_results | 1233 |

```
893.87s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
651.07s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
170.57s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
120.80s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
63.61s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
38.98s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
26.58s call     tests/cases/test_00_hygiene.py::test_reference_deck_runs_and_measures
26.44s call     tests/cases/test_00_hygiene.py::test_reference_deck_damaged_is_an_error[no measurement]
22.91s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
14.95s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
605 passed in 2244.49s (0:37:24)
============= background jobs (start and end, s after collection) ==============
      0     122      122 s  slices (nice 0)
      0    1209     1209 s  slice_session (nice 0)
      0     125      125 s  slices_extracted (nice 0)
      0     719      719 s  slice_damaged (nice 10)
      0     896      895 s  block_result (nice 15)
      0    2067     2067 s  liberty_regenerated (nice 15)
      0    1233     1233 s  signoff_results (nice 15)
exit code: 0
CI wall time: 2265 s
CI cores: 2
CI CPU: 4412.14 s
reference deck: 2.14 CPU-s (median of 3 runs: 2.14, 2.14, 2.11; tpd 1.25919e-06 s)
CI cost: 4412 CPU-s / 2.12 CPU-s per reference deck (mean of 2.12, 2.13) = 2076 reference units (budget 2988 units, tech/spec.toml [ci]: 60 min on 2 cores where the deck takes 2.41 CPU-s)
```

## Before: commit 82584c9, `taskset -c 0,1`, JOBS=2

Exit code 0, wall **2312 s** (38.5 min).
CPU time of the run and its children: cpu user 4378.75 s, system 138.85 s (the 2 cores busy 98 % of the wall time).
Cost: **2081 reference units** (4518 CPU-s / 2.17 CPU-s, the mean of bench/reference.sp on the same cores just before (2.20) and just after (2.14) the run).

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 15 |
| stage: tests (make test) | 2297 |
| tests/cases/test_00_hygiene.py | 210.3 |
| tests/cases/test_01_rules.py | 9.7 |
| tests/cases/test_02_cells.py | 69.2 |
| tests/cases/test_03_signoff.py | 1018.3 |
| tests/cases/test_03_sim_gates.py | 20.3 |
| tests/cases/test_04_views.py | 3.0 |
| tests/cases/test_05_xor.py | 0.1 |
| tests/cases/test_06_complex.py | 3.0 |
| tests/cases/test_07_flops.py | 69.4 |
| tests/cases/test_08_liberty.py | 884.2 |
| tests/cases/test_09_slice_model.py | 0.2 |
| tests/cases/test_10_slice.py | 0.5 |
| tests/cases/test_11_block.py | 2.1 |
| tests/cases/test_11_flow_gates.py | 2.8 |
| tests/cases/test_12_slice_orfs.py | 1.5 |
| job: slices | 123 |
| job: slice_session | 1192 |
| job: slices_extracted | 126 |
| job: slice_damaged | 694 |
| job: block_result | 922 |
| job: liberty_regenerated | 2126 |
| job: signoff_results | 1228 |

```
937.21s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
721.24s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
201.93s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
116.02s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
63.07s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
34.54s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
23.61s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
14.13s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
10.37s call     tests/cases/test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs
9.41s call     tests/cases/test_03_signoff.py::test_klayout_batch_with_a_report_not_written_is_an_error
539 passed in 2297.04s (0:38:17)
============= background jobs (start and end, s after collection) ==============
      0     123      123 s  slices (nice 0)
      0    1192     1192 s  slice_session (nice 0)
      0     126      126 s  slices_extracted (nice 0)
      0     694      694 s  slice_damaged (nice 10)
      0     922      922 s  block_result (nice 15)
      0    2126     2126 s  liberty_regenerated (nice 15)
      0    1228     1228 s  signoff_results (nice 15)
=== done in 2297 s
=== summary
539 passed in 2297.04s (0:38:17)
exit code: 0
CI wall time: 2312 s
CI cores: 2
```


# The run before (992e624 beside 82584c9, same day)

Made by `bash bench/ci_time.sh --rev HEAD --against 82584c9` (HEAD = 992e624: the constraint searches and the
reference units): empty HOME, CI=true; host 8 cores, 2026-12-17. Budget: the specification's 60 minutes on 2 cores, in
reference units in tech/spec.toml [ci].

**Reading this run.** The two runs ran at the same time on disjoint core pairs of one host. In CPU seconds the
commit with the faster constraint searches (992e624) cost 0.97 of the one before it (4391 against 4520 CPU-s); in
reference units the ratio is 1.15, because bench/reference.sp itself took 2.46 CPU-s on cores 0,1 and 2.92 CPU-s on
cores 2,3 just before the runs: the reference deck's spread between core pairs (19 %) is larger than the change it
was meant to show. The target of 70 % of the reference units is not met by either measure. The budget in
tech/spec.toml [ci] takes the reference time this run's own .ci/run measured (2.41 CPU-s): 2988 units; this run cost
1823.

## Side by side (the same time, the same machine; ratio = 992e624 / 82584c9)

| | 82584c9 s | 992e624 s | ratio |
|---|---:|---:|---:|
| wall of .ci/run | 2314 | 2256 | 0.97 |
| cost in reference units (CPU-s / bench/reference.sp CPU-s) | 1547 | 1786 | 1.15 |
| job: block_result | 854 | 894 | 1.05 |
| job: liberty_regenerated | 2128 | 2065 | 0.97 |
| job: signoff_results | 1238 | 1226 | 0.99 |
| job: slice_damaged | 720 | 719 | 1.00 |
| job: slice_session | 1229 | 1215 | 0.99 |
| job: slices | 138 | 141 | 1.02 |
| job: slices_extracted | 141 | 145 | 1.03 |
| stage: Debian packages | 0 | 0 | - |
| stage: reference deck | - | 7 | - |
| stage: setup + tool check | 16 | 15 | 0.94 |
| stage: tests (make test) | 2298 | 2234 | 0.97 |
| tests/cases/test_00_hygiene.py | 222.1 | 286.4 | 1.29 |
| tests/cases/test_01_rules.py | 9.7 | 10.7 | 1.10 |
| tests/cases/test_02_cells.py | 114.3 | 72.3 | 0.63 |
| tests/cases/test_03_signoff.py | 972.3 | 942.1 | 0.97 |
| tests/cases/test_03_sim_gates.py | 14.5 | 20.3 | 1.40 |
| tests/cases/test_04_views.py | 5.0 | 4.8 | 0.96 |
| tests/cases/test_05_xor.py | 0.3 | 0.3 | 1.00 |
| tests/cases/test_06_complex.py | 3.6 | 3.5 | 0.97 |
| tests/cases/test_07_flops.py | 72.2 | 69.5 | 0.96 |
| tests/cases/test_08_liberty.py | 875.2 | 814.0 | 0.93 |
| tests/cases/test_09_slice_model.py | 0.2 | 0.2 | 1.00 |
| tests/cases/test_10_slice.py | 0.4 | 0.5 | 1.25 |
| tests/cases/test_11_block.py | 2.0 | 2.1 | 1.05 |
| tests/cases/test_11_flow_gates.py | 2.5 | 2.7 | 1.08 |
| tests/cases/test_12_slice_orfs.py | 1.4 | 1.8 | 1.29 |

## After: commit 992e624, `taskset -c 0,1`, JOBS=2

Exit code 0, wall **2256 s** (37.6 min).
CPU time of the run and its children: cpu user 4252.63 s, system 138.36 s (the 2 cores busy 97 % of the wall time).
Cost: **1786 reference units** (4391 CPU-s / 2.46 CPU-s of bench/reference.sp on the same cores just before the run).
.ci/run: CI cost: 4391 CPU-s / 2.41 CPU-s per reference deck = 1823 reference units (budget 1814 units, tech/spec.toml [ci]: 60 min on 2 cores where the deck takes 3.97 CPU-s)

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 15 |
| stage: reference deck | 7 |
| stage: tests (make test) | 2234 |
| tests/cases/test_00_hygiene.py | 286.4 |
| tests/cases/test_01_rules.py | 10.7 |
| tests/cases/test_02_cells.py | 72.3 |
| tests/cases/test_03_signoff.py | 942.1 |
| tests/cases/test_03_sim_gates.py | 20.3 |
| tests/cases/test_04_views.py | 4.8 |
| tests/cases/test_05_xor.py | 0.3 |
| tests/cases/test_06_complex.py | 3.5 |
| tests/cases/test_07_flops.py | 69.5 |
| tests/cases/test_08_liberty.py | 814.0 |
| tests/cases/test_09_slice_model.py | 0.2 |
| tests/cases/test_10_slice.py | 0.5 |
| tests/cases/test_11_block.py | 2.1 |
| tests/cases/test_11_flow_gates.py | 2.7 |
| tests/cases/test_12_slice_orfs.py | 1.8 |
| job: slices | 141 |
| job: slice_session | 1215 |
| job: slices_extracted | 145 |
| job: slice_damaged | 719 |
| job: block_result | 894 |
| job: liberty_regenerated | 2065 |
| job: signoff_results | 1226 |

```
855.35s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
653.47s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
211.18s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
113.87s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
65.49s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
38.52s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
33.21s call     tests/cases/test_00_hygiene.py::test_reference_deck_damaged_is_an_error[no measurement]
28.30s call     tests/cases/test_00_hygiene.py::test_reference_deck_runs_and_measures
22.99s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
14.63s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
604 passed in 2233.22s (0:37:13)
============= background jobs (start and end, s after collection) ==============
      0     141      141 s  slices (nice 0)
      0    1215     1215 s  slice_session (nice 0)
      0     146      145 s  slices_extracted (nice 0)
      0     719      719 s  slice_damaged (nice 10)
      0     894      894 s  block_result (nice 15)
      0    2065     2065 s  liberty_regenerated (nice 15)
      0    1226     1226 s  signoff_results (nice 15)
604 passed in 2233.22s (0:37:13)
exit code: 0
CI wall time: 2256 s
CI cores: 2
CI CPU: 4390.92 s
CI cost: 4391 CPU-s / 2.41 CPU-s per reference deck = 1823 reference units (budget 1814 units, tech/spec.toml [ci]: 60 min on 2 cores where the deck takes 3.97 CPU-s)
```

## Before: commit 82584c9, `taskset -c 2,3`, JOBS=2

Exit code 0, wall **2314 s** (38.6 min).
CPU time of the run and its children: cpu user 4379.03 s, system 140.66 s (the 2 cores busy 98 % of the wall time).
Cost: **1547 reference units** (4520 CPU-s / 2.92 CPU-s of bench/reference.sp on the same cores just before the run).

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 16 |
| stage: tests (make test) | 2298 |
| tests/cases/test_00_hygiene.py | 222.1 |
| tests/cases/test_01_rules.py | 9.7 |
| tests/cases/test_02_cells.py | 114.3 |
| tests/cases/test_03_signoff.py | 972.3 |
| tests/cases/test_03_sim_gates.py | 14.5 |
| tests/cases/test_04_views.py | 5.0 |
| tests/cases/test_05_xor.py | 0.3 |
| tests/cases/test_06_complex.py | 3.6 |
| tests/cases/test_07_flops.py | 72.2 |
| tests/cases/test_08_liberty.py | 875.2 |
| tests/cases/test_09_slice_model.py | 0.2 |
| tests/cases/test_10_slice.py | 0.4 |
| tests/cases/test_11_block.py | 2.0 |
| tests/cases/test_11_flow_gates.py | 2.5 |
| tests/cases/test_12_slice_orfs.py | 1.4 |
| job: slices | 138 |
| job: slice_session | 1229 |
| job: slices_extracted | 141 |
| job: slice_damaged | 720 |
| job: block_result | 854 |
| job: liberty_regenerated | 2128 |
| job: signoff_results | 1238 |

```
890.95s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
712.26s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
212.30s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
114.05s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
108.04s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
32.56s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
24.26s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
15.90s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
13.29s call     tests/cases/test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs
8.25s call     tests/cases/test_03_signoff.py::test_spacing_cut_fails_drc[0.005-True]
539 passed in 2298.02s (0:38:18)
============= background jobs (start and end, s after collection) ==============
      0     138      138 s  slices (nice 0)
      0    1229     1229 s  slice_session (nice 0)
      0     141      141 s  slices_extracted (nice 0)
      0     720      720 s  slice_damaged (nice 10)
      0     854      854 s  block_result (nice 15)
      0    2128     2128 s  liberty_regenerated (nice 15)
      0    1238     1238 s  signoff_results (nice 15)
=== done in 2298 s
=== summary
539 passed in 2298.02s (0:38:18)
exit code: 0
CI wall time: 2314 s
CI cores: 2
```


# Earlier runs (the previous reports, other days)

Made by `bash bench/ci_time.sh --rev HEAD`: empty HOME, CI=true; host 8 cores,
2026-12-17. Target (issue 13): the whole run within 30 min on 2 cores, the Liberty regeneration
within 10 of them.

**Read this run with the host's speed in mind.** The same single-threaded ngspice session of both slices (identical
decks and netlists) took 818 + 546 + 803 s of analysis in this run and 267 + 203 + 315 s in the previous stop's runs (reports/ci_budget.md):
this host ran the same work about 2.6 to 3.0 times slower today, and the main before this stop's changes (9dc5e1a) took
5553 s / 10774 CPU-s on `taskset -c 0,1` the same morning. The wall times of different days do not compare; the
per-process CPU of what this stop removed does (reports/ci_budget.md, "Stop 13": about 620 CPU-s of today's about
10700, 6 %).


## Run: commit ee7347e, `taskset -c 0,1`, JOBS=2

Exit code 0, wall **5357 s** (89.3 min).
CPU time of the run and its children: cpu user 10206.04 s, system 241.57 s (the 2 cores busy 98 % of the wall time).

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 0 |
| stage: setup + tool check | 33 |
| stage: tests (make test) | 5324 |
| tests/cases/test_00_hygiene.py | 452.4 |
| tests/cases/test_01_rules.py | 20.9 |
| tests/cases/test_02_cells.py | 130.4 |
| tests/cases/test_03_signoff.py | 2243.6 |
| tests/cases/test_04_views.py | 13.0 |
| tests/cases/test_05_xor.py | 0.8 |
| tests/cases/test_06_complex.py | 7.5 |
| tests/cases/test_07_flops.py | 188.4 |
| tests/cases/test_08_liberty.py | 2254.5 |
| tests/cases/test_09_slice_model.py | 0.4 |
| tests/cases/test_10_slice.py | 0.5 |
| tests/cases/test_11_block.py | 4.1 |
| tests/cases/test_12_slice_orfs.py | 2.7 |
| job: slices | 341 |
| job: slice_session | 2544 |
| job: slices_extracted | 352 |
| job: slice_damaged | 1421 |
| job: block_result | 1729 |
| job: liberty_regenerated | 4916 |
| job: signoff_results | 2730 |

```
2124.58s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
1856.68s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
439.54s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
288.02s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
117.97s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
77.29s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
54.91s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
35.14s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
23.67s call     tests/cases/test_07_flops.py::test_equalizer_threshold_shift[sedff_eq_1-125]
22.34s call     tests/cases/test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs
449 passed in 5323.33s (1:28:43)
============= background jobs (start and end, s after collection) ==============
      0     341      341 s  slices (nice 0)
      0    2544     2544 s  slice_session (nice 0)
      0     352      352 s  slices_extracted (nice 0)
      0    1421     1421 s  slice_damaged (nice 10)
      0    1730     1729 s  block_result (nice 15)
      0    4916     4916 s  liberty_regenerated (nice 15)
      0    2731     2730 s  signoff_results (nice 15)
=== done in 5324 s
=== summary
449 passed in 5323.33s (1:28:43)
exit code: 0
CI wall time: 5357 s
CI cores: 2
```

# Earlier run (the previous report, another day)

### Run: commit fd217ac, `taskset -c 2,3`, JOBS=2

Exit code 0, wall **2045 s** (34.1 min).
CPU time of the run and its children: cpu user 3894.84 s, system 72.08 s (the 2 cores busy 97 % of the wall time).

| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |
|---|---:|
| stage: Debian packages | 1 |
| stage: setup + tool check | 17 |
| stage: tests (make test) | 2027 |
| tests/cases/test_00_hygiene.py | 168.5 |
| tests/cases/test_01_rules.py | 9.0 |
| tests/cases/test_02_cells.py | 58.5 |
| tests/cases/test_03_signoff.py | 872.2 |
| tests/cases/test_04_views.py | 2.9 |
| tests/cases/test_05_xor.py | 0.2 |
| tests/cases/test_06_complex.py | 2.3 |
| tests/cases/test_07_flops.py | 62.5 |
| tests/cases/test_08_liberty.py | 824.5 |
| tests/cases/test_09_slice_model.py | 0.2 |
| tests/cases/test_10_slice.py | 0.3 |
| tests/cases/test_11_block.py | 2.0 |
| tests/cases/test_12_slice_orfs.py | 22.1 |
| job: slice_session | 949 |
| job: slices | 115 |
| job: slice_damaged | 895 |
| job: block_result | 948 |
| job: liberty_regenerated | 1851 |
| job: orfs_damaged | 708 |
| job: signoff_results | 1077 |

```
839.79s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
674.09s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
156.32s call     tests/cases/test_00_hygiene.py::test_commands_write_only_into_their_build_folder
108.04s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
52.37s call     tests/cases/test_02_cells.py::test_trimmed_model_bins_give_the_kits_results
21.76s call     tests/cases/test_12_slice_orfs.py::test_damaged_copy_is_caught
21.47s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
20.77s call     tests/cases/test_03_signoff.py::test_batched_drc_equals_one_run_per_top
12.65s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
10.74s call     tests/cases/test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs
448 passed in 2027.09s (0:33:47)
============= background jobs (start and end, s after collection) ==============
      0     949      949 s  slice_session (nice 0)
      0     115      115 s  slices (nice 0)
      0     895      895 s  slice_damaged (nice 10)
      0     948      948 s  block_result (nice 15)
      0    1851     1851 s  liberty_regenerated (nice 15)
      0     708      708 s  orfs_damaged (nice 15)
      0    1077     1077 s  signoff_results (nice 15)
=== done in 2027 s
=== summary
448 passed in 2027.09s (0:33:47)
exit code: 0
CI wall time: 2045 s
CI cores: 2
```

### Before and after

The after run above (fd217ac, cores 2,3, 03:31-04:05 UTC) had this 8-core host nearly to itself. The before run
(0e71510: main when issue 13 was taken, cores 2,3, 02:13-03:14 UTC) shared it with other CI runs and measurements
(load averages up to 15-19), so part of the difference in CPU time is the host. A second after run (ac5f9ac,
before two scheduling fixes, cores 0,1, 03:04-03:42 UTC, as loaded as the before run) took 2289 s wall and 4087 CPU
s: wall ratio 0.62 against the before run. Per test file the numbers are not comparable: the tests now wait for
background jobs, whose wall times are listed instead. An earlier before run (0e71510, cores 0,1, 23:44-00:56 UTC,
a busier host) took 4322 s.

#### Before: commit 0e71510, `taskset -c 2,3`, JOBS=2 (bash bench/ci_time.sh --against, 02:13-03:14 UTC the same day)

Wall **3680 s** (61.3 min); CPU time: cpu user 6409.58 s, system 113.62 s.

| | 0e71510 s | fd217ac s | ratio |
|---|---:|---:|---:|
| wall of .ci/run | 3680 | 2045 | 0.56 |
| job: block_result | - | 948 | - |
| job: liberty_regenerated | - | 1851 | - |
| job: orfs_damaged | - | 708 | - |
| job: signoff_results | - | 1077 | - |
| job: slice_damaged | - | 895 | - |
| job: slice_session | - | 949 | - |
| job: slices | - | 115 | - |
| stage: Debian packages | - | 1 | - |
| stage: setup + tool check | 22 | 17 | 0.77 |
| stage: tests (make test) | 3658 | 2027 | 0.55 |
| tests/cases/test_00_hygiene.py | - | 168.5 | - |
| tests/cases/test_01_rules.py | 1.4 | 9.0 | 6.43 |
| tests/cases/test_02_cells.py | 7.6 | 58.5 | 7.70 |
| tests/cases/test_03_signoff.py | 479.6 | 872.2 | 1.82 |
| tests/cases/test_04_views.py | 4.0 | 2.9 | 0.72 |
| tests/cases/test_05_xor.py | 0.2 | 0.2 | 1.00 |
| tests/cases/test_06_complex.py | 3.7 | 2.3 | 0.62 |
| tests/cases/test_07_flops.py | 106.7 | 62.5 | 0.59 |
| tests/cases/test_08_liberty.py | 2208.4 | 824.5 | 0.37 |
| tests/cases/test_09_slice_model.py | 0.2 | 0.2 | 1.00 |
| tests/cases/test_10_slice.py | 686.4 | 0.3 | 0.00 |
| tests/cases/test_11_block.py | 75.1 | 2.0 | 0.03 |
| tests/cases/test_12_slice_orfs.py | 83.5 | 22.1 | 0.26 |

```
2046.74s setup    tests/cases/test_08_liberty.py::test_committed_equals_regenerated[tt_n40C_0v40]
468.16s setup    tests/cases/test_03_signoff.py::test_magic_drc_clean[aoi21_1]
355.55s setup    tests/cases/test_10_slice.py::test_damaged_copy_fails_ngspice
330.63s setup    tests/cases/test_10_slice.py::test_icarus_matches_model
117.35s setup    tests/cases/test_08_liberty.py::test_resimulation_off_grid[tt_n40C_0v40]
73.15s setup    tests/cases/test_11_block.py::test_every_row_cell_survives_place_and_route
61.00s setup    tests/cases/test_12_slice_orfs.py::test_damaged_copy_is_caught
23.09s call     tests/cases/test_08_liberty.py::test_kit_flop_comparison_runs
22.21s call     tests/cases/test_12_slice_orfs.py::test_damaged_copy_is_caught
13.41s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
429 passed in 3657.87s (1:00:57)
13.41s call     tests/cases/test_08_liberty.py::test_halved_delay_fails
429 passed in 3657.87s (1:00:57)
=== done in 3658 s
```
