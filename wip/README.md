# Work in progress that has not landed

Patches of three helper branches from stop 2 (2026-12-16), kept here because earlier unlanded branches were
lost between sessions. None of this is built or tested by CI; apply, review and land through CI, then delete.

- `seqlib/`: issue 5, sequential Liberty characterization (goslice/charz_seq.py, ff/test_cell groups, kit
  dfxtp_1 comparison). `0001-*.patch` is a commit against main at 156938e; `uncommitted.diff` is later edits.
- `slice/`: issue 6, the full scan slice. Review before landing: extracted R < 10 ohm shorted in simulation, and
  the tap-pitch test relaxed for one wide flop between taps (must be shown against LU.2/LU.3).
- `access/`: issue 7, the test block on our eight flops; waits for the flop Liberty.

Apply with `git am wip/<branch>/*.patch` then `git apply wip/<branch>/uncommitted.diff`.
