# UNMET — what is not built or not met

The one list of what yaqa does not yet do, against the yaqa brief. `.ci/run`
prints it. It is empty only when everything is built and met; no release is
cut while it holds a row. Test cases listed here as `case:ID` are known misses:
the test runner prints their failure and does not count it as failed.

## Cells (yaqa brief, section 4)
- Central six: only `yq_inv_1` is drawn. Not built: `yq_nand2_1`, `yq_nor2_1`, `yq_dff_1`, `yq_dffr_1`, `yq_sdffr_1`.
- Next four, not built: `yq_dffs_1`, `yq_dffrs_1`, `yq_edff_1`, `yq_sedffr_1`.
- Datasheets (one page per cell beside sg13g2_dfrbp_1): not built.
- Liberty at corners beyond typical and slow (e.g. fast): not built.

## Template deck and device policy (yaqa brief, section 3)
- Rules 1 (height) and 2 (width on the site grid) are built. Not built: rule 3 (rails), 4 (pins on the 0.42 µm
  Metal1 track grid with two on-grid access points), 5 (NWell and pSD edges), 6 (taps), 7 (L from the declared
  set), 8 (paired latch devices equal). `yaqa qa` says so in its report and exits on rules 1 and 2 alone.
- Rule 4 risk seen while drawing yq_inv_1: counting 0.42 µm grid lines that cross a pin, A and Y have three each;
  if rule 4 asks for a full Via1 enclosure at each point, Y would have one (its Metal1 block sits between the
  VSS and VDD lines of the compensation devices). To be settled when rule 4 is built.

## Commands (yaqa brief, section 2)
- `yaqa mc` (Monte Carlo, section 6): not built; the command exits 2 saying so.

## Block (yaqa brief, section 5)
- The scan shift register and counter block: not built (needs the flip-flops). The spine's block is the
  thesis's 31-stage inverter line opened into a chain.

## Characterization (yaqa brief, sections 4 and 8)
- The independent-simulation test (`char-indep-entries`) cannot tell a swap of rise_capacitance and
  fall_capacitance: on yq_inv_1 they differ by about 1 %, inside the test's tolerance. Halving or doubling either
  is caught. cell_rise and cell_fall swaps are caught at the larger loads only (at the stated point they differ
  by 6 %).

## Block sign-off (yaqa brief, section 8.5)
- Corner-RC pairs: typ with the kit's `IHP_rcx_patterns.rules` (the flow's own RCX rules), slow with the kit's
  `ihp-sg13g2.max.magic.rules` (left commented out in the kit's LibreLane set-up). The two families disagree: on
  the routed block even `ihp-sg13g2.min.magic.rules` gives 34 % more net capacitance than `IHP_rcx_patterns.rules`
  (nom 53 %, max 71 %; coupling 6.5 times), while max over nom is 12 %. So the slow corner's RC is pessimistic
  but not a calibrated worst case; no calibrated worst-case set for OpenRCX is in the kit (figures: OpenRCX on
  the block's 6_final.odb, `yaqa block` run of 2026-12-17).
- `repair_design` and clock-tree synthesis are off in the block's flow (every kit cell but the fill cells is
  `dont_use`, and the flow's repair steps stop when no buffer is allowed); slew, capacitance and fanout limits
  are checked at sign-off by OpenSTA instead.

## Faults (yaqa brief, section 7)
- Not planted (no cell to hold them yet): 1 (latch pair device wider), 2 (device L off the declared set: the
  device-policy deck is not built), 3 (`D` and `SI` swapped in `yq_sdffr_1`), 4 (reset node of `yq_dffr_1` cut),
  7 (two inputs of an asymmetric cell swapped: no multi-input cell yet; the inner-node-cut half is planted on yq_inv_1).

## Next release (yaqa brief, section 9)
- Retention flip-flop; device-policy deck for thick-oxide (sg13_hv) cells: not built.

## Finds in files we can't change (the kit's)
- `sg13g2_moslv_stat.lib` (ngspice models): the PMOS `muew` `gauss(…)` line lacks a comma; ngspice reports
  nothing and that parameter never varies under Monte Carlo (KIT-NOTES, ngspice section). Matters for `yaqa mc`.
- The platform's `make_tracks.tcl` lays Metal1 tracks at 0.48 µm while the technology LEF gives Metal1 PITCH 0.42 µm
  (the pitch the brief's rule 4 names).
- The flow's `make lvs` does no LVS as installed (KIT-NOTES); yaqa runs the kit's `run_lvs.py` itself.
- The kit's `run_drc.py` log: the summary "Number of DRC errors for maximum rule set" read 0 with a real M1.a
  marker in the report database (it counts the extra rule set only), and the normal "DRC Check Failed" verdict is
  logged at ERROR level. yaqa counts the marker database by category instead.
- SG13G2 Layout Rules, Rev. 0.4, section 2 lists prBoundary as layer 189/0; all 84 kit cells and Magic's
  cifout use 189/4. yaqa's row378 deck reads 189/4.
- The ORFS ihp-sg13g2 platform carries an older technology LEF than the kit's (a TopMetal pitch and a TopVia
  rule differ) and a stdcell CDL that differs from the kit's; the block's LVS uses the kit's CDL.
- KLayout 0.30.8 segfaulted (signal 11) once in deep mode, in the destructor of its deep shape store after the
  kit's sg13g2_maximal deck had run on the block's GDS (clean-clone CI run, 2026-12-17; run_drc.py then raises
  CalledProcessError). yaqa's gate failed it, as it must. Every run_drc.py call of yaqa now uses flat mode
  (spec values drc.alone_mode, drc.array_mode, block.drc_mode), which builds no deep shape store.
- netgen 1.5.321 writes no report when the report path contains the text "nolog" (its `netgen::lvs` treats it
  as a switch); yaqa passes netgen relative file names.

## Test cases that fail
(none listed yet)
