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
| `yaqa drc CELL\|DIR` | the kit's `run_drc.py --no_density` on the cell and on an abutment array with every other yq cell and kit cells, then the `row378` deck |
| `yaqa lvs CELL\|DIR` | the kit's KLayout LVS and netgen against the hand-written CDL, the CDL header against the specification and the LEF, and the unmerged device list (both LVS tools merge parallel devices) |
| `yaqa qa --template row378 CELL\|DIR` | the template deck (rules built so far: see UNMET.md) |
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
| `checks/` | DRC, LVS, the `row378` KLayout deck, LEF and XOR checks |
| `char/` | ngspice benches and the Liberty writer; `liberty/` holds the committed Liberty files |
| `block/` | the block: ORFS Makefile variables, netlist, SDC, sign-off |
| `tests/` | the runner, test files, `cases/` (inputs we write), `patches/` (deliberate test bugs); no test reads a file taken from elsewhere yet, so there is no `fixtures/` (the kit's files are read where the kit installs them) |
| `lib/`, `bin/` | the package index and shared procedures; the `yaqa` dispatcher |

A planted fault is a patch in `tests/patches/` that a test applies to a copy
of the repository; its first lines say it is a deliberate test bug.
`UNMET.md` lists everything not yet built or met, and the test cases that fail.

## Characterization notes

The Liberty tables use the kit's 7×7 index values (sg13g2_stdcell's
`TIMING_DELAY_7x7ds1`). Input edges are shaped like those of a chain of kit
inverters at the same corner, scaled to each table slew, not linear ramps: the
kit's own tables follow gate-shaped edges (sg13g2_inv_1 at 0.0966 ns,
0.0234 pF: cell_fall 0.1179 ns in the kit's Liberty, 0.1170 ns in ngspice
with a gate-shaped edge, 0.1036 ns with a ramp; runs of `yaqa char` during its
development, 2026-12-17). The pin capacitance written is the greater of
rise and fall capacitance; the kit writes their mean.

## yq_inv_1 beside sg13g2_inv_1

Typical corner (1.20 V, 25 °C), table point input slew 0.0966 ns, load
0.0234 pF. yq_inv_1's figures are from `liberty/yq_stdcell_typ_1p20V_25C.lib`
as written by `yaqa char liberty` on 2026-12-17 (commit 982da80; see
`git log liberty/`); sg13g2_inv_1's from the kit's
`sg13g2_stdcell_typ_1p20V_25C.lib`.

| figure | yq_inv_1 | sg13g2_inv_1 |
|---|---|---|
| area (µm²) | 12.7008 (3.36 × 3.78) | 5.4432 (1.44 × 3.78) |
| cell_rise (ns) | 0.13933 | 0.127379 |
| cell_fall (ns) | 0.130979 | 0.11785 |
| cell_leakage_power (pW) | 122.156 | 63.0032 |
| pin A capacitance (pF) | 0.0048742 (greater of rise, fall) | 0.00286745 (mean) |

The compensation network (n = p = 2) costs area and leakage, as the thesis
says it will (*Development of an Ultra-Low Voltage Digital Cell Library…*,
section 2.2.5: area and power grow with 1 + n); at 1.2 V it adds about 10 %
to the delay at this point.
