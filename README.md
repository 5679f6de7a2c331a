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
uses (tcl, tcllib, patch, make) when they are missing and checks that the
machine has the EDA tools and the kit (`magic`, `klayout`, `netgen`,
`ngspice`, `openroad`, `sta`, `iverilog`, `$PDK_ROOT/ihp-sg13g2`,
`$PYTHON_EXE` with the klayout module, `$FLOW_HOME`). Those tools come with
the chip machine image and are not Debian packages of the needed versions.
`make test CASES='lvs-*'` runs a subset. CI runs `.ci/run`, which calls
`make test` and prints `UNMET.md`.

## The yaqa command

`bin/yaqa COMMAND …` (a tclsh script; `--help` on each command):

| command | what it does |
|---|---|
| `yaqa build CELL` | Magic in batch: `CELL.mag` → GDS (with the kit's pSD bands), extraction, LEF, extracted SPICE |
| `yaqa drc CELL\|DIR` | the kit's `run_drc.py --no_density` on the cell and on an abutment array with kit cells, then the `row378` deck |
| `yaqa lvs CELL` | the kit's KLayout LVS and netgen against the hand-written CDL, and the CDL header against the specification |
| `yaqa qa --template row378 CELL\|DIR` | the template deck (rules built so far: see UNMET.md) |
| `yaqa lef CELL` | the committed LEF against the regenerated one |
| `yaqa xor CELL` | KLayout XOR of Activ, GatPoly and Metal1 against every kit cell |
| `yaqa char liberty\|check\|verilog` | ngspice characterization: Liberty at typ and slow, and its CI check |
| `yaqa block` | the block through OpenROAD, then DRC, LVS and OpenSTA at typ and slow |
| `yaqa spec [NAME]` | the specification's values and where each comes from |
| `yaqa all` | all of the above, in CI's order |

Exit status: 0 every check passed, 1 a check ran and missed, 2 bad input
(unknown cell or corner, missing tool or file, garbled input). Every run
writes `report.txt` in its own run folder under `runs/` (or `$YAQA_RUNS`).

## The house

One folder a stage; every value once, in the specification.

| folder | stage |
|---|---|
| `spec/` | the specification: `*.spec` files of `value NAME VALUE UNIT SOURCE`, and its reader |
| `cells/` | cell sources (`CELL/CELL.mag`, `.cdl`, `.lef`, `.v`) and the Magic build |
| `checks/` | DRC, LVS, the `row378` KLayout deck, LEF and XOR checks |
| `char/` | ngspice benches and the Liberty writer; `liberty/` holds the committed Liberty files |
| `block/` | the block: ORFS Makefile variables, netlist, SDC, sign-off |
| `tests/` | the runner, test files, `cases/` (inputs we write), `fixtures/` (inputs taken from elsewhere), `patches/` (deliberate test bugs) |
| `lib/`, `bin/` | the package index and shared helpers; the `yaqa` dispatcher |

A planted fault is a patch in `tests/patches/` that a test applies to a copy
of the repository; its first lines say it is a deliberate test bug.
`UNMET.md` lists everything not yet built or met, and the test cases that fail.
