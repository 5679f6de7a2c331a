# search.tcl -- yaqa::char::search: the least passing value of many
# searches at once. Each search has an offset x (a setup time, a pulse
# width ...) that passes when large and fails when small; a probe at x gives
# a margin m (positive: passes; zero, negative or none: fails). All open
# searches take one probe a round (two in the round they start) and their
# probes run together (one set of ngspice decks a round), so a table's
# sixteen searches cost as many ngspice start-ups as their rounds.
#
# The searches of one table (a family: one kind, pin, edge ...) are points
# of a smooth surface over its index values, so each point's search starts
# from its neighbours' results (see Seed): the table's first point (i = 0,
# j = 0) searches its whole bracket {fail pass}; every other point waits for
# the points before it in i and in j and searches a narrow bracket around
# what they predict, stepping outwards (doubling) while its ends are both on
# one side, never past the whole bracket. A search's margin is measured
# against a reference (the delay with ample margin): one reference probe at
# the offset refx serves every search of the same refkey, and that
# reference must pass. Inside its bracket a search probes regula falsi with
# the Illinois change where both ends have a margin, else the midpoint; it
# stops when its bracket is char.search.tol wide, when its pass end's margin
# is within char.search.margin_tol, or after char.search.steps rounds. Its
# result is the pass end: the least x that was seen to pass.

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

# update -- a search's state S after a probe at X with margin M: a pass
# below the pass end b (or the first pass) becomes b, a fail above the fail
# end a and below b (or the first fail below b) becomes a; a passing point
# is also kept in the list pass. Inside a bracket, with the Illinois change,
# the margin of the end kept twice running is halved. Returns the new
# state.
proc yaqa::char::search::update {s x m} {
    set inside [expr {[dict get $s a] ne "" && [dict get $s b] ne ""}]
    if {$m ne "" && $m > 0} {
        dict lappend s pass [list $x $m]
        if {[dict get $s b] ne "" && $x >= [dict get $s b]} { return $s }
        dict set s b $x
        dict set s fb $m
        if {$inside && [dict get $s last] eq "b" && [dict get $s fa] ne ""} {
            dict set s fa [expr {[dict get $s fa] / 2.0}]
        }
        dict set s last b
    } else {
        if {[dict get $s b] ne "" && $x >= [dict get $s b]} { return $s }
        if {[dict get $s a] ne "" && $x <= [dict get $s a]} { return $s }
        dict set s a $x
        dict set s fa $m
        if {$inside && [dict get $s last] eq "a"} {
            dict set s fb [expr {[dict get $s fb] / 2.0}]
        }
        dict set s last a
    }
    return $s
}

# bracketed -- has search state S a fail end below its pass end?
proc yaqa::char::search::bracketed {s} {
    return [expr {[dict get $s a] ne "" && [dict get $s b] ne ""}]
}

# done -- has search S converged (its bracket char.search.tol wide, or its
# pass end's margin within char.search.margin_tol of the criterion, or its
# floor passed) or used its rounds (char.search.steps after its first)?
proc yaqa::char::search::done {s} {
    if {[dict get $s rounds] > [yaqa::spec::num char.search.steps]} { return 1 }
    # a floor that passes is the result
    if {[dict get $s floored] && [dict get $s b] ne "" && [dict get $s b] <= [dict get $s lo]} { return 1 }
    if {![bracketed $s]} { return 0 }
    return [expr {[dict get $s b] - [dict get $s a] <= [yaqa::spec::num char.search.tol]
                  || ([dict get $s last] eq "b" && [dict get $s fb] <= [yaqa::spec::num char.search.margin_tol])}]
}

# step -- the next point of a search state S whose ends are on one side:
# below its pass end, or above its fail end, by its step (doubled at each
# use), never past the whole bracket {lo hi}. Returns {x state}; an error
# naming ID when the whole bracket's end has been probed and is on the
# wrong side.
proc yaqa::char::search::step {id s} {
    set d [dict get $s step]
    dict set s step [expr {2.0 * $d}]
    if {[dict get $s b] eq ""} {
        if {[dict get $s a] >= [dict get $s hi]} {
            error "search $id: the bracket's pass end ([dict get $s hi] ns) does not pass"
        }
        return [list [expr {min([dict get $s hi], [dict get $s a] + $d)}] $s]
    }
    if {[dict get $s b] <= [dict get $s lo]} {
        error "search $id: the bracket's fail end ([dict get $s lo] ns) passes"
    }
    return [list [expr {max([dict get $s lo], [dict get $s b] - $d)}] $s]
}

# Seed -- how search ID of SEARCHES starts, given the results DONE (id ->
# value) of its family: "wait" while a neighbour it reads is open; {} for
# the whole bracket (a table's first point); else {x w}, the predicted
# value and the half-width of the bracket around it: from the points
# (i-1, j), (i, j-1) and (i-1, j-1), their plane (char.search.seed_plane);
# from the two points before it on its row or column, the same increment
# again (char.search.seed_line); from the one point before it, that point's
# value (char.search.seed_near). A search's neighbours are the searches of
# its family (key family) at the neighbouring indices (keys i and j; j ""
# for a table of one index).
proc yaqa::char::search::Seed {searches done id} {
    set s [dict get $searches $id]
    set i [dict get $s i]
    set j [dict get $s j]
    set f [dict get $s family]
    set at [list $f $i $j]
    set val {}
    foreach {di dj} {-1 0 0 -1 -1 -1 -2 0 0 -2} {
        if {$j eq "" && $dj != 0} continue
        set ii [expr {$i + $di}]
        set jj [expr {$j eq "" ? "" : $j + $dj}]
        if {$ii < 0 || ($jj ne "" && $jj < 0)} continue
        set nid [Find $searches $f $ii $jj]
        if {$nid eq ""} continue
        if {![dict exists $done $nid]} {
            # only the direct neighbours are waited for
            if {($di == -1 && $dj == 0) || ($di == 0 && $dj == -1)} { return wait }
            continue
        }
        dict set val $di,$dj [dict get $done $nid]
    }
    if {[dict exists $val -1,0] && [dict exists $val 0,-1] && [dict exists $val -1,-1]} {
        return [list [expr {[dict get $val -1,0] + [dict get $val 0,-1] - [dict get $val -1,-1]}] \
                    [yaqa::spec::num char.search.seed_plane]]
    }
    foreach {a b} {-1,0 -2,0 0,-1 0,-2} {
        if {[dict exists $val $a] && [dict exists $val $b]} {
            return [list [expr {2.0 * [dict get $val $a] - [dict get $val $b]}] [yaqa::spec::num char.search.seed_line]]
        }
    }
    foreach a {-1,0 0,-1} {
        if {[dict exists $val $a]} { return [list [dict get $val $a] [yaqa::spec::num char.search.seed_near]] }
    }
    return {}
}

# Find -- the id of the search of family F at indices I, J, or "".
proc yaqa::char::search::Find {searches f i j} {
    variable index
    if {![info exists index($f,$i,$j)]} { return "" }
    return $index($f,$i,$j)
}

# Start -- the state of search S (id ID) at its start from its SEED (see
# Seed), and the points its first round probes: {state {x ...}}. A search
# with a floor (key floor, above its fail end) searches nothing below it:
# the floor is its bracket's low end, and a floor that passes is its result
# (the least offset that passes and is not below the floor); a prediction
# below the floor probes the floor alone, as does a floor at or past the
# pass end (which then becomes the pass end: a floor there that fails is
# the error of a pass end that does not pass).
proc yaqa::char::search::Start {id s seed} {
    set lo [dict get $s fail]
    set hi [dict get $s pass]
    set floored 0
    if {[dict exists $s floor] && [dict get $s floor] ne "" && [dict get $s floor] > $lo} {
        set lo [dict get $s floor]
        set floored 1
        if {$lo >= $hi} {
            # the floor at or past the pass end: it alone is probed, and must pass
            set hi $lo
        }
    }
    if {[llength $seed]} {
        lassign $seed v w
        if {$floored && ($v + $w <= $lo || $lo >= $hi)} {
            # predicted below the floor: the floor alone
            set xs [list $lo]
        } else {
            # a prediction near or past an end of the whole bracket is moved inside it
            set v [expr {min($hi - $w, max($lo + $w, $v))}]
            set xs [list [expr {max($lo, $v - $w)}] [expr {min($hi, $v + $w)}]]
            if {[lindex $xs 0] >= [lindex $xs 1]} { set xs [list $lo $hi] }
        }
        set d [expr {2.0 * $w}]
    } elseif {$lo >= $hi} {
        set xs [list $lo]
        set d 0.0
    } else {
        set xs [list $lo $hi]
        set d [expr {$hi - $lo}]
    }
    set st [dict create lo $lo hi $hi floored $floored a "" fa "" b "" fb "" last "" step $d pass {} n 0 rounds 0 \
                trace {} start [expr {[llength $seed] ? [format %.5g [lindex $seed 0]] : "whole"}]]
    return [list $st $xs]
}

# run -- run the SEARCHES (dict id -> search dict with keys fail and pass,
# the whole bracket's ends; family, i, j, its place in its table; refkey and
# refx, its reference probe; optionally floor, see Start) with the command
# prefixes BUILD (called with
# the search, x and a probe tag: returns a probe) and JUDGE (called with the
# search, the probe's results and the reference: returns {m figure}, the
# margin and, with the reference "", the figure that serves as reference;
# a search whose refkey is "" has no reference probe and is judged with the
# reference "").
# RUNNER is a command prefix called with a list of probes and a round
# number that returns dict tag -> results. Returns dict id -> {value x
# rounds n probes k bracket {a b} start s trace {{round x margin} ...}};
# the variable REFSVAR, when named, gets dict refkey -> reference. A
# search without the keys family, i, j is a table of its own (its whole
# bracket), one without refkey has no reference probe. A reference probe
# that does not pass is an error naming its search, as is a search whose
# whole bracket's pass end fails or whose fail end passes.
proc yaqa::char::search::run {searches build judge runner {refsVar ""}} {
    variable index
    array unset index
    if {$refsVar ne ""} { upvar 1 $refsVar ref }
    set refs {}
    dict for {id s} $searches {
        foreach {k v} [list family $id i 0 j "" refkey "" refx ""] {
            if {![dict exists $s $k]} { dict set s $k $v }
        }
        dict set searches $id $s
        set index([dict get $s family],[dict get $s i],[dict get $s j]) $id
        if {[dict get $s refkey] ne "" && ![dict exists $refs [dict get $s refkey]]} {
            dict set refs [dict get $s refkey] $id
        }
    }
    set ref {}
    set state {}
    set done {}
    set round 0
    while 1 {
        set probes {}
        set asked {}
        if {$round == 0} {
            set k 0
            dict for {rk id} $refs {
                set s [dict get $searches $id]
                lappend probes [{*}$build $s [dict get $s refx] ref$k]
                incr k
            }
        }
        dict for {id s} $searches {
            if {[dict exists $done $id]} continue
            if {![dict exists $state $id]} {
                set seed [Seed $searches [dict get $done] $id]
                if {$seed eq "wait"} continue
                lassign [Start $id $s $seed] st xs
                dict set state $id $st
            } elseif {![bracketed [dict get $state $id]]} {
                lassign [step $id [dict get $state $id]] x st
                dict set state $id $st
                set xs [list $x]
            } else {
                set xs [list [next [dict get $state $id]]]
            }
            set k 0
            foreach x $xs {
                lappend probes [{*}$build $s $x $id.r$round.$k]
                dict lappend asked $id [list $x $id.r$round.$k]
                incr k
            }
        }
        if {![llength $probes]} break
        set res [{*}$runner $probes $round]
        if {$round == 0} {
            set k 0
            dict for {rk id} $refs {
                lassign [{*}$judge [dict get $searches $id] [dict get $res ref$k] ""] m fig
                if {$m eq "" || $m <= 0} {
                    error "search $id: its reference probe ([dict get $searches $id refx] ns) does not pass"
                }
                dict set ref $rk $fig
                incr k
            }
        }
        dict for {id xts} $asked {
            set s [dict get $searches $id]
            set st [dict get $state $id]
            foreach xt $xts {
                lassign $xt x tag
                set rk [dict get $s refkey]
                lassign [{*}$judge $s [dict get $res $tag] [expr {$rk eq "" ? "" : [dict get $ref $rk]}]] m
                set st [update $st $x $m]
                dict lappend st trace [list $round $x $m]
                dict incr st n
            }
            dict incr st rounds
            if {[dict get $st start] eq "whole" && [llength [dict get $st trace]] == 2} {
                # the whole bracket's ends must be on their sides (a floor
                # probed alone that fails is caught by step)
                lassign [dict get $st trace] tl th
                if {[lindex $th 2] eq "" || [lindex $th 2] <= 0} {
                    error "search $id: the bracket's pass end ([dict get $st hi] ns) does not pass"
                }
                if {![dict get $st floored] && [lindex $tl 2] ne "" && [lindex $tl 2] > 0} {
                    error "search $id: the bracket's fail end ([dict get $st lo] ns) passes"
                }
            }
            if {[done $st]} {
                if {[dict get $st b] eq ""} { error "search $id: no offset passed in [dict get $st rounds] rounds" }
                dict set done $id [dict get $st b]
            }
            dict set state $id $st
        }
        incr round
    }
    set out {}
    dict for {id st} $state {
        dict set out $id [dict create value [dict get $st b] rounds [dict get $st rounds] \
                              probes [dict get $st n] bracket [list [dict get $st a] [dict get $st b]] \
                              start [dict get $st start] trace [dict get $st trace]]
    }
    return $out
}
