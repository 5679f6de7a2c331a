#!/usr/bin/env tclsh
# run.tcl -- yaqa's test runner.
#
#   tclsh tests/run.tcl ?GLOB ...?
#
# Sources tests/*.test (sorted); each file declares cases with
#     case ID DESCRIPTION BODY
# A case passes when BODY returns without error. Cases whose ID is listed on
# UNMET.md as `case:ID` are known misses: their failure is printed and counted
# apart, and does not fail the run; a listed case that passes fails the run
# (UNMET.md must then be brought up to date). Every case runs with its own run
# folder ($YAQA_RUNS = runs/tests/ID). Before the closing line, the ten cases
# that took longest, with their seconds. Closing line: 'N passed, N failed'.

set here [file normalize [file dirname [info script]]]
set top  [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $top tcl]]
package require yaqa::util

namespace eval yt {
    variable top
    variable cases {}
    variable current ""
}
set yt::top $top

# case -- declare a test case.
proc case {id desc body} {
    if {[dict exists $yt::cases $id]} { error "case $id declared twice" }
    dict set yt::cases $id [list $desc $body [info script]]
}

# yt::yaqa -- run bin/yaqa (of REPO, default the checkout) with ARGS;
# returns a dict {rc out}. Output is also kept in the case's run folder.
# With -cd, it runs in REPO's top folder, as a user there types a command
# line with relative paths (yaqa drc lib/). A 'yaqa char liberty|check|kit'
# run is given CI's number of ngspice processes (--procs, spec
# char.procs.ci) unless ARGS give --procs or --help.
proc yt::yaqa {args} {
    set repo $yt::top
    set cd 0
    while {[lindex $args 0] in {-repo -cd}} {
        if {[lindex $args 0] eq "-cd"} {
            set cd 1
            set args [lrange $args 1 end]
        } else {
            set repo [lindex $args 1]
            set args [lrange $args 2 end]
        }
    }
    if {[lindex $args 0] eq "char" && [lindex $args 1] in {liberty check kit}
        && "--procs" ni $args && "--help" ni $args} {
        lappend args --procs [yt::procs]
    }
    set log [file join [yt::rundir] yaqa-[clock clicks].out]
    set here [pwd]
    if {$cd} { cd $repo }
    try {
        exec tclsh [file join $repo bin yaqa] {*}$args >& $log
        set rc 0
    } trap CHILDSTATUS {- o} {
        set rc [lindex [dict get $o -errorcode] 2]
    } finally {
        cd $here
    }
    set f [open $log]; set out [read $f]; close $f
    return [dict create rc $rc out $out]
}

# yt::procs -- CI's number of ngspice processes at a time (spec
# char.procs.ci), which the suite's yaqa char runs and its own ngspice
# runs use.
proc yt::procs {} {
    package require yaqa::spec
    return [yaqa::spec::get char.procs.ci]
}

# yt::rundir -- the current case's own run folder.
proc yt::rundir {} {
    return $::env(YAQA_RUNS)
}

# yt::copy -- a copy of the repository's sources (no .git, no runs) in the
# case's run folder; returns its path.
proc yt::copy {} {
    set dst [file join [yt::rundir] repo]
    file delete -force $dst
    file mkdir $dst
    foreach f [glob -directory $yt::top -nocomplain * .ci] {
        if {[file tail $f] in {runs .git}} continue
        file copy $f $dst
    }
    return $dst
}

# yt::patch -- apply tests/patches/NAME to a copy (patch -p1); error if it
# does not apply cleanly.
proc yt::patch {repo name} {
    set p [file join $yt::top tests patches $name]
    if {![file exists $p]} { error "no such patch: $name" }
    exec patch -p1 --batch --forward -d $repo -i $p
}

# yt::pass -- assert that a yaqa run exited 0.
proc yt::pass {res {what ""}} {
    if {[dict get $res rc] != 0} {
        error "expected a pass$what, got exit [dict get $res rc]:\n[yt::tail [dict get $res out]]"
    }
}

# yt::fails -- assert that a yaqa run exited non-zero (rc 1 for a missed
# check, rc 2 for bad input: CODE limits it) and its output matches PATTERN.
proc yt::fails {res pattern {code {1 2}}} {
    set rc [dict get $res rc]
    if {$rc == 0} {
        error "expected a failure matching '$pattern', got exit 0:\n[yt::tail [dict get $res out]]"
    }
    if {$rc ni $code} {
        error "expected exit in {$code}, got $rc:\n[yt::tail [dict get $res out]]"
    }
    if {![regexp -nocase -- $pattern [dict get $res out]]} {
        error "failed (exit $rc), but output lacks '$pattern':\n[yt::tail [dict get $res out]]"
    }
}

# yt::cells -- the yq cells of the checkout (lib/CELL/CELL.mag), each once.
proc yt::cells {} {
    return [yaqa::util::cells]
}

# yt::lines -- assert that the output of a yaqa run holds a line matching
# each pattern of PATTERNS.
proc yt::lines {res patterns} {
    foreach pat $patterns {
        if {![regexp -line -- $pat [dict get $res out]]} {
            error "output lacks '$pat':\n[yt::tail [dict get $res out]]"
        }
    }
}

# yt::tail -- the last lines of a text, for messages.
proc yt::tail {text {n 25}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$n-1}] end] \n]
}

# yt::known_misses -- the case IDs that UNMET.md lists as failing.
proc yt::known_misses {} {
    set f [file join $yt::top UNMET.md]
    if {![file exists $f]} { return {} }
    set fh [open $f]; set t [read $fh]; close $fh
    return [regexp -all -inline -- {case:[A-Za-z0-9_.-]+} $t]
}

# ---- main -------------------------------------------------------------------
set patterns $argv
if {![llength $patterns]} { set patterns * }
foreach f [lsort [glob -nocomplain -directory $here *.test]] {
    source $f
}
set misses [lmap m [yt::known_misses] {string range $m 5 end}]
set passed 0; set failed 0; set missed 0; set fails {}
set times {}
set t0 [clock seconds]
dict for {id rec} $yt::cases {
    set run 0
    foreach p $patterns { if {[string match $p $id]} { set run 1 } }
    if {!$run} continue
    lassign $rec desc body file
    set ::env(YAQA_RUNS) [file join $top runs tests $id]
    file delete -force $::env(YAQA_RUNS)
    file mkdir $::env(YAQA_RUNS)
    # forget where earlier cases found programs: a case may change PATH
    array unset ::auto_execs
    # the characterizer's pool in this process (cases that call it) runs
    # CI's number of ngspice processes, whatever an earlier case set
    if {[namespace exists ::yaqa::char::pool]} { yaqa::char::pool::set_procs [yt::procs] }
    set t [clock seconds]
    set ok [expr {[catch {apply [list {} $body]} msg] == 0}]
    set dt [expr {[clock seconds] - $t}]
    lappend times [list $id $dt]
    set listed [expr {$id in $misses}]
    if {$ok && !$listed} {
        incr passed
        puts "PASS $id ($dt s): $desc"
    } elseif {!$ok && $listed} {
        incr missed
        puts "MISS $id ($dt s): $desc -- known miss, listed on UNMET.md"
        puts "     [string map [list \n "\n     "] [yt::tail $msg 8]]"
    } elseif {$ok && $listed} {
        incr failed
        lappend fails $id
        puts "FAIL $id ($dt s): $desc -- passes but is listed on UNMET.md as failing"
    } else {
        incr failed
        lappend fails $id
        puts "FAIL $id ($dt s): $desc"
        puts "     [string map [list \n "\n     "] $msg]"
    }
    flush stdout
}
puts ""
puts "known misses (listed on UNMET.md, not counted as failed): $missed"
if {[llength $fails]} { puts "failed: [join $fails {, }]" }
puts "wall time: [expr {[clock seconds] - $t0}] s"
puts "the ten cases that took longest: [join [lmap r [lrange [lsort -integer -decreasing -index 1 $times] 0 9] {string cat [lindex $r 0] " (" [lindex $r 1] " s)"}] {, }]"
if {$passed + $failed == 0} {
    puts "0 passed, 1 failed"
    puts "no test case ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
