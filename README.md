# yaqa

Extra quality-assurance decks for IHP SG13G2 standard-cell libraries, proved
on a small library of our own, the yq cells, all driven from Tcl. The checks
go beyond the kit's DRC and LVS: a template deck for the row (`row378`), LVS
that also reads the subcircuit header, characterization that is re-simulated
in CI, an XOR against every kit cell, and a block placed and routed by
OpenROAD from the yq cells.

## The two commands

    make check     # the main job: every check on every yq cell, then the block
    make test      # the test suite: every gate and every planted fault

Both run the set-up first (`.ci/setup`): it installs the Debian packages yaqa
uses (tcl, tcllib, patch, make, coreutils, procps) when they are missing and checks that the
machine has the EDA tools and the kit (`magic`, `klayout`, `netgen`,
`ngspice`, `openroad`, `sta`, `yosys`, `iverilog`, `$PDK_ROOT/ihp-sg13g2`,
`$PYTHON_EXE` with the klayout module, `$FLOW_HOME`). Those tools come with
the chip machine image and are not Debian packages of the needed versions.
`make test CASES='lvs-*'` runs a subset. CI runs `.ci/run`, which calls
`make test` and prints `UNMET.md`.

## The yaqa command

`bin/yaqa COMMAND …` (a tclsh script; `--help` on each command):

| command | what it does |
|---|---|
| `yaqa build CELL` | Magic in batch: `CELL.mag` → GDS (with the kit's pSD bands), extraction, LEF, extracted SPICE; Magic is stopped by a watchdog (spec `build.watchdog`) and the build then fails |
| `yaqa drc CELL\|DIR` | the kit's `run_drc.py --no_density` on the cell and on an abutment array with every other yq cell and kit cells, then every built rule of the `row378` deck |
| `yaqa lvs CELL\|DIR` | the kit's KLayout LVS and netgen against the hand-written CDL, the CDL header against the specification and the LEF, and the unmerged device list (both LVS tools merge parallel devices) |
| `yaqa qa --template row378 CELL\|DIR` | the template deck, rules 1 to 8 (below), with each pin's access points; `--gds FILE --top NAME --lef FILE --spice FILE` (with `--cdl FILE --pairs FILE` for rule 8) runs it on any layout; `--kit` (or `make qa-kit`) runs rules 1 to 6 on every cell of sg13g2_stdcell |
| `yaqa lef CELL` | the committed LEF against the regenerated one |
| `yaqa xor CELL` | KLayout XOR of Activ, GatPoly and Metal1 against every kit cell |
| `yaqa char liberty\|verilog\|check` | ngspice on the extracted netlist with parasitics: writes the Liberty files at typ and slow (delays, transitions, internal power, pin capacitance, leakage; a flip-flop's constraints and pulse widths), writes the Verilog models (function or `ff` group; `specify` delays and timing checks from the typ Liberty), and (CI) regenerates and compares both, re-simulates one arc on an independent bench, and compares the extracted netlist's outputs with the Verilog model |
| `yaqa char liberty --kit-cell NAME` | the same characterizer on a cell of sg13g2_stdcell (logic from the kit's Liberty, netlist from its CDL), flip-flops included: clock-to-output, clear and preset arcs, setup, hold, recovery, removal, minimum pulse widths, internal power, leakage of every state |
| `yaqa char kit` | the kit cells of `char.kit.compare` (nine: an inverter, NANDs, NORs, a buffer, AND, OR, an OAI and the flip-flop with reset) characterized at typ and slow and compared with the kit's Liberty group by group, each entry type's median held to its band; `--set ci` the subset `char.kit.ci` |
| `yaqa char bench` | what a cell's Liberty costs (ngspice runs, CPU and wall seconds with 2 processes) for the kit cells that stand for the library's cells, and the projection for the library (`make bench`) |
| `yaqa block` | the block (`block/yq_block.v`, below: the thesis's 31-stage inverter line opened into a chain, its full adder of NAND2 with the carries joined by NOR2 and an inverter, and its 4-bit shift register of four yq_dff_1 on one clock: every yq cell) through OpenROAD, then: the netlist's cells and counts against the specification; the SDC (the clock's port, period and uncertainty included) against the specification; the routed block holds exactly those cells and kit fill; the kit's DRC and LVS (deep) on the merged GDS; OpenSTA at typ and slow with OpenRCX parasitics (slow with the kit's max rules, checked to be the larger RC), the clock propagated through its routed net, every flip-flop the endpoint of a setup and a hold check on its own Liberty constraints; the routed netlist in Icarus Verilog with the yq models on every circuit's vectors; and Yosys mapping the behavioural full adder and 4-bit shift register (`dfflibmap`, then ABC) onto the typical yq Liberty, the kit's read beside it with its cells `dont_use`, simulated likewise |
| `yaqa spec [NAME]` | the specification's values and where each comes from |
| `yaqa all` | all of the above, in CI's order, building each cell once |

Exit status: 0 every check passed, 1 a check ran and missed, 2 bad input
(unknown cell or corner, missing tool or file, garbled input). Every run
writes `report.txt` in its own run folder under `runs/` (or `$YAQA_RUNS`).
`CELL|DIR` takes a cell's name, its folder `lib/CELL`, or the library's folder `lib/` for
every cell of the library (the cells the specification gives a port order,
`cell.CELL.ports`). Every tool run has a watchdog (spec `tool.watchdog`,
`build.watchdog` for Magic): a tool that has not ended by then is stopped
and its check fails; nothing passes or fails on speed.
`yaqa char liberty`, `check` and `kit` take `--procs N`, the number of ngspice
processes at a time (one thread each; a whole number of 1 or more, anything
else is bad input); without it they run as many as `nproc` counts (a
`taskset` pin counts). CI gives `--procs 2` (spec `char.procs.ci`: its 2
cores). `yaqa char bench` runs `char.bench.procs` (2) processes and takes no `--procs`.

## The house

One folder a stage; every value once, in the specification.

| folder | stage |
|---|---|
| `spec/` | the specification: `*.spec` files of `value NAME VALUE UNIT SOURCE`, and its reader |
| `lib/` | the library: cell sources (`CELL/CELL.mag`, `.cdl`, `.lef`, `.v`, `.pairs`), their generators (`gen/`) and the Magic build; `yaqa drc lib/` and `yaqa qa --template row378 lib/` take every cell of it |
| `checks/` | DRC, LVS, the `row378` deck (`checks/row378/`, KLayout Python, one file a rule family), LEF and XOR checks |
| `char/` | the characterizer, one file a job and a namespace a file (listed in the head of `char/char.tcl`): the dispatch, cell records, a run, the combinational benches, the ngspice pool (`pool.tcl`), probes and searches, the sequential benches, the Liberty writer and reader, the kit's cells, the kit comparison, the benchmark (`cost.tcl`), the CI gate (`check.tcl`); `char/reports/` holds the kit comparison and the benchmark of their last runs; `liberty/` holds the committed Liberty files |
| `block/` | the block: ORFS Makefile variables, netlist, SDC, the circuits' vectors (`vectors/`), behavioural designs for synthesis, sign-off |
| `tests/` | the runner, test files, `cases/` (inputs we write), `patches/` (deliberate test bugs); no test reads a file taken from elsewhere yet, so there is no `fixtures/` (the kit's files are read where the kit installs them) |
| `tcl/`, `bin/` | the Tcl package index (which package is which file), the shared procedures and the one reader of SPICE and CDL netlists (`tcl/spice.tcl`, `yaqa::spice`, with the CDL-to-SPICE rewrite); the `yaqa` dispatcher |

A planted fault is a patch in `tests/patches/` that a test applies to a copy
of the repository; its first lines say it is a deliberate test bug.
`UNMET.md` lists everything not yet built or met, and the test cases that fail.

## The block

`block/yq_block.v` holds the thesis's test circuits that the yq cells can
build (*Development of an Ultra-Low Voltage Digital Cell Library…*, section
2.4): the 31-stage ring oscillator of section 2.4.1 opened into a chain
(`A` → `Y`), the full adder of section 2.4.2 (`FA_A`, `FA_B`, `FA_CI` →
`FA_S`, `FA_CO`) and the 4-bit shift register of section 2.4.3 (`CLK`,
`SR_IN` → `SR_Q1` … `SR_Q4`). A circuit is data: its name in
`block.circuits`, its ports in `block.CIRCUIT.ports` (their directions are
the netlist's), its instances in the netlist with their counts in
`block.cells`, and its vectors in `block/vectors/CIRCUIT.vec`: the clock (or
none), one row of input values a line, and each output's expected value as
arithmetic on the inputs of this row and of earlier ones
(`expect SR_Q4 = SR_IN@-3`). A behavioural design that the synth gate maps
stands for one circuit: `block/DESIGN.v`, `block.synth.DESIGN.circuit` and
`.ports`. One clock times the block (`block.sdc.clock` on
`block.sdc.clock_port`, a virtual clock where that is `-`): period 10 ns and
uncertainty 0.1 ns (`block.sdc.period`, `block.sdc.uncertainty`; the reasons
are there).

`yaqa block` of 2026-12-18 (NUM_CORES 2, flow 87 s): die 90 × 94 µm, cell
area 1325 µm², utilisation 43 % of the core. Worst setup slack 3.8595 ns at
typ and 2.5231 ns at slow (the chain, `A` to `Y`); worst hold slack 0.4008 ns
at typ and 0.7336 ns at slow (`sr1` to `sr2`, on yq_dff_1's hold time of
-0.2222 and -0.3611 ns). Between two stages of the shift register the least
setup slack is 8.9378 ns at typ and 8.3766 ns at slow (`sr2` to `sr3`).

## The template deck row378

`checks/row378/deck.py` (KLayout Python, one file a rule family: `frame.py`,
`rails.py`, `pins.py`, `wells.py`, `taps.py`) checks what the kit's rule
decks do not; `checks/qa.tcl` runs it and adds rules 7 and 8. Every value is the
specification's (`spec/row.spec`, measured from sg13g2_inv_1 and the kit's
LEFs, and `spec/qa.spec`), with its source there.

| rule | what it checks |
|---|---|
| row378.1 | the cell's one prBoundary rectangle (189/4) is `row.height` high |
| row378.2 | its width is a whole, non-zero number of `row.site` |
| row378.3 | each rail is the band of Metal1 that covers the full cell width around its y: it spans exactly `row.vss_y` (`row.vdd_y`) ± `row.rail_width`/2, a text of its name lies on it, and the LEF has the pin with the kit's USE, `SHAPE ABUTMENT` and the rail's rectangle |
| row378.4 | every signal pin of the LEF has its Metal1 shapes on Metal1 drawing and at least `qa.access_min` (2) access points |
| row378.5 | along both cell edges NWell covers exactly `row.nwell_y` … `row.nwell_top` and pSD exactly `row.psd_low` and `row.psd_high` (inside the cell the edges may move) |
| row378.6 | under each rail a tap like the kit's: the full-width Activ band exactly `row.tap_activ_low` (`_high`), the VSS tap inside pSD, the VDD tap outside pSD and inside NWell, every Cont touching it a `row.cont_size` square on the rail's y at `row.tap_x0` + k·`row.tap_pitch`, and at least one |
| row378.7 | every transistor of the cell's extraction (Magic's, unmerged, read as `yaqa lvs` reads it) has its L in `device.l_set` |
| row378.8 | each pair of the cell's pairs file (`lib/CELL/CELL.pairs`: `#` comments, then one pair of CDL device names a line) is two layout devices equal in W, L, fingers and orientation (`device.pair_terms`, `device.orientations`, within `device.pair_tol`); a cell with no pairs file that the specification does not call a flip-flop (`char.CELL.ff`) declares no latch and passes saying so |

Rule 8 finds the layout devices through LVS, never by position: it runs the
kit's KLayout LVS of the cell against its CDL (as `yaqa lvs` does) and
`checks/row378/pairs.py` reads the `.lvsdb` with `klayout.db.LayoutVsSchematic`:
the device that KLayout's cross-reference pairs with each CDL device. The
kit's deck merges parallel devices in both netlists (run_lvs.py simplifies
them: KLayout's `combine_devices`, MOS devices of one L whose gate, bulk and
source-drain pair are on the same nets, W added), so CDL devices it merges
(yq_dff_1's MN3G3 and MN4G3, for one) are one device to the rule, and their
pairs are judged on the merged devices. A merged layout device keeps each
gate stripe it was made of (`Device.each_combined_abstract`); a stripe is one
connected region of GatPoly over Activ, the unit of which the kit's MOS
extractor makes one device. Its W is half the length of its edges on source
and drain and its L its area over W, as the extractor measures them; its
orientation is the axis of its channel and the order of source and drain
along it (`x+`: gate along y, the diffusion on the CDL device's source net
left of the drain's; `x-` the other way; `y+`, `y-` for a gate along x;
`x0`, `y0` when source and drain are one net), the diffusions' nets being the
layout nets under them, paired with the CDL's by the LVS. The terms: W is
the total W and, when both devices have as many stripes, each stripe's W;
L each stripe's L; fingers the number of stripes; orientation each stripe's
(stripe for stripe, in order, when both have as many). The LVS must have
paired every net and device (devices that differ in W or L alone, as in
fault 1, and ports labelled the other way round still pair; KLayout's own
verdict, the klayout-lvs gate of `yaqa lvs`, fails them); otherwise,
and for a flip-flop without a pairs file, a garbled pairs file, a pair
naming a device the CDL lacks, a pair of two models or of two devices the
LVS merges into one, the rule cannot run and fails. The report has one line
a pair with both devices' values. Its cases (`tests/cases/row378/latch*`: a
set-reset latch of two cross-coupled inverters, four pairs, drawn as text)
plant each term on one pair while the others stay equal: one grid step wider
and narrower, L one step longer and shorter (rule 7 fails too), two stripes
of the same total W against one (the LVS matches it), a device turned by 90
degrees and one with source and drain exchanged (the LVS matches both).

On yq_dff_1 (runs of `tclsh tests/run.tcl 'qa-dff-*' 'lvs-dff-*'`, 2026-12-18)
its 16 declared pairs are equal (`qa-dff-rule8`), and three faults are
planted on copies of its `.mag` (patches of `tests/patches/`):

- fault 1 of the brief, MN1G3 one grid step wider (W 0.745 against MN1G4's
  and the CDL's 0.74 µm, 0.67 % apart; `qa-dff-fault1-wider`): rule 8 fails
  on the pair MN1G3 MN1G4 alone. Of the LVS gates only KLayout's fails it
  (its MOS tolerance is 1e-6 relative); netgen's set-up and the device list
  (1 %) let it through.
- the net mq cut between the master latch and the slave's input gate
  (`lvs-dff-mq-cut`): klayout-lvs, netgen-lvs and device-list fail;
  cdl-header passes; rule 8 finds no correspondence and fails.
- D and CLK exchanged in the layout's labels (`lvs-dff-d-clk-swapped`):
  klayout-lvs (KLayout's comparison pairs the two nets; the kit deck's
  strict port names fail them), netgen-lvs (pin matching), device-list,
  `lef equal` and `lef pins` fail; cdl-header and rules 1 to 8 pass.

An access point (rule 4) is a place for a Via1 from the pin up to Metal2:
the 0.19 µm cut (V1.a) centred on a Metal1 track (`y = 0.42·k`: the
technology LEF's Metal1 PITCH and OFFSET; 3.78 µm is nine pitches, so MX rows
share the tracks), at any x on the 5 nm grid, with the Metal1 enclosure the
technology LEF gives the router for Via1 (`ENCLOSURE BELOW 0.010 0.05`;
V1.c, V1.c1), either way round, inside the pin's LEF shape. Each such track
and x is one point. A router reaches a Metal1 pin through one such via and
chooses its x (the Metal2 above runs vertically to its track); a pin with a
single place leaves it no choice when a neighbour's via or wire takes it.
Two stricter counts are printed beside it and do not gate: how many of those
Via1 can stand together (V1.b apart) and how many points also lie on a
Metal2 track (x = 0.48·i).

Taps "like the kit's" (rule 6) admit what the kit's 84 cells do: device
diffusion joined to the tap (it does not cover the full width, so the band is
unchanged), and contact places left empty (sg13g2_einvn_8 leaves the last
place of both taps empty, sg13g2_a21oi_1 has one VDD tap contact of five);
a contact off those places, or a tap with none, fails.

`yaqa qa --template row378 --kit` reads the kit's GDS and LEF in place. In
the run of 2026-12-18 (test case qa-kit) rules 1, 2, 5 and 6 passed on all 84
cells and rule 3 on 83 (sg13g2_nor3_2's LEF VSS rail runs 5 nm past its
SIZE); 279 of the 283 signal pins had two or more access points (116 had
room for two Via1 that can stand together, 76 for two points on Metal2 tracks).
The finds are listed on UNMET.md; the deck took under a second for the 84
cells in one process.

## Characterization notes

The Liberty tables use the kit's 7×7 index values (sg13g2_stdcell's
`TIMING_DELAY_7x7ds1`, `POWER_7x7ds1`, `passive_POWER_7x1ds1`) and, for
constraints, its 4×4 ones (`CONSTRAINT_4x4`, `mpw_CONSTRAINT_4x4`). Input
edges are shaped like those of a chain of kit inverters at the same corner,
scaled to each table slew, not linear ramps: the kit's own tables follow
gate-shaped edges (sg13g2_inv_1 at 0.0966 ns, 0.0234 pF: cell_fall 0.1179 ns
in the kit's Liberty, 0.1170 ns in ngspice with a gate-shaped edge, 0.1036 ns
with a ramp; runs of `yaqa char` during its development, 2026-12-17). The
other inputs of an arc are held where the arc's input steers the output,
found from the function (a NAND's other input at 1, a NOR's at 0), each
tied to the supply's or the ground's node (`char.power.side`). Where
several states of the other inputs let an arc through (sg13g2_o21ai_1's
`B1`→`Y` with `A1`, `A2` at 01, 10 and 11), each state is simulated and has
a timing group (with `when` and `sdf_cond`) and an `internal_power` group
(with `when`) of its own, followed by a default group without them, as the
kit writes its state groups: the default's delays and transitions are the
slowest state's (`char.lib.timing_default`, the state whose cell delay
table has the greatest mean, for each output edge), its internal power the
median state's (`char.lib.power_default`). A table deck whose output has
not settled at the end of its windows runs again with windows four times
longer, twice at most (`char.settle_stretch`, `char.settle_tries`:
sg13g2_nor3_1's three PMOS in series need it).

Conventions, each read off the kit's Liberty by simulating its cells from
its CDL (the figures are in `spec/char.spec` beside each value):

- Pin capacitance is the charge into the pin between its edge's 20 % and
  80 % points over 60 % of the supply; `capacitance` is the mean of
  `rise_capacitance` and `fall_capacitance`; the ranges span the whole
  grid. A flip-flop input's is taken on its passive edges (no output
  changes), the greatest over its states at the stated slew.
- Internal power: the mean of the supply's and the ground's energy over the
  event's window, less half C·VDD² of the arc's own output load (the
  switching energy a power tool counts for that net; `char.power.rule`),
  the arc's other inputs tied to the rails so that the charge their gates
  exchange with the cell is the rails' (`char.power.side`); a flip-flop's outputs
  all carry the table's load. For the inverter this gives the kit's flat
  tables, for sg13g2_dfrbp_1 its tables that grow by ½C·VDD² with load.
  Input pins have `passive_POWER_7x1ds1` groups, one a state of the other
  inputs and Q in which the pin's edge changes no output, with `when`, and
  one without `when` (the mean of the states); an edge that changes an
  output is a scalar 0 there, its energy being the arc's.
- A combinational cell's `leakage_power` of a state is the power drawn
  from every source at a non-zero voltage: the supply's and that of each
  input held at 1, whose gate leakage the kit counts
  (`char.power.leakage_sources`).
  `cell_leakage_power` is the mean of the per-state `leakage_power` values,
  as the kit writes it; a flip-flop's states are every input vector with
  each Q it can hold, each from a transient that sets the state and then
  waits 10 µs (an operating point of a latch has no defined state, and its
  outputs approach their rails with a current that falls as 1/t).
- Constraints (setup, hold, recovery and the pulse widths) are the least
  offset at which the clock-to-output (or pin-to-output) delay pushes out by
  at most 20 % and the output ends at its wanted level; removal is the
  least offset at which the output held by the reset does not flip. These
  are what the kit's Liberty appears to use: on sg13g2_dfrbp_1 a 20 %
  push-out came within 5.6 ps of its setup and hold on average over 16
  points (10 % was 20 ps, 5 % 51 ps too pessimistic; the flip of the
  captured value 21 ps too optimistic), and removal at the flip within
  1.5 ps at the least slews and 12 ps at four points (simulations of
  2026-12-18 with linear ramps). A minimum pulse width is the cell's
  limit by the same push-out criterion, but never less than 0.99 times a
  linear ramp's full-swing time at the pulse's slew (spec
  `char.seq.mpw_swing`): a narrower pulse never reaches the rails, and a
  pulse that never reaches the rails is not one a user can rely on. The
  kit writes the same figure (sg13g2_dfrbp_1's pulse widths at slews of
  0.51636 ns and more are 0.852051, 2.08496 and 4.13818 ns, 0.99 times
  slew/0.6 within 1.1 ps; at 0.0186 ns the cell's limit). A clock
  pulse width is searched capturing 0 and capturing 1, and the Liberty
  holds the greater: a pulse must serve both (yq_dff_1's low pulse needs
  0.4315 ns to capture 0 and 0.3722 ns to capture 1 at typ and the least
  slew, `yaqa char liberty --corner all` of 2026-12-18; the independent
  bench of `tests/charseq.test` found the difference first).

The sequential benches (`char/seq.tcl`) are built of probes
(`char/probe.tcl`): one transient each, many to an ngspice process. Every
probe starts by capturing a known state with one fast clock edge (no probe
relies on a DC operating point of a latch). A flip-flop's roles (clock and
edge, data, asynchronous pins, outputs), its arcs and its states all come
from its `ff` group and output functions: one clock, any number of data
pins (a scan flip-flop's D, SCD and SCE; a pin that steers the next state
both ways, as SCE does, is searched in its first steering state), clear,
preset or both (both asserted give the state of `clear_preset_var1` and
`_var2`). The constraint searches (`char/search.tcl`) run together, one
probe each a round. A table's searches are points of a smooth surface:
its first point searches the whole bracket sized from the slews (spec
`char.search.pass_base`); every other point waits for its neighbours
before it in each index and searches a narrow bracket around what they
predict (the plane of three neighbours, the same increment again along a
row or column, or the one neighbour before it; spec `char.search.seed_*`),
stepping outwards, doubling, while both ends lie on one side; then regula
falsi where both ends have a margin, else halving, until the bracket is
2 ps wide (`char.search.tol`) or 14 rounds have run; the result is the
least value seen to pass. The push-out criterion's reference, the delay
with ample margin, is one probe a table and clock slew, at the whole
bracket's pass end of the table's first constrained slew (where the delay
has settled), shared by that clock slew's four searches; a pulse width's
reference is its own pass end, and a pulse width's floor (above) is its
search's low end: a floor that passes is the result.

A scan flip-flop's passive states leave out the data pins another data
pin deselects (D while SCE is 1, SCD while it is 0): states that differ in
those pins alone are measured once and their `when` does not name them, as
the kit writes sg13g2_sdfrbp_1's CLK groups. A clock-to-output probe takes
the seven clock slews of one load in turn (each capture of 0 leaves the
state the next capture of 1 starts from), and a passive state whose two
edges are both passive takes its seven slews in one transient.

A flip-flop's Liberty entries are also judged by a bench of the test suite's
own (`tests/charseq.test`, cases `charseq-*`), which shares no code with
those probes and searches and reads from the Liberty only its index values
and the values it judges: CLK from a kit buffer (its slew measured) for
the clock-to-output delays, transitions and internal power of a capture of
1 and of 0 at two points, and for the edge on which Q takes D (D also moves
while CLK is high); setup and hold of D, rise and fall, at the constraint
points (0.0186, 0.0186) and (0.51636, 0.0186) ns, and the minimum high and
low pulse widths of CLK at 0.0186 ns, each from a sweep of linear ramps on
a fixed 2 ps grid around the Liberty's value (one copy of the cell a grid
point, all in one transient), with the criterion above on Q (20 % push-out,
Q at its level), a pulse width the greater of its two captures; leakage of
every state after 10 µs. Its run of 2026-12-18 (`tclsh tests/run.tcl
'charseq-*'`, typ, 2 ngspice processes), on the Liberty files regenerated
that day: on sg13g2_dfrbp_1 from the kit's CDL against the kit's Liberty
(`charseq-kit`, 59 s), delays 0.96 to 0.98 of the kit's, transitions 0.98
to 1.00, internal power 0.97 to 0.99, leakage 0.81 to 0.89, setup and hold
0.8 to 5.5 ps below, high pulse 4.8 ps below and low pulse 9.9 ps above
(all within the kit comparison's bands); on yq_dff_1's extracted netlist
against the committed Liberty (`charseq-entries`, 66 s), delays and
transitions 1.00 to 1.02 of the Liberty's, internal power 0.99 to 1.00,
leakage 1.00, setup and hold -5.5 to +7.6 ps, high pulse -4.4 ps, and a
low pulse too short by 63 ps: that Liberty (of 10:18 UTC) took the clock
pulse's capture of 1 alone. The characterizer now searches both captures
and writes the greater (Liberty of 11:34 UTC), and `charseq-mpw` passes on
it (`tclsh tests/run.tcl 'charseq-*'`, 2026-12-18 11:45 UTC). The bench prints the same reading
by Q_N's delay beside Q's: on yq_dff_1 Q_N pushes out sooner, so at the
Liberty's setup (0.4475 ns at the least slews) its delay is about a third
above its ample-margin value.

The Verilog models (`yaqa char verilog`, `char/verilog.tcl`) are written
from each cell's description: a combinational cell's function as gate
primitives, a flip-flop's `ff` group as a state register that takes
`next_state` on the clock's active edge (clear and preset on their
asserting edges) and is made unknown when the notifier toggles, its
outputs their functions of the state. The `specify` block holds what the
typ Liberty gives: for each timing group a path from the edges its
`timing_type` names (combinational: `posedge` and `negedge`; `rising_edge`:
`(posedge CLK => (Q +: D))` alone; `clear`: the asserting edge) with
`cell_rise` and `cell_fall` at the stated point, and for each pair of
constraint groups a `$setuphold` (`$recrem`) of each data edge and for each
pulse width a `$width`, all with the notifier and their limits at
constrained and related slew 0.0186 ns (spec `char.point.constraint_slew`).
`yaqa char check` derives the same statements from the committed Liberty
and fails on a missing, extra or differing one (a `negedge CLK` path, a
changed limit). Both simulators of the house read the models as written,
with these constraints (Icarus Verilog 13.0, Yosys 0.69, tried on these
models on 2026-12-18):

- Icarus needs `-gspecify` for the path delays to act; it reads
  `$setuphold`, `$recrem` and `$width` and warns "Timing checks are not
  supported" (the notifier never toggles there). The models give the
  timing checks no delayed signals: Icarus would accept them, Yosys not.
- Yosys's `read_verilog` (no option) skips the `specify` block, but its
  skipping parser stops on an empty argument (`notifier,,, dCLK, dD`) and
  on the polarity `-:` (taken for a part-select): so the models write a
  negative polarity as none (`(posedge CLK => (Q_N : D))`) and no delayed
  signals. `read_verilog -lib` reads them as well. `read_verilog -specify`
  does not: Yosys 0.69 refuses `$width` ("Unsupported specify rule type")
  and a `$setuphold` with a notifier, so the house never uses it. After
  `proc`, Yosys's `check` counts the notifier's `always` block as a second
  driver of the state; the models are for simulation, the Liberty for
  synthesis. `yaqa char check` runs `read_verilog` on every model.

The function check of a flip-flop (`yaqa::char::post::ff_stimulus`)
drives its clock at a period of `char.func.period`: while the clock is
inactive the data move to the complement of the value the period captures
and then to it, the active edge captures it, and while the clock is active
the data move to its complement, which the outputs must not show; the
captured values are 0 0 1 1 0 0 for a D flip-flop; then, for each
asynchronous pin, the clock captures the state the pin does not force, the
pin is asserted while the clock is active and released before the next
capture (run on sg13g2_dfrbp_1's schematic against a model written from the
kit's Liberty by the test `char-func-ff-kit`). The outputs are sampled just
before each active edge and at each period's end (fractions in
`char.func.ff.*`). ngspice on the
extracted netlist and the model under Icarus must give the same `Q` and
`Q_N` at every sample. Its re-simulated arc (`char.resim.*`) is its first
clock arc: the yq_inv_1 driver moves the clock through three active edges
that capture 0, 1 and 0, the data changed halfway through each inactive
level, every output loaded with `char.resim.load`; the two measured
captures are judged against the tables, and their clock edge against the
arc's `timing_type`.

`yaqa char check --reuse DIR` keeps the regenerated Liberty files in DIR under
a fingerprint of everything the regeneration reads and reuses them when that
is unchanged (the test suite regenerates once and reuses it in the cases
that only alter the committed files); `yaqa char check` without it always
regenerates. With `--reuse` it also keeps each re-simulation and
function-check deck's ngspice log and waveforms in `DIR/post`, under the
SHA-256 of the deck's text with each netlist it includes in canonical form
(elements sorted, names and a capacitor's node order set aside), the model
library's size and time, the `.spiceinit`, ngspice and the kit's name: a
later check reads a deck whose key is there and runs the others, so a copy
whose committed Liberty or models alone differ simulates nothing again, and
one whose netlist or engine differs runs the decks that differ. The report
says how many decks were read and run. `$YAQA_SIMCACHE`, when set, names a folder where each ngspice
deck's log is kept under a hash of the deck and what it includes; the test
suite sets it for the kit comparison, whose planted faults change only what
is made of the simulations.

## The characterizer on the kit's own cells

`yaqa char liberty --kit-cell NAME` characterizes a cell of sg13g2_stdcell:
its logic from the logic statements of the kit's Liberty (pins, `function`,
the `ff` group; a scan flip-flop's `test_cell` group, its test-mode view, is
passed over, so sg13g2_sdfrbp_1 and sg13g2_sdfbbp_1 are characterized from
their whole `next_state`), its netlist from the kit's CDL. The CDL is the schematic,
with no parasitics, and the kit's tables come from a netlist that is not
shipped: ngspice on the CDL is 6 to 8 % faster than the kit's
sg13g2_dfrbp_1 tables. `yaqa char kit` characterizes the kit cells of
`char.kit.compare` at typ and slow: sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_dfrbp_1, two cells of two stages (sg13g2_buf_1, sg13g2_and2_1,
sg13g2_or2_1), stacks of three (sg13g2_nand3_1, sg13g2_nor3_1) and a cell of
three inputs with an arc of three states (sg13g2_o21ai_1); `--set ci` takes
the subset `char.kit.ci` (the first three and sg13g2_o21ai_1), which the test
suite runs (`char-kit-run`). It compares every entry with the kit's
Liberty, group by group: a state group of ours with the kit's group of the
same state (their `when` read as sets of states), a default with the kit's
default; a state group the kit does not write is counted as extra and
compared with nothing (the kit writes sg13g2_o21ai_1's `B1` arc for state
`!A1&A2` alone, and its default holds that state's tables). Each entry
type's median must lie in its band (`char.kit.band.*`), pooled over the
cells and for each cell (a swap of cell_rise and cell_fall leaves the pooled
medians in their bands: the kit's NAND and flip-flop bear it in opposite
ways). The table of its run is `char/reports/kit_compare.txt`.

How the kit's combinational figures appear to be made, each found by
simulating its cells from its CDL with one convention changed at a time
(ngspice runs of 2026-12-18; the figures are in `spec/char.spec` beside
each value), and yaqa now does the same:

- Leakage (`char.power.leakage_sources`): the power drawn from every source
  at a non-zero voltage, the inputs held at 1 included, i.e. their gate
  leakage is counted. Counting the supply alone, yaqa's sg13g2_o21ai_1 at typ
  had `A1&A2&B1` at 41.8 pW against the kit's 162.4 (its `cell_leakage_power`
  0.547 of the kit's); with the inputs' current 157.6 pW, and every state of
  sg13g2_o21ai_1, sg13g2_nor3_1 and sg13g2_nand2_1 within 0.88 to 0.996 of the
  kit's at typ. The output-low states were low because their inputs are
  mostly at 1; at slow the gate leakage is small beside the channel's.
- Internal power (`char.power.side`): the other inputs of an arc are tied to
  the rails, so that the charge their gates exchange with the stack's inner
  node counts in the rails' energy. Held by sources of their own, that
  charge is counted in one edge's energy and not in the other's: yaqa's
  sg13g2_nand2_1 `B` arc had rise_power 1.75 and fall_power 0.84 of the
  kit's (medians over the table at typ), sg13g2_nor2_1's `A` arc 0.81 and
  1.77; tied to the rails 1.18 and 1.10, 1.08 and 1.16. The energy is the
  mean of the two rails' less ½C·VDD² of the load (`char.power.rule`), and
  rise_power is the energy of the output's rise (the kit's sg13g2_nand2_1 `B`
  arc puts twice the energy in fall_power as in rise_power at the least slew
  and load, 0.00409 against 0.00192 pJ, and so does yaqa with the rails tied;
  read as the input's edges, the two would be about 2.3 and 0.5 of the kit's).
- State groups: where several states of the other inputs let an arc
  through, one timing group a state (`when`, `sdf_cond`) and one
  `internal_power` group a state (`when`), then the default groups: its
  delays and transitions the slowest state's (the greatest mean delay,
  `char.lib.timing_default`), its power the median state's
  (`char.lib.power_default`). Both are what the kit writes for each of its 11
  unate arcs with two or more states, at typ and slow.

What still differs (UNMET.md): the kit's internal power falls with load
at every cell, the inverter too (sg13g2_inv_1 rise_power 0.00195 pJ at
0.0234 pF and 0.00162 pJ at 0.3 pF, slew 0.0186 ns), where the energy of a
window in which the output settles does not, so ratios grow towards the
largest loads; and on the cells with stacks yaqa's internal power lies 5 to
20 % above the kit's even at the least load. sg13g2_o21ai_1's default
groups hold the slowest state (`A1&!A2` at typ), the kit's the state it
writes (`!A1&A2`): cell_fall 1.03 of the kit's default (median), 1.60 at
the least slew and load; its `!A1&A2` group against the kit's: delays and
transitions 0.99 to 1.00, rise_power 1.06, fall_power 1.16 (medians, typ).

Pooled over the nine cells (ratio ours/kit, or ours − kit in ps), from the
run of `yaqa char kit --corner all --set full --procs 2 --write …` of
2026-12-18 on 2 cores, without a simulation cache (10 min 0 s wall, 18 min
52 s CPU). Every median lies in its band, pooled and each cell's (the
cells' own medians are in the report); timing_sense agreed on all 22 timing
groups with a sense that the kit writes, at both corners. The CI subset
(`--set ci`) took 6 min 46 s wall on 2 cores the same day, 80 s of it the
combinational cells and 20 s running 10 of their table decks again with
longer windows.

| entry type | typ median | slow median | band |
|---|---|---|---|
| cell_rise | 0.9936 | 0.997 | 0.9 .. 1.1 |
| cell_fall | 0.9957 | 0.9992 | 0.9 .. 1.1 |
| rise_transition | 0.994 | 0.9963 | 0.9 .. 1.1 |
| fall_transition | 0.9922 | 0.9958 | 0.9 .. 1.1 |
| clear | 0.9753 | 0.9817 | 0.9 .. 1.1 |
| setup_rising | -4.431 ps | -5.637 ps | -30 .. 30 ps |
| hold_rising | -6.624 ps | -25.29 ps | -30 .. 30 ps |
| recovery_rising | -0.8225 ps | -4.453 ps | -30 .. 30 ps |
| removal_rising | -4.583 ps | -11.99 ps | -30 .. 30 ps |
| min_pulse_width | -0.97 ps | -0.97 ps | -30 .. 30 ps |
| capacitance | 1.006 | 0.9599 | 0.8 .. 1.25 |
| leakage | 0.9479 | 0.9893 | 0.7 .. 1.4 |
| rise_power | 1.042 | 1.052 | 0.8 .. 1.25 |
| fall_power | 1.06 | 1.081 | 0.8 .. 1.25 |

`make bench` (`yaqa char bench`) characterizes, at typ with 2 ngspice
processes (`char.bench.procs`), each kit cell that stands for a cell of the
library in the projection (`char.bench.library`: sg13g2_inv_1 for yq_inv_1,
sg13g2_nand2_1 for both two-input gates, sg13g2_dfrbp_1 for yq_dff_1,
yq_dffr_1 and yq_dffs_1, sg13g2_sdfrbp_1 for yq_sdffr_1 and yq_edff_1,
sg13g2_sdfbbp_1, the kit's only flip-flop with both RESET_B and SET_B, for
yq_dffrs_1 and yq_sedffr_1; the reasons are in the specification), prints
the ngspice runs, CPU and wall seconds, and projects the library at both
corners on 2 cores against the goal of 15 minutes (`char.bench.goal`). Its
output is `char/reports/bench.txt`.

From its run of 2026-12-18 17:11 UTC at 719d7a6 (`yaqa char bench --corner
typ`, 2 ngspice processes pinned to 2 cores, other work on the machine):

```
cell             procs   runs transients   ops   cpu (s)  wall (s)
sg13g2_inv_1         2      9         49     2       6.1       4.0
sg13g2_nand2_1       2     16         98     4      16.6       9.3
sg13g2_dfrbp_1       2    103        833     0     279.3     149.3
  tables                              96            50.5      26.4
  searches                           737           227.8     121.7
sg13g2_sdfrbp_1      2    101       1700     0     898.2     470.5
  tables                             208           198.6     103.3
  searches                          1492           698.6     365.8
sg13g2_sdfbbp_1      2    112       2073     0    1025.6     527.8
  tables                             353           279.6     142.6
  searches                          1720           745.0     383.6
```

The projection is 2 × (4.0 + 2 × 9.3 + 3 × 149.3 + 2 × 470.5 + 2 × 527.8)
s = 4934 s, 5.5 times the goal (UNMET.md). The bench of 04:27 UTC that day
(before the seeded search, the shared references, the pulse-width floor,
the clock-to-output probes a load and the passive states' slews in one
transient) took 368.5 s wall and 1535 transients for sg13g2_dfrbp_1 (its
searches 1313 transients, 316 s) and could not characterize the scan
cells; the projection then counted every flip-flop at sg13g2_dfrbp_1's
cost (5243 s). The constraint searches still cost most: 6.0 probes a
search on sg13g2_dfrbp_1 (at typ, 116 searches: a table's first point 12.8
on average, points predicted by their three neighbours 5.3, along a row or
column 6.4 and 9.0, a pulse width at its floor 1; `yaqa char liberty
--kit-cell sg13g2_dfrbp_1 --corner all --procs 2` of 14:54 UTC), each probe about 600 ngspice time
points, of which the preamble that captures the starting state takes about
40 % and the two measured gate-shaped edges' breakpoints about 28 %
(a deck of sg13g2_dfrbp_1's setup probes, 2026-12-18). The figures the
searches give moved by at most 1.58 ps against the whole-bracket search
(`char/reports/search_change.txt`, within `char.search.tol`).

## Adding a cell

A new cell is data: its sources and its values in the specification. The
checks, the characterization and the block read everything else from them.

1. `lib/gen/CELL.tcl`: its Magic Tcl generator, drawing with the shared
   procedures of `lib/gen/draw.tcl` (`gen::row` for wells, taps and rails,
   `gen::buffer` for the two-inverter output buffer, `gen::pin` (it stops
   the generator when a signal pin has room for fewer than `qa.access_min`
   Via1 that can stand together, rule row378.4's stricter count), `gen::tag`
   for internal net labels, `gen::frame`, `gen::main`) and, for the gate
   cores without their buffer, of `lib/gen/gates.tcl` (`gen::nor_core`,
   `gen::nand_core`: yq_nor2_1, yq_nand2_1 and yq_dff_1 draw their gates
   with them). Run it with Magic
   (the command is at the head of each generator); it writes
   `lib/CELL/CELL.mag`, the committed layout source.
2. `lib/CELL/CELL.cdl`: the hand-written schematic in the form of
   `yq_inv_1.cdl`: a header that gives the reading of the source device by
   device, `.SUBCKT` in the specification's port order, `*.PININFO`, one `M`
   line a device. Every internal net has the name of its label in the layout
   (the device-list gate of `yaqa lvs` compares nets by name).
3. The specification: `cell.CELL.ports` in `spec/cells.spec` (this makes it a
   cell of the library, for every command given `lib/`), its device sizes
   `layout.CELL.*` in `spec/drc.spec`, and in `spec/char.spec` the cell in
   `char.cells` with `char.CELL.inputs`, `.outputs`, `.function` (written as
   the kit's Liberty writes it), `.footprint` and `.arcs`.
4. `yaqa build CELL --update-lef` writes `lib/CELL/CELL.lef`;
   `yaqa char liberty --corner all` and `yaqa char verilog` write the Liberty
   files and `lib/CELL/CELL.v`.

A flip-flop adds, still as data:

- `char.CELL.ff` in `spec/char.spec`: its `ff` group in the form the kit
  reader gives a kit flip-flop's (`state {IQ IQN} clocked_on CLK
  next_state D clear {} preset {} clear_preset_var1 {} clear_preset_var2
  {}` for `yq_dff_1`), with `.function` reading the state names (`Q IQ
  Q_N IQN`, as the kit writes sg13g2_dfrbp_1's). This value is what sends
  the cell to the sequential engine: its arcs, constraints, pulse widths,
  passive edges and leakage states all come from the `ff` group. Its
  `.arcs` are the delay arcs from the clock (`{CLK Q} {CLK Q_N}`); the
  first is the one `yaqa char check` re-simulates.
- `lib/CELL/CELL.pairs`: the devices of each latch that must match (rule
  row378.8); a flip-flop without one fails that rule.
- Nothing else: `yaqa char verilog` writes the model's behaviour from the
  `ff` group and its `specify` block from the Liberty (edge paths as each
  arc's `timing_type` says, `$setuphold`, `$recrem` and `$width` with a
  notifier from the constraint groups), `yaqa char check` judges them
  against the Liberty, and the function check drives the clock and data
  as the `ff` group names them (see "Characterization notes"). The
  characterizer handles one clock, clear, preset or both, and a
  `next_state` of the data pins alone; the Verilog writer not yet both
  (UNMET.md).
5. A row cell goes into the block: an instance in `block/yq_block.v` and its
   count in `block.cells` (`spec/block.spec`); the block's netlist gate fails
   while a cell of the library is missing from it.
6. `make check`, then `make test`: every gate runs on every cell of the
   specification (`tests/spec.test` checks that each has its views, is
   characterized and is in the block).

## The cells beside the kit's

Typical corner (1.20 V, 25 °C), table point input slew 0.0966 ns, load
0.0234 pF. The yq figures are from `liberty/yq_stdcell_typ_1p20V_25C.lib` as
written by `yaqa char liberty --corner all --procs 6` on 2026-12-18 16:43 UTC
and committed in 719d7a6 (internal power with the other inputs on the rails,
leakage with every source counted, pin capacitance by the kit's convention:
the charge between the input's 20 % and 80 % points, the mean of rise and
fall); the kit's from its
`sg13g2_stdcell_typ_1p20V_25C.lib` and, for area, its `sg13g2_stdcell.lef`.
Every yq arc's `timing_sense` was measured as `negative_unate`.

| figure | yq_inv_1 | sg13g2_inv_1 | yq_nand2_1 | sg13g2_nand2_1 | yq_nor2_1 | sg13g2_nor2_1 |
|---|---|---|---|---|---|---|
| area (µm²) | 12.7008 (3.36 × 3.78) | 5.4432 (1.44 × 3.78) | 36.288 (9.60 × 3.78) | 7.2576 (1.92 × 3.78) | 32.6592 (8.64 × 3.78) | 7.2576 (1.92 × 3.78) |
| devices | 6 | 2 | 20 | 4 | 20 | 4 |
| A→Y cell_rise (ns) | 0.139331 | 0.127379 | 0.239751 | 0.129513 | 0.294129 | 0.20404 |
| A→Y cell_fall (ns) | 0.130979 | 0.11785 | 0.262728 | 0.165599 | 0.234872 | 0.123247 |
| B→Y cell_rise (ns) | – | – | 0.24534 | 0.133473 | 0.291717 | 0.203188 |
| B→Y cell_fall (ns) | – | – | 0.26295 | 0.16506 | 0.228144 | 0.119781 |
| pin A capacitance (pF) | 0.00378391 | 0.00286745 | 0.00376503 | 0.00288593 | 0.00409813 | 0.00304068 |
| pin B capacitance (pF) | – | – | 0.0040959 | 0.00297812 | 0.00401491 | 0.00291906 |
| A→Y rise_power (pJ) | 0.00512739 | 0.00171085 | 0.0221955 | 0.00187958 | 0.0248041 | 0.00435236 |
| A→Y fall_power (pJ) | 0.00566951 | 0.00175268 | 0.022441 | 0.00253237 | 0.0218766 | 0.00195643 |
| cell_leakage_power (pW) | 134.873 | 63.0032 | 431.227 | 81.2456 | 381.868 | 82.9235 |

The compensation network (n = p = 2) costs area and leakage, as the thesis
says it will (*Development of an Ultra-Low Voltage Digital Cell Library…*,
section 2.2.5: area and power grow with 1 + n); at 1.2 V it adds about 10 %
to the inverter's delay at this point. The NAND and NOR carry the thesis's
two-inverter output buffer inside the cell (sections 2.3.2 and 2.3.3), so
their delay is the gate's and the buffer's, and their area and leakage those
of 20 devices against the kit's 4; their internal energy per edge is about
12 times the kit's (the buffer switches with every output edge), the
inverter's 3 times. Per-state leakage (`leakage_power` with
`when`, pW, every source counted): yq_nand2_1 427.434, 445.189, 418.564,
433.72 and yq_nor2_1 366.275, 409.51, 379.129, 372.559 for !A&!B, !A&B, A&!B,
A&B.

### yq_dff_1 beside sg13g2_dfrbp_1

Typical corner (1.20 V, 25 °C). The yq_dff_1 figures are from
`liberty/yq_stdcell_typ_1p20V_25C.lib` as written by `yaqa char liberty
--corner all --procs 6` on 2026-12-18 (16:43 UTC, committed in 719d7a6, on
the extracted netlist with parasitics; its leakage still counts the supply
alone, UNMET.md; its area from the LEF of `yaqa build`); the kit's from
`sg13g2_stdcell_typ_1p20V_25C.lib`, its `sg13g2_stdcell.lef` and its CDL
(device count); the thesis's layout size from *Development of an
Ultra-Low Voltage Digital Cell Library…*, section 2.3.4. Delays and
internal power at input slew 0.0966 ns and load 0.0234 pF; constraints and
pulse widths at constrained and related pin slew 0.0186 ns (the constraint
tables' first point, as the Verilog models' timing checks).

| figure | yq_dff_1 | sg13g2_dfrbp_1 |
|---|---|---|
| area (µm²) | 130.637 (34.56 × 3.78); the thesis's layout 101 µm × 10.4 µm, 1050.4 µm² | 52.6176 (13.92 × 3.78) |
| devices | 76 | 34 |
| CLK→Q cell_rise, cell_fall (ns) | 0.487288, 0.33071 | 0.286641, 0.261551 |
| CLK→Q_N cell_rise, cell_fall (ns) | 0.48184, 0.333319 | 0.256026, 0.275712 |
| D setup, D rising / falling (ns) | 0.447481 / 0.443602 | 0.112479 / 0.114924 |
| D hold, D rising / falling (ns) | -0.229855 / -0.182507 | -0.0562394 / -0.0317875 |
| CLK min_pulse_width, high / low (ns) | 0.201705 / 0.431724 | 0.111847 / 0.131073 |
| pin capacitance CLK / D (pF) | 0.0183945 / 0.00399797 | 0.00279631 / 0.00154954 |
| cell_leakage_power (pW) | 1287.39 (mean of 8 states, 1231.42 to 1341.97) | 567.01 (mean of 12 states, with RESET_B) |
| CLK→Q rise_power, fall_power (pJ) | 0.0866591, 0.0894227 | 0.0465533, 0.0473419 |

yq_dff_1 is the thesis's master and slave latches of compensated NOR and
NAND cores (its CDL's header gives the reading) without a reset. Its clock
drives eight transistor gates, two in each of four compensated gates, with
no clock inverter: its CLK capacitance is 6.6 times the kit's.
