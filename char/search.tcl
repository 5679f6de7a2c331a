# search.tcl -- yaqa::char::search: the least passing value of many
# searches at once. Each search has an offset x (a setup time, a pulse
# width ...) that passes when large and fails when small; a probe at x gives
# a margin m (positive: passes; zero, negative or none: fails). All open
# searches take one probe a round and their probes run together (one set of
# ngspice decks a round), so a table's sixteen searches cost as many
# ngspice start-ups as one search's rounds.
#
# Round 0 probes both ends of each search's bracket {fail pass}; the pass
# end also gives the reference the margin is measured against. Then each
# round probes a point inside the bracket: regula falsi with the Illinois
# change where both ends have a margin, else halving; a search stops when
# its bracket is char.search.tol wide, when its pass end's margin is within
# char.search.margin_tol, or after char.search.steps rounds. Its result is the pass end: the least x that
# was seen to pass.

namespace eval yaqa::char::search {}

# next -- the next point of search state S (keys a fa b fb): a fails with
# margin fa ("" when it has none), b passes with margin fb > 0. Regula
# falsi where fa is a number (near the criterion, where the output still
# changes but late), kept inside the middle nine tenths; else the midpoint
# (the passing side's margin is nearly flat up to where the output stops
# changing, so it says little of where that is).
proc yaqa::char::search::next {s} {
    dict with s {}
    set w [expr {$b - $a}]
    if {$fa ne "" && $fb != $fa} {
        set x [expr {$b - $fb * $w / double($fb - $fa)}]
        return [expr {min($b - 0.05 * $w, max($a + 0.05 * $w, $x))}]
    }
    return [expr {$a + $w / 2.0}]
}

# update -- a search's state S after a probe at X with margin M: the
# bracket end on X's side moves to X (a passing point is also kept in the
# list pass); with the Illinois change, the margin of the end kept twice
# running is halved. Returns the new state.
proc yaqa::char::search::update {s x m} {
    if {$m ne "" && $m > 0} {
        dict set s b $x
        dict set s fb $m
        dict lappend s pass [list $x $m]
        if {[dict get $s last] eq "b" && [dict get $s fa] ne ""} {
            dict set s fa [expr {[dict get $s fa] / 2.0}]
        }
        dict set s last b
    } else {
        dict set s a $x
        dict set s fa $m
        if {[dict get $s last] eq "a"} {
            dict set s fb [expr {[dict get $s fb] / 2.0}]
        }
        dict set s last a
    }
    return $s
}

# done -- has search S converged (its bracket char.search.tol wide, or its
# pass end's margin within char.search.margin_tol of the criterion) or
# used its rounds (ROUND counts from 1)?
proc yaqa::char::search::done {s round} {
    set last [lindex [dict get $s pass] end 1]
    return [expr {[dict get $s b] - [dict get $s a] <= [yaqa::spec::num char.search.tol]
                  || ([dict get $s last] eq "b" && $last <= [yaqa::spec::num char.search.margin_tol])
                  || $round > [yaqa::spec::num char.search.steps]}]
}

# run -- run the SEARCHES (dict id -> search dict with at least keys fail
# and pass, the bracket's ends) with the command prefixes BUILD (called
# with the search, x and a probe tag: returns a probe) and JUDGE (called
# with the search, the probe's results and the reference: returns {m ref},
# the margin and the figure that serves as reference when this is the pass
# end). RUNNER is a command prefix called with a list of probes and a round
# number that returns dict tag -> results. Returns dict id -> {value x
# rounds n probes k bracket {a b} trace {{round x margin} ...}}. A bracket whose pass end fails or whose
# fail end passes is an error naming the search.
proc yaqa::char::search::run {searches build judge runner} {
    set state {}
    set probes {}
    dict for {id s} $searches {
        lappend probes [{*}$build $s [dict get $s pass] $id.p0] [{*}$build $s [dict get $s fail] $id.f0]
    }
    set res [{*}$runner $probes 0]
    dict for {id s} $searches {
        lassign [{*}$judge $s [dict get $res $id.p0] ""] mb ref
        if {$mb eq "" || $mb <= 0} {
            error "search $id: the bracket's pass end ([dict get $s pass] ns) does not pass"
        }
        lassign [{*}$judge $s [dict get $res $id.f0] $ref] ma
        if {$ma ne "" && $ma > 0} {
            error "search $id: the bracket's fail end ([dict get $s fail] ns) passes"
        }
        dict set state $id [dict create a [dict get $s fail] fa $ma b [dict get $s pass] fb $mb \
                                pass [list [list [dict get $s pass] $mb]] last "" ref $ref n 2 rounds 0]
    }
    set round 1
    while 1 {
        set probes {}
        set open {}
        dict for {id st} $state {
            if {[done $st $round]} continue
            set x [next $st]
            lappend probes [{*}$build [dict get $searches $id] $x $id.r$round]
            dict set open $id $x
        }
        if {![llength $probes]} break
        set res [{*}$runner $probes $round]
        dict for {id x} $open {
            set st [dict get $state $id]
            lassign [{*}$judge [dict get $searches $id] [dict get $res $id.r$round] [dict get $st ref]] m
            set st [update $st $x $m]
            dict lappend st trace [list $round $x $m]
            dict incr st n
            dict set st rounds $round
            dict set state $id $st
        }
        incr round
    }
    set out {}
    dict for {id st} $state {
        dict set out $id [dict create value [dict get $st b] rounds [dict get $st rounds] \
                              probes [dict get $st n] bracket [list [dict get $st a] [dict get $st b]] \
                              trace [expr {[dict exists $st trace] ? [dict get $st trace] : {}}]]
    }
    return $out
}
