# CI budget: where the time of `.ci/run` goes on two cores, and what was measured to cut it

Issue 13 asks for the whole `.ci/run` within 30 minutes on 2 cores and the Liberty regeneration within 10 of them.
`reports/ci_time.md` holds the measured run (`bash bench/ci_time.sh --against 0e71510`: this main and the main
before issue 13, side by side on disjoint core pairs of the same host at the same time). This page says where the
CPU time goes and what each attempt to cut it gave.

## Constraint searches, second step: side vectors side by side, one-resolution closing steps, seeds from two results (2026-12-17, second session)

What changed (goslice/charz_seq.py, goslice/charz.py):

- **Side vectors side by side** (`beaten`): the side vectors of one table are searched from one start, and a vector
  stops once it has passed at x where another vector failed at x or above (or ended at x or above): its constraint is
  below the other's, and only the worst one goes into the table. With a seed, the seed's worst vector starts alone
  and each other vector starts once it has ended, at its value (one pass there and it stops).
- **Closing steps**: where a search's estimate lies within one resolution of a known end, the next test lies one
  resolution from that end (the furthest test that still closes the bracket when it lands on the estimate's side).
- **Rounding**: a step of exactly one resolution could round to a hair over it (0.41 - (0.41 - 0.1) > 0.1 in floating
  point), and the search then took one more test to close a bracket it had closed; it now closes.
- **Seeds from two results** (`seed_terms`, `combine_seeds`): at -40 and 125 C a flop starts from its own 25 C
  result moved by what its family member (`SEED_CELL`) moved between 25 C and that corner (before: its own 25 C result
  alone); at 25 C an equalized flop starts from its family member's result moved by what the equalizer moved in
  `EQ_PAIR` (sdff_eq_1 against sdff_1; before: the family member alone). Offline, on the tables of the run before:
  entries other than the centre one more than 1.5 resolutions from their start at the -40 / 125 C corners about 90 ->
  53 per corner (292 per corner); at 25 C, centre entries of the two equalized flops that now use `EQ_PAIR` 24 -> 15
  of 26 at 1.8 V and 17 -> 16 at 0.40 V.

Measured by two Liberty regenerations from empty caches at the same time on the same 8-core host, each pinned to
three cores (`taskset -c 0-2` and `3-5`, `charz.run(jobs=3)` with `bench/step_profile.py` installed; every tool
process's CPU from its rusage): 33f98af (before) and this change (after). The before run wrote the committed Liberty
byte for byte.

| deck kind | decks before | CPU-s each | CPU-s before | decks after | CPU-s each | CPU-s after |
|---|---:|---:|---:|---:|---:|---:|
| flop constraint search round | 813 | 0.760 | 618 | 769 | 0.637 | 490 |
| flop clock-to-Q / power / capacitance tables | 48 | 9.32 | 447 | 48 | 9.32 | 448 |
| gate arcs (with the 6 calibration inv_1 decks) | 91 | 3.70 | 337 | 91 | 3.71 | 337 |
| flop leakage `.op` | 1776 | 0.036 | 64 | 1776 | 0.036 | 63 |
| flop time-scale probe | 48 | 1.06 | 51 | 48 | 1.06 | 51 |
| flop constraint references | 48 | 0.262 | 13 | 48 | 0.262 | 13 |
| Magic R+C extraction | 19 | 0.288 | 5 | 19 | 0.283 | 5 |
| all | | | 1535 | | | 1407 |

Constraint transients per corner (the characterizer's own count, summed over the eight flops; 82584c9 from the
paired run of the first step below):

| corner | 82584c9 | 33f98af | this change | this / 82584c9 | CPU-s 33f98af | CPU-s this change |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_0v40 | 2564 | 2057 | 1606 | 0.63 | 118 | 92 |
| tt_025C_1v80 | 2911 | 2121 | 1674 | 0.58 | 133 | 104 |
| tt_125C_0v40 | 1841 | 1781 | 1376 | 0.75 | 82 | 64 |
| tt_125C_1v80 | 1717 | 1289 | 1105 | 0.64 | 76 | 66 |
| tt_n40C_0v40 | 1956 | 1860 | 1395 | 0.71 | 138 | 108 |
| tt_n40C_1v80 | 1720 | 1299 | 1076 | 0.63 | 84 | 70 |
| all | 12709 | 10407 | 8232 | 0.65 | 631 | 504 |

(CPU-s of the constraint parts: search rounds, references and the part's probe.) The constraint CPU fell to 0.80 of
33f98af's, and with the first step's 0.81 (another day, the same pairing) to about 0.65 of 82584c9's; the whole
Liberty to 0.92 of 33f98af's. **The target of half the transients is not met** (0.65). What is left, read off
the searches of this run (`GOSLICE_SEQ_DEBUG=1`): searches that start within half a resolution of their result end
in 1.9-2.1 tests (two is the least a confirmed bracket needs); the 785 searches that start 1.5 resolutions or more
away take 4278 of the 8232 transients (5.4 each): centre entries of the 0.40 V corners at -40 and 125 C (the
temperature moves setup and hold differently per input and side vector; a shift learned from the D table of the
same flop and corner made as many starts worse as better, 109 -> 109 beyond 1.5 resolutions over 316 tables), the
25 C tables no family member shares (typical first guesses), and sdff_eq_1 at 25 C (the first equalized flop: hold
about 11-18 resolutions below sdff_1's, setup 6-10 above).

How far the tables moved (every entry of every flop and corner, 33f98af -> this change, in units of the entry's
resolution; 2391 of the 2400 entries read from the searches' debug lines): 25 entries moved by one resolution or
more, 16 of them at 0.40 V. The largest per table type:

| table type | side vector | entries | moved >= 1 resolution | largest move (resolutions) | where |
|---|---|---:|---:|---:|---|
| hold | same | 1046 | 8 | +10.2 | sedff_1 tt_n40C_0v40 D rise series (0,0): -0.331 -> +0.211 tau |
| hold | changed | 56 | 1 | +3.1 | sedff_eq_1 tt_125C_1v80 DE fall series (1,0): -1.496 -> -1.314 tau |
| mpw | same | 182 | 1 | -1.3 | sedff_1 tt_n40C_0v40 low (0,0) |
| setup | same | 1038 | 10 | +5.8 | sedff_eq_1 tt_125C_1v80 SE fall (1,0): 1.973 -> 2.311 tau |
| setup | changed | 12 | 5 | +1.9 | sdff_1 tt_125C_0v40 SE fall (1,0) |
| setup_f | same | 47 | 0 | -0.7 | sedff_eq_1 tt_n40C_0v40 DE fall (1,1) |

Why, from sweeps of those entries with the tables' own bench (one test per point, `PASS_OPTIONS`):

- sedff_1 tt_n40C_0v40 hold, D rise series (0,0): passes from -0.30 to +0.15 tau, fails at 0.20, passes from 0.25
  on. The old value (-0.331) was the lower edge of a passing window with a failing point above it; the new one
  (+0.211) is the edge above which every sweep point passed, which is what the table promises.
- edff_1 tt_n40C_0v40 hold, D rise series (0,0) (-5.3 resolutions): passes from -0.10 to +0.10 tau, fails at
  0.15, passes from 0.20 on. Here it is the other way round: the old value (0.201) was the upper edge, the new one
  (-0.088) is the lower edge of the window below the failing point, **an optimistic value**. The non-monotonic
  pass/fail at -40 C 0.40 V (first step, below) lets a search find either edge, and which one it finds depends on
  where it starts; neither table is checked against a sweep. This stays open (a search cannot tell the two edges
  apart without testing above its bracket).
- sedff_eq_1 tt_125C_1v80 setup, SE fall (1,0): the push-out stays within 2 % of the limit from 1.9 to 2.4 tau
  (tests at 1.90, 2.10 and 2.25 fail, those between pass): a plateau where the pass/fail is decided by a few percent
  of the margin; the new value (2.311) is above every failing sweep point, the old one (1.973) was not.
- sedff_eq_1 tt_125C_1v80 hold, DE fall series (1,0): side vector 0 passes from -1.50 tau, side vector 1 only from
  -1.30; the table's vector is chosen at the fastest entry and at this entry the other one is the worse. The new
  value (-1.314, vector 1) holds for both vectors; the old one (-1.496, vector 0) did not hold for vector 1.

## Where the CPU of a whole CI run goes (33f98af, per tool process)

The test session of `.ci/run` (`make test`'s pytest command with `-p step_profile`, `GOSLICE_JOBS=2`, `taskset -c
6,7`, empty HOME, a clean clone of 33f98af; the other six cores ran the regenerations above part of the time): 3677
CPU-s in all (3555 user + 122 system, `/usr/bin/time`), of which 3529 in tool processes. Ten tests failed only
because the profile's wrapper puts `/usr/bin/time` in front of every tool and the tests match the tool's own name in
the error message; the unprofiled CI of 33f98af passed (reports/ci_time.md).

| what | tool runs | CPU-s | of the run |
|---|---:|---:|---:|
| the one ngspice session of both slices (slice tests) | 1 | 702 | 19 % |
| Liberty: flop constraint search rounds (and test_07's one-point searches) | 832 | 655 | 18 % |
| Liberty: flop clock-to-Q / power / capacitance tables | 53 | 508 | 14 % |
| Liberty: gate arcs | 94 | 365 | 10 % |
| independent re-simulation of the Liberty (test_08) | 56 | 221 | 6 % |
| sign-off simulations (flop sequences, truth tables, DC) | 91 | 213 | 6 % |
| ORFS flows (ORFS slice, block) | 2 | 170 | 5 % |
| damaged slice: first-fail scan session | 1 | 148 | 4 % |
| KLayout DRC | 13 | 144 | 4 % |
| Magic DRC | 16 | 92 | 2 % |
| Magic extractions | 58 | 78 | 2 % |
| Liberty: flop probes and constraint references | 103 | 75 | 2 % |
| Liberty: flop leakage `.op` | 1816 | 70 | 2 % |
| custom slice route (OpenROAD) | 1 | 68 | 2 % |
| other tool runs | 141 | 20 | 1 % |

The issue's second target, the whole CI at 70 % of 82584c9's reference units, needs about 1050 CPU-s less than
this run (82584c9 cost 1.02 x 33f98af in the paired CI runs). The constraint searches saved 128 CPU-s here (the
regenerations above); removing every constraint search would not reach it. The rest is simulation at the
project's settings (the slice session at reltol 1e-4, the clock-to-Q tables' step limit, the gate decks' tr / 25:
the measurements of each are in the sections below, each moving figures by more than the re-simulation tolerance
leaves room for) and the specification's own checks (re-simulation, sign-off, the damaged copies). **Not met**;
nothing here was cut to meet it.

## Constraint searches and the Liberty's CPU per deck kind (2026-12-17, first step)

Measured by two Liberty regenerations from an empty cache at the same time on the same 8-core host, each pinned to
three cores and profiled per tool process (`bench/step_profile.py` installed in `python -m goslice liberty --bench
--jobs 3`): goslice/ as at 82584c9 (before) on cores 0-2 and as committed with this section (after) on cores 3-5.
Each wrote the Liberty files its commit holds, byte for byte.

Where the CPU goes, per deck kind (CPU of the ngspice / Magic processes):

| deck kind | decks before | CPU-s each | CPU-s before | decks after | CPU-s after |
|---|---:|---:|---:|---:|---:|
| flop constraint search round (the tests of all active searches of one flop) | 543 | 2.125 | 1154 | 813 | 955 |
| flop clock-to-Q / power / capacitance tables | 48 | 14.48 | 695 | 48 | 725 |
| gate arcs (delay, transition, power, capacitance, leakage) | 85 | 5.90 | 501 | 85 | 499 |
| flop leakage `.op` (one input state x stored Q per deck) | 1776 | 0.062 | 109 | 1776 | 116 |
| flop time-scale probe (once in each of the two parts of a flop and corner) | 48 | 1.71 | 82 | 48 | 86 |
| flop constraint references (clock-to-Q with the data settled) | 48 | 0.40 | 19 | 48 | 20 |
| Magic R+C extraction | 19 | 0.45 | 9 | 19 | 10 |
| calibration inv_1 | 6 | 0.06 | 0 | 6 | 0 |
| all | 2573 | | 2569 | 2843 | 2411 |

Constraint parts (search rounds + references + the part's probe), per corner:

| corner | transients before | after | ratio | CPU-s before | after | ratio |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_0v40 | 2564 | 2057 | 0.80 | 241 | 183 | 0.76 |
| tt_025C_1v80 | 2911 | 2121 | 0.73 | 309 | 207 | 0.67 |
| tt_125C_0v40 | 1841 | 1781 | 0.97 | 132 | 125 | 0.95 |
| tt_125C_1v80 | 1717 | 1289 | 0.75 | 144 | 119 | 0.83 |
| tt_n40C_0v40 | 1956 | 1860 | 0.95 | 215 | 212 | 0.99 |
| tt_n40C_1v80 | 1720 | 1299 | 0.76 | 160 | 131 | 0.82 |
| all | 12709 | 10407 | 0.82 | 1200 | 977 | 0.81 |

Per flop (transients of the constraint part, before -> after):

| flop | tt_025C_0v40 | tt_025C_1v80 | tt_125C_0v40 | tt_125C_1v80 | tt_n40C_0v40 | tt_n40C_1v80 |
|---|---:|---:|---:|---:|---:|---:|
| dff_1 | 118 -> 103 | 122 -> 115 | 90 -> 62 | 85 -> 60 | 98 -> 77 | 85 -> 67 |
| edff_1 | 236 -> 183 | 257 -> 192 | 171 -> 168 | 159 -> 118 | 186 -> 161 | 153 -> 114 |
| edff_eq_1 | 250 -> 245 | 279 -> 243 | 153 -> 141 | 152 -> 119 | 164 -> 144 | 153 -> 115 |
| sdff_1 | 304 -> 236 | 347 -> 259 | 233 -> 221 | 227 -> 161 | 254 -> 245 | 224 -> 168 |
| sdff_eq_1 | 333 -> 294 | 387 -> 314 | 233 -> 221 | 223 -> 171 | 246 -> 240 | 237 -> 180 |
| sedff_1 | 417 -> 293 | 495 -> 310 | 337 -> 331 | 301 -> 212 | 343 -> 350 | 297 -> 223 |
| sedff_2 | 443 -> 259 | 491 -> 220 | 325 -> 351 | 294 -> 223 | 345 -> 330 | 296 -> 218 |
| sedff_eq_1 | 463 -> 444 | 533 -> 468 | 299 -> 286 | 276 -> 225 | 320 -> 313 | 275 -> 214 |

What changed in the searches (goslice/charz_seq.py, `Search` and `part_constraints`): secant steps on the
clock-to-Q push-out where Q flipped (bisection's doubling and halving where it did not); seeds kept in units of each
entry's own time scale (a constraint at a slow ramp grows with the ramp, not with tau), an entry that sat at its
lower bound starts there, the first step one resolution, the seed moved by what the finished neighbours moved
(fastest entry first); at 25 C a flop starts from its family's smaller flop (`SEED_CELL`: sdff_1 and edff_1 from
dff_1, sedff_1 from sdff_1, sedff_2 and sedff_eq_1 from sedff_1, ...); and, a correction, the worst side vector is
chosen again at every corner (before: at 25 C only). That last change costs searches (every side vector's fastest
entry at every corner) and is why the 0.40 V corners at -40 and 125 C gained little.

The result: 18 % fewer constraint transients and 19 % less constraint CPU, 6 % less CPU for the whole Liberty
(2569 -> 2411 CPU-s). The target of half the transients is not met. The whole CI, run beside the commit before at
the same time (reports/ci_time.md, `bash bench/ci_time.sh --rev HEAD --against 82584c9`, cores 0,1 and 2,3): 4391
against 4520 CPU-s (0.97), 2256 against 2314 s wall; in reference units 1786 against 1547 (1.15: the reference deck
took 2.46 CPU-s on one core pair and 2.92 on the other just before the runs). A second pair of runs with the core
pairs swapped, the deck timed before and after each run (f3c4a34): 4419 against 4518 CPU-s (0.98), 1995 against 2081
reference units (0.96). The target of 70 % of the reference units is not met. Where the rest is: at 0.40 V the seeded corners'
fastest entries start 5 to 17 resolutions away from the 25 C seed (at -40 C every setup grew and every hold shrank;
a per-kind correction learned from one pilot table did not help: sedff_1 at tt_n40C_0v40 374 transients with it
against 350 without), and at 25 C the first guesses are typical values.

Tried and not kept (sedff_1 / dff_1, same folder and host):

| change | result |
|---|---|
| four offsets of one entry as four copies of the flop in one transient | 0.33 CPU-s against 0.21 for the four transients in sequence: no gain in CPU, only in the count |
| a pilot table per kind moving the other tables' seeds | sedff_1 tt_n40C_0v40 350 -> 374 transients |
| model steps only where further than the doubling step | tt_n40C_1v80 + tt_125C_1v80: 2748 transients against 2588 (the short closing steps near the boundary are the gain) |

How far the tables moved (every entry of every flop at every corner, before -> after, in units of the new search's
resolution; `tables.json` of both runs compared entry by entry): 2400 entries; in the tables whose worst side vector
is the same (2334 entries) 16 moved by one resolution or more, all but two at 0.40 V, 11 at tt_n40C_0v40:

| table type | side vector | entries | moved >= 1 resolution | largest move (resolutions) | where |
|---|---|---:|---:|---:|---|
| hold | same | 1076 | 5 | +5.87 | edff_1 tt_n40C_0v40 D fall (0,0): -2.053e-06 -> 3.515e-06 s |
| hold | changed | 28 | 9 | +15.60 | sedff_1 tt_n40C_0v40 SE rise (0,0): -5.607e-06 -> 5.241e-06 s |
| mpw | same | 178 | 1 | -1.49 | sedff_1 tt_n40C_0v40 low (0,0): 1.686e-05 -> 1.582e-05 s |
| mpw | changed | 14 | 3 | +3.93 | edff_1 tt_125C_0v40 low (0,0): 3.375e-08 -> 4.483e-08 s |
| setup | same | 1032 | 10 | +3.11 | sedff_2 tt_n40C_0v40 D fall (0,0): 2.039e-05 -> 2.263e-05 s |
| setup | changed | 24 | 9 | +1.81 | sdff_1 tt_125C_0v40 SE fall (0,1): -1.058e-07 -> -6.371e-08 s |
| setup_f | same | 48 | 0 | -0.82 | sedff_eq_1 tt_n40C_1v80 DE fall (1,1): -1.603e-11 -> -1.16e-10 s |

Why the larger moves: at tt_n40C_0v40 pass/fail is not monotonic in the data offset, so a search can only find one
of several boundaries. Sweeps of the entries with the largest moves (16 tests each, the tables' own bench):
edff_1 hold D fall (0,0) passes from -2.0 to 2.0 us, fails at 2.5 and 3.0 us (the returning data edge pushes Q's
crossing out by 0.11 to 0.25 of the margin), and passes from 3.5 us on: the old value (-2.05 us) is the lower edge
of a passing window with a failing one above it; the new value (3.52 us) is the edge above which every sweep point
passed, which is what the table promises. sedff_2 hold SI fall (0,0): passes at -1.0 and -0.5 us, fails at 0, passes
from 0.5 to 2.0, fails from 2.5 to 4.5, passes from 5.0 us on; old -0.49 us, new 5.71 us. sedff_1 setup D fall (0,0)
at the same corner: fails up to 2.25e-05 s, passes at 2.275e-05, fails at 2.3e-05, passes from 2.325e-05 s on, and a
shift of the clock edge by 9 ns (0.0005 tau) turned a fail (+0.33 of the margin) into a pass (-0.27): the pass/fail
tests' loose step control (PASS_OPTIONS, a step of min(tau, Q transition), validated at 1.8 V only) is not fine
enough at -40 C and 0.40 V. Where the side vector changed, the new vector is the worst at that corner (sedff_1 hold
SE rise at tt_n40C_0v40: the vector chosen at 25 C gave -5.6 us, the other one +5.2 us): the old table was
optimistic there. Both findings (non-monotonic pass/fail, the step control at -40 C 0.40 V) are open: no test
checks the tables against a sweep.

Leakage: 1776 `.op` decks, 109 CPU-s (4 % of the Liberty). Each flop state is a different operating point (every
input and the stored Q differ); running a flop's 64 `.op`s in one ngspice process was measured before (below: no
gain). Nothing was cut.

## Summary

On two cores the whole run now takes 2045 s (34.1 min; 3967 CPU-s, the cores busy 97 % of the time), against
3680 s (61.3 min; 6523 CPU-s) for main before issue 13 on a busier host (reports/ci_time.md). The session of
both slices ends at 949 s; the Liberty regeneration, at the lowest priority, ends last at 1851 s. With both cores
busy the wall time is half the CPU time, so the remaining 4 minutes to 30 have to come out of the CPU time, and
more than half of it is the Liberty regeneration.

## The two large items are simulation at the project's accuracy

| item | CPU on one core | measured by |
|---|---:|---|
| Liberty regeneration from an empty cache (6 corners, 19 cells; `charz.run`) | about 2500 s: flop constraint searches 1215 s, flop clock-to-Q/power tables 650 s + leakage `.op`s about 200 s, gates 390 s (ngspice seconds) | `python -m goslice liberty --jobs 4`, its log summed per part |
| the ONE ngspice session of both slices (test 1 of issues 6 and 7: custom 0.40 V, custom 1.8 V, ORFS 1.8 V, reltol 1e-4) | 785 s analysis (267 + 203 + 315 s) when it has a core to itself; 1668 s (651 + 423 + 594) while every tool run was a kernel autogroup of its own and nice did not act (fixed this stop) | the session's `rusage` lines in 2-core and 4-core CI runs |
| sign-off of 21 cells + array (test_03) and flops (test_07) | 549 s before, 477 s after this stop (user CPU of both files; see below) | `bench/step_profile.py`, base and branch at the same time on `taskset -c 4,5` |

The session is single-threaded and one ngspice process by the issues' definition. With a core of its own it
takes about 13 minutes after the slice builds (about 2 minutes), so it is not what sets the 2-core time: the total
CPU time is (every core busy, the wall time is at least half of it). The Liberty regeneration's 2500 CPU seconds
are about 21 minutes of wall time on two otherwise idle cores, and more than half of the whole run's CPU time.

## Attempts on the characterizer (sedff_1, tt 25 C; not applied unless said)

| change | ngspice time | what moved (worst over the tables) |
|---|---|---|
| flop clock-to-Q bench: step limit min(tau, tr)/10 -> /5 | 0.40 V 14.8 -> 9.8 s; 1.8 V 18.3 -> 12.3 s | transitions 5.4 % / 3.9 %, fall power 30.6 % / 1.4 %, pin cap 6.4 % |
| the same, /3 | 0.40 V 14.8 -> 8.3 s | transitions 16.5 %, fall power 58 % |
| the same, /1 | 0.40 V 15.4 -> 8.5 s | transitions 69 % |
| trtol 0.5 -> 1 / 2 on the clock-to-Q deck | 19.4 -> 19.5 / 17.7 s | (the step limit, not the truncation error, sets the step) |
| constraint searches: a seeded search's first step one resolution instead of four | sdff_1 -40 C 1.8 V 224 -> 142 tests, 125 C 0.40 V 233 -> 219; sedff_1 297 -> 187, 337 -> 330; 25 C -5 % | entries move within one bisection resolution: up to 0.59 tau at the slowest data ramps |
| the 64 leakage `.op` decks of a flop in one ngspice process | 4.26 -> 4.67 s | identical; no gain (the `.op`s dominate, not start-up) |
| KLU for the gate decks | xor2_1 0.40 V 24.6 -> 25.4 s | 1e-5 relative; no gain |
| ngspice `bypass=1` | 2.93 -> 2.47 s (constraint round); 1.8 V slice cut -5 % | last digits of every measurement |

None of these gives the factor of two that 10 minutes needs without moving the committed tables by more than the
re-simulation tolerance leaves room for (the worst off-grid error is 7.4 % of the 10 % today).

## Attempts on the session

| change (1.8 V custom circuit, a 120 ns cut) | time | result |
|---|---|---|
| extracted resistors shorted below 10 ohm (as built) | 70.1 s, 12550 equations, 1322 time points | reference |
| ... below 100 ohm | 78.5 s, 10556 equations, 1675 time points | slower: more time points |
| ... below 1000 ohm | 67.8 s, 7183 equations, 1950 time points | 3 % faster, other circuit |
| kit models trimmed to the used FET bins instead of the whole `.lib` | 106.4 -> 94.5 s wall (set-up) | the 110 measurements identical: **applied** |

## Sign-off and flops, CPU seconds per step summed over the cells (base 757f180 and this stop, run side by side)

| step | runs (before -> after) | before | after |
|---|---|---:|---:|
| Magic DRC, cells between taps | 21 processes -> 1 | 20.2 | 1.5 |
| KLayout deck, cells | 21 -> 2 processes | 66.8 | 34.2 |
| Magic LVS + R+C extraction | 21 + 21 -> 21 (one process per cell; a cache shared with the characterizer) | 16.0 | 7.7 |
| netgen | 21 | 0.4 | 0.4 |
| ngspice truth tables (3 corners) + DC | 39 | 2.4 | 2.4 |
| ngspice clocked sequences (8 flops x 3 corners) | 24 | 192.7 | 177.0 |
| abutment array, Magic DRC | 1 | 89.5 | 94.8 |
| abutment array, KLayout (thr=2) | 1 | 72.7 | 78.4 |
| all sign-off jobs | | 460.5 | 396.3 |
| test_07 feed-forward reference sweeps | 12 -> 3 | 43.5 | 0.0 |
| whole test_03 + test_07 (new tests add about 27 s) | | 548.6 | 476.5 |

What is left is the abutment array (about 170 s: one kit rule, li.3 on the row-long merged li1 rails, takes 75 of
KLayout's 97 s of rule time; skipping Magic's top-level catch-up lost real errors in a damaged copy) and the flops'
clocked sequences (8.5-14 s of simulation each, under 0.2 s of start-up: nothing to batch).

## What stop 12 changed (issue 13)

- Background jobs (tests/cases/conftest.py): the slice builds and the session (the critical path) at normal
  priority, the damaged copies, the block, the Liberty regeneration and the sign-off at higher nice values, all
  started at collection; before, the damaged slice's build and its first-fail simulation ran at the end with one
  core idle (826 s of test_10 in the run before).
- Work done once: Magic extractions cached by content (sign-off, characterizer, flops share one R+C extraction per
  cell; the 19 R+C netlists byte-identical to stand-alone runs); sign-off DRC in shared Magic / KLayout processes;
  the equalizer's feed-forward reference sweep once per temperature.
- Nothing skipped, tools checked by `make setup`, pinned Python environment, Debian packages installed by
  `.ci/run`, tests writing only below pytest's folder, one ngspice thread in a `.spiceinit`, hang guards.

## Stop 13: the damaged copies and the slices' extractions

A clean-clone `.ci/run` of this stop's code (ee7347e, `taskset -c 0,1`, otherwise idle host) passed: 449 tests,
5357 s wall, 10448 CPU-s (reports/ci_time.md). The host ran the same work about 2.6-3.0 times slower than on the day of
the 2045 s run (the identical session of both slices: 818 + 546 + 803 s of analysis against 267 + 203 + 315 s), so the
30 minutes are neither shown nor refuted by it; what this stop removed is about 620 CPU-s of today's about 10700 (6 %).

### What the CPU time of the slice jobs was (bench/step_profile.py, now per process)

`bench/step_profile.py` now takes each tool's CPU from `/usr/bin/time` around that one process. Before, it took the
difference of the test session's `RUSAGE_CHILDREN` around a tool run, which also counted every tool that another
thread of the session (the background jobs) reaped meanwhile: a profile of one run summed to 13761 CPU-s for a run of
about 4000. Per process, on `taskset -c 4,5` with GOSLICE_JOBS=2 beside a 2-core CI run (main 9dc5e1a):

| tool run | CPU s |
|---|---:|
| custom slice: OpenROAD global + detailed route (`flow/slice/route.tcl`; 140 s of it the 5th, "stubborn tiles" iteration that clears the last 10 met3 violations) | 214 |
| damaged custom slice: the same route of its own netlist | 249 |
| ORFS slice: the ORFS flow (pin access 23 s in global route and again 32 s in detailed route) | 174 |
| custom slice: Magic LVS extraction (sign-off) | 60 |
| ORFS slice: Magic LVS extraction (sign-off) | 52 |
| both slices: Magic R+C extraction (the session's netlists) | 90 |

The damaged ORFS slice ran the whole ORFS flow again (about 170 CPU-s) and its test a Magic extraction of its own
(about 50); the damaged custom slice routed again (249), merged its GDS and ran an R+C extraction of its own (about 45).

### What this stop changed

- **Damaged copies without a second place and route.** The custom slice's damaged copy is its own extracted R+C
  netlist with the scan hops into a_2 and a_5 swapped (`swap_scan_hops`, now in tests/cases/damage.py: the resistors joining S[1] and S[4] to
  the SI nodes of the two flops they feed are re-attached to the other net; an error unless each net feeds exactly one
  flop's SI), run through test 1 first-fail as before: it fails at cycle 25 (SO and CO wrong at 0.4 V). The ORFS
  slice's damaged copy is the mapped netlist with the same swap (now `damage.swap_si_verilog` on the mapped netlist: the Icarus scan
  test fails, 14 failures) and the slice's powered netlist with the SI pins of ff_a_q_2 and ff_a_q_5 swapped
  (`damage.swap_si_verilog`) against the slice's own layout: netgen LVS reports a mismatch (the intact netlist matches
  the same extraction). Every gate keeps a failing case; what is gone is a second route of a netlist that only
  differs in two connections.
- **One Magic process per slice for the LVS and the R+C netlists** (`tools.extract_both` in both slices' sign-off):
  custom slice 44 s instead of 60 + 45, ORFS slice 55 s instead of 52 + 45; all three netlists compared were
  byte-identical to runs of their own; the session's `compare.extracted` finds the R+C netlist in the extraction cache.
- conftest: the slices' R+C extraction is a job of its own (`slices_extracted`) that the session and the damaged copy
  share; every job's Future exists before any job thread starts (the last CI run failed on `KeyError: 'slices'`:
  `slice_session` sorted before `slices` and read it first).

### Measured here, not applied

| attempt | effect | why not |
|---|---|---|
| leakage of a flop: one DC sweep through all its states (inputs piecewise-linear in a swept source, each state's solution continued from the last) instead of one `.op` per state (80 % of each `.op` run is ngspice start-up and netlist expansion: 0.124 s of which 0.031 s analysis) | tt 25 C 1.8 V: dff_1 and sdff_1 every state identical to the `.op`s (worst 3e-5 relative), the printed Liberty unchanged; but at 0.40 V the continuation lands on another DC solution for 2-47 of a flop's states (Q at the wrong rail or at 0.76 V), and the equalized scan flops at every corner | with a per-state check against the transient and an `.op` where it fails, 708 of 1776 states still needed their `.op`: about 100 CPU-s saved, and 13 printed numbers moved in their last digit (one cell_leakage_power by 0.45 %) |
| the slice route with met4 as a signal layer (li1-met4) | the damaged slice: 0 violations after the 6th iteration, the stubborn-tiles iteration 140 s as before (183 CPU-s in all) | no gain |
| test 1 first-fail of the damaged slice at 1.8 V instead of 0.40 V | in the session 1.8 V costs 203 s and 0.40 V 267 s for the same 56 cycles | about 35 CPU-s; not worth a different supply for the failing case |
| extracted resistors merged inside a flop's netlist (sedff_eq_1, tt 25 C 1.8 V clock-to-Q deck, 39.0 s) | below 10 ohm: 35.3 s, delays -0.12 %, energies 0.24 %; below 30 ohm: 32.9 s, -0.17 %, 0.29 %; below 100 ohm: 22.9 s, -1.7 %, 3.1 %; the power nets' resistors alone: 27.9 s, -5.5 %, 7.4 % | the speed comes only with delays and energies moved by percents |
| pass/fail constraint tests at reltol 2e-3, trtol 2 (now 1e-3, 1) | 1.8 V round 5.8 -> 4.0 s, clock-to-Q of the same tests moved 7 %; 0.40 V slower (4.0 -> 5.2 s) and moved 44 % | moves the pass/fail boundary |
| gate decks: fine step tr / 15 or tr / 10 instead of tr / 25 (xor2_1 tt 25 C 0.40 V) | 29.5 -> 24.7 / 22.0 s; transitions moved 3.6 / 8.7 %, supply charge 12 / 32 % | the energies move |
| seeded constraint searches with a first step of 1 to 3 resolutions instead of 4 (replayed on the 146 searches of sedff_1 at 25 C and -40 C, 0.40 V) | 353-375 tests instead of 365 for the seeded corner | no gain on this corner (the seeds are off by 2-3 resolutions at the quartiles, up to 21) |

### The host matters more than the code

On this 8-vCPU host the same 2-core run (main 9dc5e1a, `taskset -c 0,1`) took 5553 s and 10774 CPU-s while the other
six vCPUs ran characterization and profiles, against 2045 s and 3967 CPU-s for fd217ac on an otherwise idle host; a
6-core run of this stop's test session took 9578 CPU-s. Per-process CPU time grows with what the other vCPUs do, so
`bench/ci_time.sh` must run on an otherwise idle host, and CPU-s from a busy host compare only with CPU-s from the same
run.

## Open defect

A `.ci/run` with 8 jobs (JOBS=8 on this 8-core host, commit e926a86) lost a spawned worker of the Liberty
regeneration's first process pool: `BrokenProcessPool: A child process terminated abruptly`, the six
`test_committed_equals_regenerated` tests erred, the other 442 passed. Runs with 2 jobs (fd217ac) and 4 jobs
(55046ee) were green. The cause is not found: no OOM in the kernel log. Until it is, the Makefile's default JOBS is
at most 4, and every goslice module is imported in the main thread before the background jobs start (a
concurrent-import race is one candidate).
