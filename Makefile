# yaqa -- top-level targets. Variables are the interface (ORFS style):
#   make check            every check on the library (the main job)
#   make test             the test suite (gates and planted faults)
#   make block            the block through OpenROAD and its sign-off
#   make qa-kit           the template deck row378 on every cell of sg13g2_stdcell
#   make bench            the cost of a cell's Liberty (yaqa char bench), BENCH_CORNER=typ
#   make test CASES='lvs-*'   a subset of the test cases
# Each target runs the set-up first (installs Debian packages it needs,
# checks the EDA tools and the kit).

# PDK_ROOT, FLOW_HOME and PYTHON_EXE come from the machine's environment
# (the set-up fails clearly when one is missing).
CASES ?=
BENCH_CORNER ?= typ

.PHONY: setup check test block qa-kit bench clean
setup:
	@bash .ci/setup

check: setup
	tclsh bin/yaqa all

test: setup
	tclsh tests/run.tcl $(CASES)

block: setup
	tclsh bin/yaqa block

qa-kit: setup
	tclsh bin/yaqa qa --template row378 --kit

bench: setup
	tclsh bin/yaqa char bench --corner $(BENCH_CORNER)

clean:
	rm -rf runs
