# char.tcl -- yaqa::char: characterization with ngspice, of the yq cells
# and of the kit's own cells; the package's entry (its main) and the
# dispatch of its subcommands, each of which parses its options and calls
# the file that does its job.
#
#   yaqa char liberty [--corner typ|slow|all] [--kit-cell NAME]
#                                               ngspice -> liberty/*.lib
#   yaqa char verilog                           typ Liberty -> lib/*/*.v
#   yaqa char check [--reuse DIR]               the CI gate (char/check.tcl)
#   yaqa char kit [--corner ..] [--set ..] [--write FILE]  kit cells against the kit's Liberty
#   yaqa char bench [--corner ..] [--write FILE]  what a cell's Liberty costs
#
# liberty, check and kit take --procs N, the ngspice processes at a time
# (yaqa::char::pool; without it, the machine's cores).
#
# The characterizer reads a cell's logic from a description, never from its
# figures: a yq cell's from the specification (spec/char.spec, char.cells
# and char.CELL.*: a new cell is a few spec values), with the extracted
# netlist with parasitics and the LEF that yaqa::build makes from its
# layout; a kit cell's from the logic statements of the kit's Liberty with
# its netlist from the kit's CDL (char/kit.tcl). A combinational cell runs
# on the table benches (templates table.sp, table_load.sp, leakage.sp); a
# flip-flop on probes (probe.sp). The package is these files of char/, a
# namespace each (yaqa::char::FILE):
#
#   char.tcl     this dispatch
#   cells.tcl    the cells as records: description, netlist, area, corners
#   run.tcl      a characterization run: records -> Liberty files; the
#                liberty and verilog subcommands
#   comb.tcl     the combinational benches and a combinational cell's data
#   entry.tcl    what every cell's entries share: the stated point, pin
#                capacitance, leakage, energy
#   pool.tcl     the ngspice pool: decks run, their tally, the deck templates,
#                corner model maps and pin orders they share
#   wave.tcl     waveforms and the input edge
#   probe.tcl    the general transient bench (probes)
#   search.tcl   constraint searches
#   seq.tcl      the sequential benches (flip-flops)
#   logic.tcl    logic functions
#   liberty.tcl  Liberty text: writing, reading, comparing
#   kit.tcl      the kit's cells, and one cell compared with the kit
#   compare.tcl  the kit comparison (yaqa char kit) and its verdicts
#   cost.tcl     the benchmark (yaqa char bench)
#   check.tcl    the CI gate (yaqa char check)
#   verilog.tcl  the Verilog models
#   post.tcl     re-simulation and function checks
#
# Every file a run writes carries the cell's name.

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package require yaqa::spice
package provide yaqa::char 0.1

namespace eval yaqa::char {
    variable here [file dirname [file normalize [info script]]]
}
foreach f {logic pool wave probe search seq liberty kit verilog post cells entry comb run compare cost check} {
    source [file join $yaqa::char::here $f.tcl]
}

# usage -- the help text.
proc yaqa::char::usage {} {
    puts "usage: yaqa char liberty \[--corner typ|slow|all\] \[--procs N\]"
    puts "           ngspice on each cell's extracted netlist -> liberty/<prefix>_<corner>.lib"
    puts "       yaqa char verilog"
    puts "           each cell's Verilog model (its function or ff group; specify delays and"
    puts "           timing checks from the typ Liberty) -> lib/<cell>/<cell>.v"
    puts "       yaqa char check \[--reuse DIR\] \[--procs N\]"
    puts "           regenerate the Liberty files and compare every committed figure"
    puts "           (1 % or 0.5 ps), OpenSTA reads each file, the Verilog paths (as each arc's"
    puts "           timing_type says), delays and timing checks equal the Liberty's, Yosys"
    puts "           reads each model, one arc a cell re-simulated on an independent bench"
    puts "           (5 % or 2 ps), ngspice on each extracted netlist gives the Verilog model's"
    puts "           outputs for every input vector, or a flip-flop's clocked sequence (typ, slow)."
    puts "           --reuse DIR: keep the regenerated Liberty files in DIR under the"
    puts "           fingerprint of their inputs (every cell's extracted netlist and LEF,"
    puts "           the specification, char/, the kit, ngspice), and read them from there"
    puts "           when a later check has the same inputs (the report says so). Without"
    puts "           it every check regenerates."
    puts "       yaqa char liberty --kit-cell NAME \[--corner typ|slow|all\] \[--procs N\]"
    puts "           a kit cell: its logic from the kit's Liberty, its netlist from the kit's"
    puts "           CDL (the schematic, no parasitics), characterized into a run folder"
    puts "       yaqa char kit \[--corner typ|slow|all\] \[--set full|ci\] \[--write FILE\] \[--procs N\]"
    puts "           the kit cells of char.kit.compare (--set ci: char.kit.ci, CI's subset)"
    puts "           characterized and compared with the kit's Liberty, group by group:"
    puts "           per entry type the least, median and greatest ratio (constraints:"
    puts "           difference in ps); each median must lie in its band (char.kit.band.*)"
    puts "       yaqa char bench \[--corner typ\] \[--write FILE\]"
    puts "           the cost of each kit cell that stands for a cell of the library"
    puts "           (char.bench.library) with char.bench.procs ngspice processes, and the"
    puts "           projection for the library on 2 cores (char.bench.*); reports only;"
    puts "           it takes no --procs"
    puts "       --procs N: N ngspice processes at a time (one thread each), a whole number"
    puts "           of 1 or more; without it, the machine's cores as nproc counts them (a"
    puts "           taskset pin counts). CI gives --procs 2 (char.procs.ci)."
    puts "cells: [join [yaqa::spec::get char.cells] {, }]; kit cells: [join [yaqa::spec::get char.kit.cells] {, }]; corners: [join [yaqa::spec::get corner.names] {, }]"
}

# main -- 'yaqa char SUBCOMMAND ...'; returns 0 (all passed) or 1.
proc yaqa::char::main {argv} {
    if {![llength $argv]} {
        usage
        yaqa::util::fail "missing subcommand (liberty, verilog, check, kit, bench)"
    }
    if {[lindex $argv 0] in {-h --help help}} {
        usage
        return 0
    }
    set sub [lindex $argv 0]
    set rest [lrange $argv 1 end]
    if {"--help" in $rest} {
        usage
        return 0
    }
    switch -- $sub {
        liberty { return [cmd_liberty $rest] }
        verilog { return [cmd_verilog $rest] }
        check   { return [cmd_check $rest] }
        kit     { return [cmd_kit $rest] }
        bench   { return [cmd_bench $rest] }
        default { yaqa::util::fail "unknown char subcommand '$sub' (liberty, verilog, check, kit, bench)" }
    }
}

# cmd_liberty -- 'yaqa char liberty [--corner typ|slow|all] [--kit-cell
# NAME] [--procs N]'.
proc yaqa::char::cmd_liberty {argv} {
    lassign [yaqa::util::parse_opts $argv {corner all kit-cell "" procs ""}] o w
    if {[llength $w]} { yaqa::util::fail "unexpected argument(s): [join $w]" }
    pool::set_procs [dict get $o procs]
    set corners [cells::corners [dict get $o corner]]
    if {[dict get $o kit-cell] ne ""} {
        return [run::kit_liberty [dict get $o kit-cell] $corners]
    }
    return [run::liberty $corners]
}

# cmd_verilog -- 'yaqa char verilog': each cell's model from the typ Liberty.
proc yaqa::char::cmd_verilog {argv} {
    if {[llength $argv]} { yaqa::util::fail "unexpected argument(s): [join $argv]" }
    return [run::models]
}

# cmd_check -- 'yaqa char check [--reuse DIR] [--procs N]': the CI gate
# (check::main).
proc yaqa::char::cmd_check {argv} {
    lassign [yaqa::util::parse_opts $argv {reuse "" procs ""}] o w
    if {[llength $w]} { yaqa::util::fail "unexpected argument(s): [join $w]" }
    pool::set_procs [dict get $o procs]
    return [check::main $o]
}

# cmd_kit -- 'yaqa char kit [--corner typ|slow|all] [--set full|ci]
# [--write FILE] [--procs N]': the kit comparison (compare::main).
proc yaqa::char::cmd_kit {argv} {
    lassign [yaqa::util::parse_opts $argv {corner all set full write "" procs ""}] o w
    if {[llength $w]} { yaqa::util::fail "unexpected argument(s): [join $w]" }
    pool::set_procs [dict get $o procs]
    return [compare::main $o]
}

# cmd_bench -- 'yaqa char bench [--corner C] [--write FILE]': the
# benchmark (cost::main). It runs 1 and then 2 ngspice processes, so it
# takes no --procs.
proc yaqa::char::cmd_bench {argv} {
    lassign [yaqa::util::parse_opts $argv {corner typ write ""}] o w
    if {[llength $w]} { yaqa::util::fail "unexpected argument(s): [join $w]" }
    return [cost::main $o]
}
