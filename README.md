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
| `yaqa qa --template row378 CELL\|DIR` | the template deck, rules 1 to 7 (below; rule 8 is not built, see UNMET.md), with each pin's access points; `--gds FILE --top NAME --lef FILE --spice FILE` runs it on any layout; `--kit` (or `make qa-kit`) runs rules 1 to 6 on every cell of sg13g2_stdcell |
| `yaqa lef CELL` | the committed LEF against the regenerated one |
| `yaqa xor CELL` | KLayout XOR of Activ, GatPoly and Metal1 against every kit cell |
| `yaqa char liberty\|verilog\|check` | ngspice on the extracted netlist with parasitics: writes the Liberty files at typ and slow, writes the Verilog model's `specify` delays from the typ Liberty, and (CI) regenerates and compares both, re-simulates one arc on an independent bench, and compares the extracted netlist's outputs with the Verilog model |
| `yaqa block` | the block (`block/yq_block.v`: the thesis's 31-stage inverter line opened into a chain, and its full adder, two half adders of NAND2 with the carries joined by NOR2 and an inverter: every yq cell) through OpenROAD, then: the netlist's cells and counts against the specification; the routed block holds exactly those and kit fill; the kit's DRC and LVS (deep) on the merged GDS; OpenSTA at typ and slow with OpenRCX parasitics (slow with the kit's max rules, checked to be the larger RC); the routed netlist in Icarus Verilog with the yq models (the chain's two rows, the adder's eight); and Yosys with ABC mapping a behavioural full adder onto the typical yq Liberty alone, simulated likewise |
| `yaqa spec [NAME]` | the specification's values and where each comes from |
| `yaqa all` | all of the above, in CI's order, building each cell once |

Exit status: 0 every check passed, 1 a check ran and missed, 2 bad input
(unknown cell or corner, missing tool or file, garbled input). Every run
writes `report.txt` in its own run folder under `runs/` (or `$YAQA_RUNS`).
`CELL|DIR` takes a cell's name, its folder `cells/CELL`, or `cells/` for
every cell of the library (the cells the specification gives a port order,
`cell.CELL.ports`). Every tool run has a watchdog (spec `tool.watchdog`,
`build.watchdog` for Magic): a tool that has not ended by then is stopped
and its check fails; nothing passes or fails on speed.

## The house

One folder a stage; every value once, in the specification.

| folder | stage |
|---|---|
| `spec/` | the specification: `*.spec` files of `value NAME VALUE UNIT SOURCE`, and its reader |
| `cells/` | cell sources (`CELL/CELL.mag`, `.cdl`, `.lef`, `.v`) and the Magic build |
| `checks/` | DRC, LVS, the `row378` deck (`checks/row378/`, KLayout Python, one file a rule family), LEF and XOR checks |
| `char/` | ngspice benches and the Liberty writer; `liberty/` holds the committed Liberty files |
| `block/` | the block: ORFS Makefile variables, netlist, SDC, sign-off |
| `tests/` | the runner, test files, `cases/` (inputs we write), `patches/` (deliberate test bugs); no test reads a file taken from elsewhere yet, so there is no `fixtures/` (the kit's files are read where the kit installs them) |
| `lib/`, `bin/` | the package index and shared procedures; the `yaqa` dispatcher |

A planted fault is a patch in `tests/patches/` that a test applies to a copy
of the repository; its first lines say it is a deliberate test bug.
`UNMET.md` lists everything not yet built or met, and the test cases that fail.

## The template deck row378

`checks/row378/deck.py` (KLayout Python, one file a rule family: `frame.py`,
`rails.py`, `pins.py`, `wells.py`, `taps.py`) checks what the kit's rule
decks do not; `checks/qa.tcl` runs it and adds rule 7. Every value is the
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
`TIMING_DELAY_7x7ds1`). Input edges are shaped like those of a chain of kit
inverters at the same corner, scaled to each table slew, not linear ramps: the
kit's own tables follow gate-shaped edges (sg13g2_inv_1 at 0.0966 ns,
0.0234 pF: cell_fall 0.1179 ns in the kit's Liberty, 0.1170 ns in ngspice
with a gate-shaped edge, 0.1036 ns with a ramp; runs of `yaqa char` during its
development, 2026-12-17). The pin capacitance written is the greater of
rise and fall capacitance; the kit writes their mean. The other inputs of an
arc are held where the arc's input steers the output, found from the
function (a NAND's other input at 1, a NOR's at 0); `cell_leakage_power` is
the mean of the per-state `leakage_power` values, as the kit writes it.
`yaqa char check --reuse DIR` keeps the regenerated Liberty files in DIR under
a fingerprint of everything the regeneration reads and reuses them when that
is unchanged (the test suite regenerates once and reuses it in the cases
that only alter the committed files); `yaqa char check` without it always
regenerates.

## Adding a cell

A new cell is data: its sources and its values in the specification. The
checks, the characterization and the block read everything else from them.

1. `cells/gen/CELL.tcl`: its Magic Tcl generator, drawing with the shared
   procedures of `cells/gen/draw.tcl` (`gen::row` for wells, taps and rails,
   `gen::buffer` for the two-inverter output buffer, `gen::pin` (it stops
   the generator when a signal pin has room for fewer than `qa.access_min`
   Via1 that can stand together, rule row378.4's stricter count), `gen::tag`
   for internal net labels, `gen::frame`, `gen::main`). Run it with Magic
   (the command is at the head of each generator); it writes
   `cells/CELL/CELL.mag`, the committed layout source.
2. `cells/CELL/CELL.cdl`: the hand-written schematic in the form of
   `yq_inv_1.cdl`: a header that gives the reading of the source device by
   device, `.SUBCKT` in the specification's port order, `*.PININFO`, one `M`
   line a device. Every internal net has the name of its label in the layout
   (the device-list gate of `yaqa lvs` compares nets by name).
3. The specification: `cell.CELL.ports` in `spec/cells.spec` (this makes it a
   cell of the library, for every command given `cells/`), its device sizes
   `layout.CELL.*` in `spec/drc.spec`, and in `spec/char.spec` the cell in
   `char.cells` with `char.CELL.inputs`, `.outputs`, `.function` (written as
   the kit's Liberty writes it), `.footprint` and `.arcs`.
4. `yaqa build CELL --update-lef` writes `cells/CELL/CELL.lef`;
   `yaqa char liberty --corner all` and `yaqa char verilog` write the Liberty
   files and `cells/CELL/CELL.v`.
5. A row cell goes into the block: an instance in `block/yq_block.v` and its
   count in `block.cells` (`spec/block.spec`); the block's netlist gate fails
   while a cell of the library is missing from it.
6. `make check`, then `make test`: every gate runs on every cell of the
   specification (`tests/spec.test` checks that each has its views, is
   characterized and is in the block).

## The cells beside the kit's

Typical corner (1.20 V, 25 °C), table point input slew 0.0966 ns, load
0.0234 pF. The yq figures are from `liberty/yq_stdcell_typ_1p20V_25C.lib` as
written by `yaqa char liberty --corner all` on 2026-12-18 from the layouts
whose pins were redrawn for rule row378.4, committed with them (see `git log liberty/`); the kit's from its
`sg13g2_stdcell_typ_1p20V_25C.lib` and, for area, its `sg13g2_stdcell.lef`.
The yq pin capacitance is the greater of rise and fall capacitance; the kit
writes their mean. Every yq arc's `timing_sense` was measured as
`negative_unate`.

| figure | yq_inv_1 | sg13g2_inv_1 | yq_nand2_1 | sg13g2_nand2_1 | yq_nor2_1 | sg13g2_nor2_1 |
|---|---|---|---|---|---|---|
| area (µm²) | 12.7008 (3.36 × 3.78) | 5.4432 (1.44 × 3.78) | 36.288 (9.60 × 3.78) | 7.2576 (1.92 × 3.78) | 32.6592 (8.64 × 3.78) | 7.2576 (1.92 × 3.78) |
| devices | 6 | 2 | 20 | 4 | 20 | 4 |
| A→Y cell_rise (ns) | 0.139331 | 0.127379 | 0.239751 | 0.129513 | 0.294129 | 0.20404 |
| A→Y cell_fall (ns) | 0.130979 | 0.11785 | 0.262728 | 0.165599 | 0.234872 | 0.123247 |
| B→Y cell_rise (ns) | – | – | 0.24534 | 0.133473 | 0.291717 | 0.203188 |
| B→Y cell_fall (ns) | – | – | 0.262949 | 0.16506 | 0.228144 | 0.119781 |
| pin A capacitance (pF) | 0.0048742 | 0.00286745 | 0.00465701 | 0.00288593 | 0.00478929 | 0.00304068 |
| pin B capacitance (pF) | – | – | 0.00474635 | 0.00297812 | 0.00496628 | 0.00291906 |
| cell_leakage_power (pW) | 122.156 | 63.0032 | 412.44 | 81.2456 | 356.801 | 82.9235 |

The compensation network (n = p = 2) costs area and leakage, as the thesis
says it will (*Development of an Ultra-Low Voltage Digital Cell Library…*,
section 2.2.5: area and power grow with 1 + n); at 1.2 V it adds about 10 %
to the inverter's delay at this point. The NAND and NOR carry the thesis's
two-inverter output buffer inside the cell (sections 2.3.2 and 2.3.3), so
their delay is the gate's and the buffer's, and their area and leakage those
of 20 devices against the kit's 4. Per-state leakage (`leakage_power` with
`when`, pW): yq_nand2_1 427.434, 420.912, 418.562, 382.85 and yq_nor2_1
366.275, 384.076, 354.055, 322.8 for !A&!B, !A&B, A&!B, A&B.
