# cost.tcl -- yaqa::char::cost: 'yaqa char bench', what a cell's Liberty
# costs: the kit cells that stand for the library's cells
# (char.bench.library) characterized with char.bench.procs ngspice
# processes, what each ran and spent (yaqa::char::pool's tally), and the
# projection for the library on 2 cores against the goal char.bench.goal.
# It reports; it does not judge.
#
#   main        'yaqa char bench': the runs, the table and the projection
#   projection  the library's cost from the stand-ins' walls
#   Cores       the processors this process may run on

namespace eval yaqa::char::cost {}

# main -- 'yaqa char bench [--corner C] [--write FILE]': the cost of a
# cell's Liberty. Each kit cell that stands for a cell of the library
# (char.bench.library) is characterized at one corner (typ) with
# char.bench.procs ngspice processes at a time, into a run folder of its
# own and without the simulation cache; per cell: ngspice runs
# (processes), transients and operating points, CPU seconds (the ngspice
# processes') and wall seconds, and for a flip-flop the share of its tables
# and of its constraint searches. Then the projection for the library at
# its corners, against the goal char.bench.goal. A benchmark: it reports,
# it does not judge; with --write the report is also written to FILE.
# O: the parsed options (dict corner write).
proc yaqa::char::cost::main {o} {
    set corner [yaqa::spec::corner [dict get $o corner]]
    set lib [yaqa::spec::get char.bench.library]
    set names [lmap n [dict values $lib] { if {[info exists seen($n)]} continue; set seen($n) 1; set n }]
    foreach n $names { yaqa::char::kit::describe $n $corner }
    yaqa::util::need_tool ngspice
    set np [yaqa::spec::num char.bench.procs]
    set saved [expr {[info exists ::env(YAQA_SIMCACHE)] ? $::env(YAQA_SIMCACHE) : ""}]
    set ::env(YAQA_SIMCACHE) ""
    set dir [yaqa::util::rundir char bench]
    set rep [yaqa::util::report_open $dir "yaqa char bench --corner [dict get $corner name]"]
    set L [list "# yaqa char bench: the cost of characterizing each kit cell of char.bench.library at [dict get $corner name], $np ngspice processes at a time, one thread each." \
               "# Run: yaqa char bench --corner [dict get $corner name], [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [yaqa::char::run::tree], on [Cores] cores." ""]
    lappend L [format "%-16s %5s %6s %10s %5s %9s %9s" cell procs runs transients ops "cpu (s)" "wall (s)"]
    set cost {}
    set yaqa::char::pool::nprocs $np
    foreach n $names {
        yaqa::char::pool::tally 1
        array unset yaqa::char::seq::costs
        set t0 [clock milliseconds]
        set sub [file join $dir ${n}_$np]
        file mkdir $sub
        yaqa::char::run::kit_libs [list $n] [list $corner] $sub
        set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        set t [yaqa::char::pool::tally]
        dict set cost $n [dict merge $t [dict create wall $wall]]
        lappend L [format "%-16s %5d %6d %10d %5d %9.1f %9.1f" $n $np [dict get $t runs] \
                       [dict get $t transients] [dict get $t ops] [dict get $t cpu] $wall]
        foreach part {tables searches} {
            if {[info exists yaqa::char::seq::costs($n,$part)]} {
                lassign $yaqa::char::seq::costs($n,$part) tr cpu wl
                lappend L [format "%-16s %5s %6s %10d %5s %9.1f %9.1f" "  $part" "" "" $tr "" $cpu $wl]
            }
        }
    }
    set yaqa::char::pool::nprocs ""
    set ::env(YAQA_SIMCACHE) $saved
    lassign [projection $lib $cost] proj lines
    set ncorner [llength [yaqa::spec::get corner.names]]
    set goal [yaqa::spec::num char.bench.goal]
    lappend L "" "Projection for the library on 2 cores ($np ngspice processes), each cell at its stand-in's wall (char.bench.library):" {*}$lines \
        "  $ncorner corners x [format %.1f [expr {$proj / $ncorner}]] s = [format %.0f $proj] s." \
        "Goal (spec char.bench.goal): [format %.0f $goal] s. [expr {$proj <= $goal ? "Met" : [format "Missed by %.0f s (%.1f times the goal)" [expr {$proj - $goal}] [expr {$proj / $goal}]]}]."
    set text [join $L \n]
    set rep [yaqa::util::report_note $rep $text]
    # a benchmark: it ran, it does not judge the figures it reports
    set rep [yaqa::util::report_check $rep "benchmark ran" 1 "each stand-in characterized with $np processes; projection [format %.0f $proj] s against the goal [format %.0f $goal] s"]
    if {[dict get $o write] ne ""} {
        yaqa::util::spit [dict get $o write] "$text\n"
        set rep [yaqa::util::report_note $rep "wrote [dict get $o write]"]
    }
    puts $text
    return [yaqa::util::report_close $rep]
}

# projection -- {seconds lines}: the library LIB's cost (pairs of a cell
# and its stand-in) at every corner of corner.names, each cell at the wall
# seconds of its stand-in in COST (dict stand-in -> {wall ...}), and one
# line a stand-in naming the cells it stands for. A stand-in without a
# cost is an error.
proc yaqa::char::cost::projection {lib cost} {
    set ncorner [llength [yaqa::spec::get corner.names]]
    set by {}
    dict for {cell n} $lib {
        if {![dict exists $cost $n wall]} { error "projection: no cost of $n, the stand-in of $cell" }
        dict lappend by $n $cell
    }
    set sum 0.0
    set lines {}
    dict for {n cells} $by {
        set w [dict get $cost $n wall]
        set sum [expr {$sum + [llength $cells] * $w}]
        lappend lines [format "  %-16s %6.1f s x %d (%s) = %7.1f s" $n $w [llength $cells] [join $cells ", "] [expr {[llength $cells] * $w}]]
    }
    return [list [expr {$ncorner * $sum}] $lines]
}

# Cores -- the number of processors this process may run on (Linux:
# the Cpus_allowed_list of /proc/self/status), or "?".
proc yaqa::char::cost::Cores {} {
    if {[catch {
        set f [open /proc/self/status]
        set text [read $f]
        close $f
    }]} { return ? }
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)} $text -> list]} { return ? }
    set n 0
    foreach part [split $list ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> a b]} { incr n [expr {$b - $a + 1}] } else { incr n }
    }
    return $n
}
