# UNMET — what is not built or not met

The one list of what yaqa does not yet do, against the yaqa brief. `.ci/run`
prints it. It is empty only when everything is built and met; no release is
cut while it holds a row. Test cases listed here as `case:ID` are known misses:
the test runner prints their failure and does not count it as failed.

## Cells (yaqa brief, section 4)
- Central six: `yq_inv_1`, `yq_nand2_1`, `yq_nor2_1` and `yq_dff_1` are drawn and pass every gate. Not built:
  `yq_dffr_1`, `yq_sdffr_1`.
- Next four, not built: `yq_dffs_1`, `yq_dffrs_1`, `yq_edff_1`, `yq_sedffr_1`.
- Datasheets (one page per cell beside sg13g2_dfrbp_1): not built.
- Liberty at corners beyond typical and slow (e.g. fast): not built.

## Template deck and device policy (yaqa brief, section 3)
- Rules 1 to 8 are built (`yaqa qa --template row378`, `yaqa drc`).

## Commands (yaqa brief, section 2)
- `yaqa mc` (Monte Carlo, section 6): not built; the command exits 2 saying so.

## Block (yaqa brief, section 5)
- The brief's block is the thesis's 4-bit shift register and 3-bit counter (sections 2.4.3 and 2.4.4) in scan
  form. Built: the 4-bit shift register in plain form, four yq_dff_1 on one clock. Not built: its scan form
  (it needs yq_sdffr_1) and the counter (a counter of flip-flops without a reset starts, and stays, unknown in
  simulation: it needs yq_dffr_1). Each is a new circuit of the block as data (`block.circuits`, its ports, its
  vector file, its instances). The block also holds the thesis's other test circuits that the cells can make:
  the 31-stage ring oscillator of section 2.4.1 opened into a chain (a closed ring has no input to time or
  simulate), and the full adder of section 2.4.2.
- The full adder's gates are yaqa's reading of the thesis's text ("two cascaded half adders built of NAND gates",
  an OR for the carries): its schematic, Figure 2.16a, is not in the text. The half adder's carry is a NAND2
  used as inverter, the OR is yq_nor2_1 followed by yq_inv_1 (block/yq_block.v). The test chip's unity-gain
  buffers before its pins (the full adder's and the shift register's) are left out: there is no yq buffer cell.

## Characterization (yaqa brief, sections 4 and 8)
- CI within 60 minutes on 2 cores (yaqa brief, section 8) with the library's ten cells: met with the four cells
  built (a clean clone of 719d7a6, 2026-12-18 17:05 UTC, `HOME` empty, pinned to 2 cores with taskset, other
  runs on the machine's other cores: 2052 s, 367 passed, 3 failed, the three independent-bench cases whose
  leakage bench 88b1813 mended), but not with ten: counting each flip-flop still to be drawn at the
  characterization cost of its stand-in kit cell at two corners (`char/reports/bench.txt`: yq_dffr_1 and
  yq_dffs_1 2 x 149.3 s each, yq_sdffr_1 and yq_edff_1 2 x 470.5 s, yq_dffrs_1 and yq_sedffr_1 2 x 527.8 s),
  the one regeneration grows by about 4590 s and CI to about 6600 s (110 minutes) before their other gates.
  The characterization cost below is what stands in the way.
- Cost: the library (three combinational cells, seven flip-flops, two corners) is to regenerate its Liberty
  within 15 minutes on 2 cores (spec char.bench.goal). Not met: `yaqa char bench --corner typ` of 2026-12-18
  17:11 UTC at 719d7a6 (2 ngspice processes, pinned to 2 cores beside other runs) projects 4934 s, 5.5 times
  the goal, each cell at the wall of the kit cell that stands for it (spec char.bench.library): sg13g2_dfrbp_1
  149.3 s (for yq_dff_1, yq_dffr_1, yq_dffs_1), sg13g2_sdfrbp_1 470.5 s (yq_sdffr_1, yq_edff_1),
  sg13g2_sdfbbp_1 527.8 s (yq_dffrs_1, yq_sedffr_1; the kit has no sg13g2_dfrbbp_1), sg13g2_inv_1 4.0 s,
  sg13g2_nand2_1 9.3 s (committed table `char/reports/bench.txt`). The bench of 04:27 UTC
  that day gave sg13g2_dfrbp_1 368.5 s and 1535 transients and projected 5243 s with every flip-flop at that
  cost; the scan cells could not be characterized then. What was done: each constraint table searched from
  its neighbours' results, one reference probe a table and clock slew, the pulse-width floor
  (char.seq.mpw_swing: one probe where it passes), the clock-to-output probes one a load and a passive state's
  slews in one transient, probes shared out to decks by weight. What costs now: the searches (sg13g2_dfrbp_1
  737 of its 833 transients, 6.0 probes a search; sg13g2_sdfbbp_1 1720 of 2073), each probe about 600
  ngspice time points, 40 % of them its preamble and 28 % the breakpoints of its two gate-shaped measured
  edges. Ways not yet taken: seeding a data pin's tables from another's (sg13g2_sdfrbp_1's setup and hold of
  D and SCD differ by under 1 ps), fewer PWL points on the measured edges, a cheaper capture of the starting
  state. yq_dff_1 on its extracted netlist (yaqa::char::run::regenerate of yq_dff_1 alone, 2 processes,
  2026-12-18 14:47 UTC): 198.8 wall s and 377.5 CPU s at typ, 229.0 and 426.3 at slow (`yaqa char liberty
  --corner all` of 11:17 UTC that day, before the change: 447 and 850 at typ, 421 and 799 at slow).
- The Verilog models' timing checks (`$setuphold`, `$recrem`, `$width` with a notifier) give no delayed
  signals, because Yosys 0.69's `read_verilog` stops on the empty arguments before them; a simulator that runs
  timing checks then cannot apply their negative limits (yq_dff_1's holds) as a delayed-signal model would.
  Icarus Verilog 13.0 runs none of them (it warns "Timing checks are not supported"), so the notifier's effect
  (the state made unknown) is never exercised by the house's simulations. Yosys's `read_verilog -specify`
  refuses the models (`$width`, and `$setuphold` with a notifier); the house reads them without it.
- The sequential engine reads a flip-flop's `ff` group and characterizes one clock pin, clear, preset or both,
  and any data pins (the kit's scan cells sg13g2_sdfrbp_1 and sg13g2_sdfbbp_1 are read and characterized).
  Not built: a `next_state` that reads the state (yq_edff_1's enable), latches, timing `when` conditions (the
  kit's multiplexer cells, and its scan cells' CLK->Q groups `when : "SCE"` beside the default one: yaqa writes
  the default alone), sg13g2_sdfbbp_1's `non_seq_setup_rising` and `non_seq_hold_rising` between SET_B and
  RESET_B, and a binate data pin's other steering state (SCE is searched with D 0 and SCD 1 only). The
  Verilog writer gives clear priority when clear and preset are both asserted, whatever `clear_preset_var1`
  and `_var2` say (sg13g2_sdfbbp_1's give Q 1); no yq cell has both yet.
- Kit comparison, differences inside the bands that stay (run of `yaqa char kit --corner all --set full --procs 4`,
  2026-12-18 17:05 UTC at 719d7a6, table `char/reports/kit_compare.txt`):
  - Internal power of the combinational cells: the kit's tables fall with load at every cell, the inverter too
    (sg13g2_inv_1 rise_power 0.00195 pJ at 0.0234 pF, 0.00162 pJ at 0.3 pF, slew 0.0186 ns, typ), while the
    energy of a window in which the output settles stays flat (0.00203 to 0.00214 pJ): the gap at 0.3 pF is
    about 0.2 to 1 % of ½C·VDD², small beside the energy from which ½C·VDD² is subtracted, so the ratios grow
    towards the largest loads (greatest 2.0 on sg13g2_nand2_1). On the cells with stacks yaqa's
    internal power also lies 5 to 20 % above the kit's at the least load (sg13g2_nand2_1 1.05 to 1.17 at slew
    0.0186 ns and 0.001 pF, typ; medians per cell up to 1.216, sg13g2_nand3_1 rise_power at slow), which neither
    way of holding the other inputs (on the rails, on sources of their own) removes. Not explained yet.
  - sg13g2_o21ai_1: the kit writes its `B1` arc for the state `!A1&A2` alone and its default groups hold
    that state's tables; yaqa writes the three states and a default of the slowest (`A1&!A2` at typ), whose
    cell_fall is 1.03 of the kit's default (median), 1.60 at the least slew and load.
- The flip-flops' leakage counts the supply alone (the sequential engine's leak probes), not the inputs held at
  1 as the combinational cells now do (`char.power.leakage_sources all`): sg13g2_dfrbp_1's leakage is 0.81 to
  0.93 of the kit's at typ; adding its inputs' gate leakage measured at an operating point of each input
  state (0 to 70 pW, e.g. 70.5 pW with CLK, D and RESET_B at 1) brings the five states compared to 0.93 to 0.94
  (operating points of sg13g2_dfrbp_1's CDL at typ, 2026-12-18, against the characterizer's leakage of the same
  states). yq_dff_1's leakage is made the same way.
- Binate functions (an input that steers the output both ways: sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_mux2_1)
  and latches are refused by the characterizer ("binate in A ... the characterizer writes unate arcs only";
  "latches and state tables are not supported yet"): the kit's Liberty gives them timing groups of both senses
  under `when` states, which the state groups of unate arcs do not yet cover.
- case:char-cap-range-width -- the capacitance ranges of the yq cells span 1.59 to 1.76 times their least value
  (the 20 % to 80 % charge over the whole grid: at the slowest slews and light loads the output switches inside
  that window and the Miller charge adds); the test bounds them at 1.6. The kit's sg13g2_inv_1 ranges span
  1.27 times; yaqa's characterization of that cell spans 1.63 (run of 2026-12-18). yq_dff_1's D ranges, over
  its passive edges in every state and slew, span 1.59 to 1.71 times, its CLK ranges 1.28 to 1.44 (the
  Liberty of `yaqa char liberty --corner all`, 2026-12-18 11:17 UTC; `tclsh tests/run.tcl 'char-*'`).
- The independent-simulation tests (`char-indep-*`) judge the typ Liberty only; the slow Liberty is checked by
  `yaqa char check` alone (regeneration, and each cell's first arc, A->Y, re-simulated).
- They cannot tell a swap of two Liberty entries whose values lie within twice their tolerance (delays and
  transitions 4 %, capacitance 10 %, internal power 10 %, leakage 5 %); their output lists each such pair.
  In their run of 2026-12-18 (`tclsh tests/run.tcl 'char-indep-*'` on the Liberty regenerated that day,
  with internal power and the 20 % to 80 % pin capacitance): rise and fall capacitance differ by 0.7 to 17.2 %
  on the pins (halving one is caught: `char-indep-halved` halves yq_nand2_1's B rise_capacitance); the A and B
  arcs differ by 2.3 % at most on yq_nand2_1 and 2.9 % on yq_nor2_1 at the bench's points (both arcs run
  through the cell's two-inverter output buffer), so a swap of the two arcs is not seen (case:char-indep-ab-swapped
  below); cell_rise and cell_fall differ by less than 8 % at some of its points on yq_nand2_1 and yq_nor2_1, and
  at the stated load on yq_inv_1; rise_power and fall_power differ by less than 20 % at every point of every
  cell, so a swap of the two is not seen by this bench (the kit comparison sees one on sg13g2_dfrbp_1, whose
  clear arcs and passive groups have a scalar zero on one side: `char-kit-power-swapped`); of the six pairs of
  leakage states (every source counted, `char.power.leakage_sources all`), yq_nand2_1's differ by 6.4 % at most
  (418.6 to 445.2 pW at typ), so no swap of two of its states is seen; yq_nor2_1's differ by more than 10 % only
  for !A&!B against !A&B (366.3 and 409.5 pW: the planted swap, `char-indep-leak-swapped`, caught) (the typ
  Liberty of `yaqa char liberty --corner all --procs 6`, 2026-12-18 16:43 UTC, committed in 719d7a6).
- Constraints (setup, hold, recovery, pulse widths) are judged on the 20 % push-out of `Q` alone, as the README
  states the convention read off the kit. On yq_dff_1, `Q_N` pushes out sooner: at the committed setup its
  delay is about a third above its table value; judged on both outputs, setup rise at the least slews would be
  about 40 ps and hold fall about 17 ps greater (bench of `tests/charseq.test`, run of 2026-12-18 by hand). Which
  output the kit's constraints are judged on is not settled; until it is, a `Q_N` path that starts at the
  constraint's edge may see more delay than the table.
- The flip-flop's independent bench (`charseq-*`) judges the typ Liberty of yq_dff_1 only, at its points
  (clock-to-output at two, setup and hold at two constraint points, pulse widths at CLK slew 0.0186 ns, every
  leakage state); pin capacitance and passive power of CLK and D are not judged by it. In its run of
  2026-12-18 (`tclsh tests/run.tcl 'charseq-*'`) it cannot tell apart: rise_power from fall_power (the
  captures of 1 and of 0 take energies within 3 % of each other); setup rise from fall at the least slews
  (0.4475 and 0.4436 ns; the point (0.51636, 0.0186) ns tells them apart and catches the planted swap); leakage
  states within 4 % of each other (its output lists each); the greater from the lesser of the high pulse's two
  captures (case:charseq-mpw-min below).

## Block sign-off (yaqa brief, section 8.5)
- Corner-RC pairs: typ with the kit's `IHP_rcx_patterns.rules` (the flow's own RCX rules), slow with the kit's
  `ihp-sg13g2.max.magic.rules` (left commented out in the kit's LibreLane set-up). The two families disagree: on
  the routed block even `ihp-sg13g2.min.magic.rules` gives 34 % more net capacitance than `IHP_rcx_patterns.rules`
  (nom 53 %, max 71 %; coupling 6.5 times), while max over nom is 12 %. So the slow corner's RC is pessimistic
  but not a calibrated worst case; no calibrated worst-case set for OpenRCX is in the kit (figures: OpenRCX on
  the block's 6_final.odb, `yaqa block` run of 2026-12-17).
- `repair_design` and clock-tree synthesis are off in the block's flow (every kit cell but the fill cells is
  `dont_use`, and the flow's repair steps stop when no buffer is allowed); slew, capacitance and fanout limits
  are checked at sign-off by OpenSTA instead. The clock reaches the shift register's four flip-flops through
  one routed net from its port, without a tree; OpenSTA propagates it through that net's extracted parasitics.
- The sim gate checks the routed block's function (every circuit on its vectors) with the yq Verilog
  models' specify delays, one Liberty table point per arc; it does not time the block (no SDF from the routed
  parasitics), and Icarus Verilog 13.0 does not run the models' setup, hold and width checks ("Timing checks
  are not supported", its warning; the bench changes data half a period from every rising clock edge). Timing
  is OpenSTA's.
- Yosys 0.69's default ABC script for Liberty mapping (its mapper `&nf`) stopped with status B (a crash) on the
  yq Liberty, which has no buffer cell; with a buffer added it mapped. The synth gate runs that script with ABC's
  classic mapper `map` instead (spec block.synth.abc_script); the kit's Liberty is read beside the yq Liberty
  with every kit cell `dont_use` (no buffer either). No yq buffer is planned by the brief.

## Faults (yaqa brief, section 7)
- Not planted (no cell to hold them yet): 3 (`D` and `SI` swapped in `yq_sdffr_1`), 4 (reset node of `yq_dffr_1`
  cut).

## Next release (yaqa brief, section 9)
- Retention flip-flop; device-policy deck for thick-oxide (sg13_hv) cells: not built.

## Finds in files we can't change (the kit's)
- `sg13g2_moslv_stat.lib` (ngspice models): the PMOS `muew` `gauss(…)` line lacks a comma; ngspice reports
  nothing and that parameter never varies under Monte Carlo (kit and tool notes, section 'ngspice 45 with the kit models'). Matters for `yaqa mc`.
- The platform's `make_tracks.tcl` lays Metal1 tracks at 0.48 µm while the technology LEF gives Metal1 PITCH 0.42 µm
  (the pitch the brief's rule 4 names).
- The flow's `make lvs` does no LVS as installed (kit and tool notes, section 'OpenROAD flow'); yaqa runs the kit's `run_lvs.py` itself.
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

## Kit finds of the template deck row378 (`yaqa qa --template row378 --kit`, test case qa-kit)
The deck reads the kit's GDS and LEF in place; every other kit cell passes rules 1, 2, 3, 5 and 6, and every
other of the kit's 283 signal pins has at least `qa.access_min` (2) access points. The test holds this list
to the run: a find that goes or comes fails it.
- kitfind:sg13g2_nor3_2/row378.3 -- the LEF's VSS rail is `RECT 0 -0.22 4.325 0.22`, 5 nm past the cell's
  SIZE 4.32 (its VDD rail, its GDS rail and every other kit cell's LEF rails end at the cell edge).
- kitpin:sg13g2_nand4_1/A -- 0 access points: its Metal1 (`RECT 1.965 1.59 2.24 1.85`, `RECT 1.965 1.27 2.125
  1.85`, `RECT 1.8 0.72 2.04 0.96`) holds no Via1 landing with the technology LEF's enclosure centred on a
  Metal1 track.
- kitpin:sg13g2_or2_1/B -- 0 access points (`RECT 0.84 2.13 1.08 2.65`, `RECT 0.625 2.13 1.08 2.37`).
- kitpin:sg13g2_nor2b_2/B_N -- 1 access point (`RECT 0.34 0.4 0.63 0.98`: one landing position, on track 0.84).
- kitpin:sg13g2_sdfbbp_1/D -- 0 access points on Metal1 (`RECT 1.68 1.62 2.05 2.055`); the LEF gives this
  pin a Metal2 shape and a Via1 as well, and its GDS has no Metal1 text D.

## Test cases that fail
- case:char-indep-ab-swapped -- the A and B arcs of yq_nand2_1 swapped in the typ Liberty: at the independent
  bench's points the two arcs differ by 2.3 % at most, inside its 4 % tolerance, so it cannot tell them apart
  (see Characterization).
- case:char-cap-range-width -- the yq cells' capacitance ranges span more than 1.6 times their least value: see
  Characterization.
- case:charseq-mpw-min -- min for max planted in yq_dff_1's minimum high pulse width (the capture of 0's 0.188 ns
  for 0.201705 ns): not caught. The bench's two captures need 0.197 ns (capture of 1) and about 0.187 ns
  (capture of 0), so the planted value lies 9 ps from the greater, inside the 12 ps tolerance; at CLK slew
  0.51636 ns the two lie 5 ps apart (about 0.382 and 0.377 ns on a 5 ps grid). Runs of 2026-12-18.
