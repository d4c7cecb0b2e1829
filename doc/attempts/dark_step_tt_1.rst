Dark step at tt, attempt 1: reset transistor at 0.42/1 um
=========================================================

The dark_step_tt row asks SN to move by 0.8 to 1.2 times Ut ln10 when a dark pixel's photocurrent
steps from 1 pA to 10 pA at tt. This attempt lengthened the pixel's reset transistor (xreset in the
pixel subcircuit) to see whether its size moves the source-referenced slope.

Change
   The reset transistor went from w=0.42 l=0.5 to w=0.42 l=1 (junction areas unchanged), in a
   scratch copy of the worktree at commit 189acc9 with the layouts and the model of that commit.
   Nothing else changed, and the change was not committed, so the committed pixel keeps 0.42/0.5 um.

Run
   ``signoff sim signoff/logdrive.toml log_response --corner tt``, from the copy's root, on
   2026-12-25. The regulator and the RDR driver ran from Magic's extraction and the rest from the
   schematic.

Result
   sn_step_mv = 89.528 against ut_ln10_mv = 59.556, so dark_step_ratio = 1.5032, missed. The same
   run printed slope_mv_per_decade = -77.018 and dark_v = 0.82368 V.
