# search.test -- the constraint searches (char/search.tcl) and what the
# sequential engine (char/seq.tcl) hands them: tables searched from their
# neighbours' results, shared reference probes, the floor of a pulse width,
# two asynchronous pins, scan flip-flops' data pins, and the benchmark's
# projection (char/cost.tcl). No ngspice: the probes here are made up
# (yt::search::judge), the engine's own are exercised by the kit comparison
# and the char-check cases.

namespace eval yt::search {}

# yt::search::build -- a made-up probe: the search's criterion x0 and the
# offset x; counts the probes built.
proc yt::search::build {s x tag} {
    incr ::yt::search::built
    return [dict create tag $tag x $x x0 [dict get $s x0]]
}

# yt::search::judge -- the made-up criterion: a delay of 1 ns from 0.1 ns
# above x0 up, pushing out smoothly below that to 1.2 ns at x0 and on
# beyond (the output still changes, late), and no crossing at all 30 ps
# below x0; the margin against 1.2 times the reference, the delay of a
# probe judged with REF "" (the reference probes lie in the settled part).
proc yt::search::judge {s res ref} {
    set x [dict get $res x]
    set x0 [dict get $res x0]
    if {$x < $x0 - 0.03} { return [list "" ""] }
    if {$x >= $x0 + 0.1} {
        set d 1.0
    } elseif {$x >= $x0} {
        set d [expr {1.0 + 0.2 * pow(($x0 + 0.1 - $x) / 0.1, 2)}]
    } else {
        set d [expr {1.2 + 5.0 * ($x0 - $x)}]
    }
    if {$ref eq ""} { set ref $d }
    return [list [expr {1.2 * $ref - $d}] $d]
}

# yt::search::runner -- every probe's result is its own dict.
proc yt::search::runner {probes round} {
    set out {}
    foreach p $probes { dict set out [dict get $p tag] $p }
    return $out
}

# yt::search::table -- searches of one 4 x 4 family F over the constraint
# slews with criteria from the command prefix X0 (called with i j), the
# whole bracket +-2 ns, one reference a column.
proc yt::search::table {f x0} {
    set ss {}
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            dict set ss $f.$i.$j [dict create family $f i $i j $j fail -2.0 pass 2.0 \
                refkey $f.$j refx 2.0 x0 [{*}$x0 $i $j]]
        }
    }
    return $ss
}

proc yt::search::smooth {i j} { return [expr {0.1 + 0.12 * $i - 0.04 * $j + 0.003 * $i * $j}] }
proc yt::search::rough {i j} { return [expr {0.1 + 0.15 * $i * $i - 0.2 * $j + 0.01 * (($i + $j) % 2)}] }

# yt::search::check -- each result of FOUND within char.search.tol above its
# search's criterion in SS, never at or below it.
proc yt::search::check {ss found} {
    set tol [yaqa::spec::num char.search.tol]
    dict for {id s} $ss {
        set v [dict get $found $id value]
        set x0 [dict get $s x0]
        if {$v <= $x0} { error "$id: found $v, at or below the criterion $x0" }
        if {$v - $x0 > $tol + 1e-12} { error "$id: found $v, more than $tol above the criterion $x0" }
    }
}

case search-table "a table searched from its first point's whole bracket and its neighbours' predictions: every point within the tolerance above its criterion, fewer probes than sixteen whole searches, one reference probe a column; a rough table whose predictions miss steps outwards and still finds every point" {
    foreach x0 {yt::search::smooth yt::search::rough} {
        set ss [yt::search::table T $x0]
        set ::yt::search::built 0
        set found [yaqa::char::search::run $ss yt::search::build yt::search::judge yt::search::runner refs]
        yt::search::check $ss $found
        yt::char::expect "$x0: references" [lsort [dict keys $refs]] {T.0 T.1 T.2 T.3}
        yt::char::expect "$x0: whole starts" [llength [lmap {id f} $found {if {[dict get $f start] ne "whole"} continue; set id}]] 1
        set whole [dict create W [dict create fail -2.0 pass 2.0 x0 [{*}$x0 3 3]]]
        set ::yt::search::built 0
        set one [yaqa::char::search::run $whole yt::search::build yt::search::judge yt::search::runner]
        puts "     $x0: [llength [dict keys $found]] searches, probes [expr {[tcl::mathop::+ {*}[lmap {id f} $found {dict get $f probes}]] + 4}] with the references; one whole search [dict get $one W probes]"
        if {$x0 eq "yt::search::smooth" && [tcl::mathop::+ {*}[lmap {id f} $found {dict get $f probes}]] + 4 >= 16 * [dict get $one W probes]} {
            error "the table took as many probes as sixteen whole searches"
        }
    }
}

case search-seed "a point's prediction: the plane of its three neighbours, the same increment as the two before it on its row or column, the one before it; waiting while a direct neighbour is open; the whole bracket for the first point" {
    set ss [yt::search::table T yt::search::smooth]
    # the index of a family's points, as run builds it
    array set ::yaqa::char::search::index {}
    array unset ::yaqa::char::search::index
    dict for {id s} $ss { set ::yaqa::char::search::index(T,[dict get $s i],[dict get $s j]) $id }
    yt::char::expect "first point" [yaqa::char::search::Seed $ss {} T.0.0] {}
    yt::char::expect "waits" [yaqa::char::search::Seed $ss {} T.1.0] wait
    yt::char::expect "waits for (i, j-1)" [yaqa::char::search::Seed $ss {T.0.1 0.2 T.0.0 0.1} T.1.1] wait
    lassign [yaqa::char::search::Seed $ss {T.0.0 0.1} T.1.0] v w
    yt::char::expect "near" [list $v $w] [list 0.1 [yaqa::spec::num char.search.seed_near]]
    lassign [yaqa::char::search::Seed $ss {T.0.0 0.1 T.1.0 0.25} T.2.0] v w
    yt::char::expect "line" [list [format %.6g $v] $w] [list 0.4 [yaqa::spec::num char.search.seed_line]]
    lassign [yaqa::char::search::Seed $ss {T.0.0 0.1 T.1.0 0.25 T.0.1 0.05} T.1.1] v w
    yt::char::expect "plane" [list [format %.6g $v] $w] [list 0.2 [yaqa::spec::num char.search.seed_plane]]
    # a point of a one-index table (a pulse width)
    array unset ::yaqa::char::search::index
    set ps [dict create P.0 [dict create family P i 0 j "" fail 0.0 pass 1.0] P.1 [dict create family P i 1 j "" fail 0.0 pass 1.0]]
    set ::yaqa::char::search::index(P,0,) P.0
    set ::yaqa::char::search::index(P,1,) P.1
    yt::char::expect "pulse: waits" [yaqa::char::search::Seed $ps {} P.1] wait
    yt::char::expect "pulse: near" [lindex [yaqa::char::search::Seed $ps {P.0 0.3} P.1] 0] 0.3
}

case search-least "the least passing value whatever the order of the probes: two passes in either order leave the lesser as the pass end, two fails the greater as the fail end; a pass above the pass end and a fail below the fail end change nothing" {
    set s0 [dict create a "" fa "" b "" fb "" last "" pass {}]
    foreach {x1 x2} {0.3 0.2 0.2 0.3} {
        set s [yaqa::char::search::update [yaqa::char::search::update $s0 $x1 0.01] $x2 0.02]
        yt::char::expect "passes $x1 then $x2" [dict get $s b] 0.2
    }
    foreach {x1 x2} {-0.3 -0.2 -0.2 -0.3} {
        set s [yaqa::char::search::update [yaqa::char::search::update $s0 $x1 ""] $x2 ""]
        yt::char::expect "fails $x1 then $x2" [dict get $s a] -0.2
    }
    set s [yaqa::char::search::update [yaqa::char::search::update $s0 0.0 ""] 0.4 0.05]
    set s1 [yaqa::char::search::update $s 0.5 0.06]
    yt::char::expect "pass above b" [dict get $s1 b] 0.4
    set s1 [yaqa::char::search::update $s -0.1 ""]
    yt::char::expect "fail below a" [dict get $s1 a] 0.0
}

case search-tolerance "a search stops when its bracket is char.search.tol wide and not before: a bracket just inside the tolerance is done, one just past it is not (its pass end's margin above char.search.margin_tol); a pass end's margin just inside char.search.margin_tol stops it, just past does not; the rounds char.search.steps after the first stop it, one fewer does not" {
    set tol [yaqa::spec::num char.search.tol]
    set mt [yaqa::spec::num char.search.margin_tol]
    set steps [yaqa::spec::num char.search.steps]
    set base [dict create a 0.0 fa "" b "" fb 0.01 last a floored 0 lo -1.0 rounds 1]
    yt::char::expect "inside the tolerance" [yaqa::char::search::done [dict replace $base b [expr {0.999 * $tol}]]] 1
    yt::char::expect "past the tolerance" [yaqa::char::search::done [dict replace $base b [expr {1.001 * $tol}]]] 0
    set m [dict replace $base b 0.1 last b]
    yt::char::expect "margin inside" [yaqa::char::search::done [dict replace $m fb [expr {0.999 * $mt}]]] 1
    yt::char::expect "margin past" [yaqa::char::search::done [dict replace $m fb [expr {1.001 * $mt}]]] 0
    yt::char::expect "rounds past" [yaqa::char::search::done [dict replace $base b 0.5 rounds [expr {$steps + 1}]]] 1
    yt::char::expect "rounds inside" [yaqa::char::search::done [dict replace $base b 0.5 rounds $steps]] 0
}

case search-ends "a whole bracket whose pass end fails, or whose fail end passes, is an error; a predicted bracket that misses steps outwards but never past the whole bracket, and a criterion past the whole pass end is an error; a reference probe that does not pass is an error" {
    yt::char::raises {yaqa::char::search::run [dict create b [dict create fail -1.0 pass -0.5 x0 0]] yt::search::build yt::search::judge yt::search::runner} {pass end .* does not pass}
    yt::char::raises {yaqa::char::search::run [dict create b [dict create fail 0.5 pass 1.0 x0 0]] yt::search::build yt::search::judge yt::search::runner} {fail end .* passes}
    # a table whose last point's criterion lies past its whole pass end
    set ss [yt::search::table T yt::search::smooth]
    dict set ss T.3.3 x0 2.5
    yt::char::raises {yaqa::char::search::run $ss yt::search::build yt::search::judge yt::search::runner} {T.3.3: .*pass end .* does not pass}
    # a reference probe at an offset that fails
    set ss [yt::search::table T yt::search::smooth]
    dict set ss T.0.2 refx -1.0
    dict set ss T.0.2 x0 0.0
    yt::char::raises {yaqa::char::search::run $ss yt::search::build yt::search::judge yt::search::runner} {reference probe .* does not pass}
}

case search-floor "a pulse width's floor: a cell limit just below the floor gives the floor, just above it the limit (within the tolerance); a floor past the whole pass end is probed alone and is the result when it passes, an error when it fails; the engine's floors are char.seq.mpw_swing of a linear ramp's full swing" {
    set tol [yaqa::spec::num char.search.tol]
    foreach {x0 want} {0.499 0.5 0.501 limit} {
        set ss [dict create P.0 [dict create family P i 0 j "" fail 0.005 pass 1.5 floor 0.5 refkey P refx 1.5 x0 $x0]]
        set found [yaqa::char::search::run $ss yt::search::build yt::search::judge yt::search::runner]
        set v [dict get $found P.0 value]
        if {$want eq "limit"} {
            if {$v <= $x0 || $v - $x0 > $tol} { error "limit $x0 above the floor: found $v" }
        } else {
            yt::char::expect "limit $x0 below the floor" $v $want
        }
    }
    set ss [dict create P.0 [dict create family P i 0 j "" fail 0.005 pass 1.5 floor 2.0 refkey P refx 3.0 x0 0.3]]
    set ::yt::search::built 0
    set found [yaqa::char::search::run $ss yt::search::build yt::search::judge yt::search::runner]
    yt::char::expect "floor past the pass end" [dict get $found P.0 value] 2.0
    yt::char::expect "probed alone" [dict get $found P.0 probes] 1
    yt::char::expect "with its reference" $::yt::search::built 2
    dict set ss P.0 x0 2.1
    yt::char::raises {yaqa::char::search::run $ss yt::search::build yt::search::judge yt::search::runner} {pass end \(2.0 ns\) does not pass}
    # the engine's pulse-width searches
    set rec [yaqa::char::kit::describe sg13g2_dfrbp_1 [yaqa::spec::corner typ]]
    set ss [yaqa::char::seq::searches $rec [yaqa::char::seq::roles $rec]]
    set swing [expr {[yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo]}]
    foreach id {mpw.CLK.rise.1.q0 mpw.RESET_B.fall.3} {
        set s [dict get $ss $id]
        yt::char::expect "$id floor" [format %.6g [dict get $s floor]] \
            [format %.6g [expr {[yaqa::spec::num char.seq.mpw_swing] * [dict get $s slew_c] / $swing}]]
    }
    if {[dict exists $ss setup.D.rise.0.0 floor]} { error "a setup search has a floor" }
}

case search-mpw-greater "a clock pulse's table takes the greater of its two captures on unequal inputs in both orders, the floor included" {
    foreach {a b} {0.852 0.861 0.861 0.852} {
        set g [yaqa::char::seq::Groups [dict create mpw.CLK.rise.1.q0 [dict create value $a] mpw.CLK.rise.1.q1 [dict create value $b]]]
        yt::char::expect "($a, $b)" [dict get $g {mpw CLK} rise 1] 0.861
    }
}

case search-async-both "two asynchronous pins: both asserted force the state clear_preset_var1 and _var2 give (H and L: state 1, L and H: 0), one asserted its own; IQ and IQN alike (H H) is refused; sg13g2_sdfbbp_1's roles, reachable states and searches (recovery and removal of both pins)" {
    set rec [yaqa::char::kit::describe sg13g2_sdfbbp_1 [yaqa::spec::corner typ]]
    set r [yaqa::char::seq::roles $rec]
    yt::char::expect "both" [dict get $r both] 1
    yt::char::expect "reset alone" [yaqa::char::seq::forced $r {RESET_B 0 SET_B 1}] 0
    yt::char::expect "set alone" [yaqa::char::seq::forced $r {RESET_B 1 SET_B 0}] 1
    yt::char::expect "both asserted" [yaqa::char::seq::forced $r {RESET_B 0 SET_B 0}] 1
    yt::char::expect "none" [yaqa::char::seq::forced $r {RESET_B 1 SET_B 1}] ""
    yt::char::expect "reachable 0 under both" [yaqa::char::seq::reachable $r {RESET_B 0 SET_B 0} 0] 0
    yt::char::expect "reachable 1 under both" [yaqa::char::seq::reachable $r {RESET_B 0 SET_B 0} 1] 1
    set lh [dict replace $rec ff [dict replace [dict get $rec ff] clear_preset_var1 L clear_preset_var2 H]]
    yt::char::expect "L H" [dict get [yaqa::char::seq::roles $lh] both] 0
    set hh [dict replace $rec ff [dict replace [dict get $rec ff] clear_preset_var2 H]]
    yt::char::raises {yaqa::char::seq::roles $hh} {not a state}
    # SET_B asserting while RESET_B holds the state at 0 changes it: not passive
    yt::char::expect "SET_B under RESET_B" [yaqa::char::seq::passive_edge $r SET_B 0 {CLK 1 D 0 RESET_B 0 SCD 0 SCE 0} 0] 0
    yt::char::expect "SET_B alone, state 1" [yaqa::char::seq::passive_edge $r SET_B 0 {CLK 1 D 0 RESET_B 1 SCD 0 SCE 0} 1] 1
    set ss [yaqa::char::seq::searches $rec $r]
    foreach k {recovery.RESET_B.rise.0.0 removal.SET_B.rise.3.3 mpw.SET_B.fall.0 setup.SCE.fall.2.1 hold.SCD.rise.0.0} {
        if {![dict exists $ss $k]} { error "no search $k" }
    }
}

case search-scan "a scan flip-flop (sg13g2_sdfrbp_1) is read, its test_cell group passed over; SCE, which steers the next state both ways, is searched in its first steering state; a latch is still refused; a passive state leaves out the data pins another one deselects (D under SCE 1, SCD under SCE 0), as the kit writes sg13g2_sdfrbp_1's CLK groups, and sg13g2_dfrbp_1's states are as many as before" {
    set corner [yaqa::spec::corner typ]
    set rec [yaqa::char::kit::describe sg13g2_sdfrbp_1 $corner]
    set r [yaqa::char::seq::roles $rec]
    yt::char::expect "data" [dict get $r data] {D SCD SCE}
    yt::char::expect "SCE steered by" [yaqa::char::seq::steer $r SCE] {D 0 SCD 1}
    yt::char::expect "D steered by" [yaqa::char::seq::steer $r D] {SCD 0 SCE 0}
    yt::char::raises {yaqa::char::kit::describe sg13g2_dlhq_1 $corner} {latch}
    set clk [yaqa::char::seq::passive_states $rec $r CLK]
    foreach st $clk {
        lassign $st v q edges wv
        if {[dict get $v SCE] && [dict exists $wv D]} { error "CLK state $wv names D under SCE 1" }
        if {![dict get $v SCE] && [dict exists $wv SCD]} { error "CLK state $wv names SCD under SCE 0" }
        if {![dict exists $wv SCE]} { error "CLK state $wv leaves out SCE" }
    }
    yt::char::expect "CLK states" [llength $clk] 12
    set kit [yaqa::char::kit::describe sg13g2_dfrbp_1 $corner]
    set rk [yaqa::char::seq::roles $kit]
    foreach {p n} {CLK 6 D 6 RESET_B 4} {
        yt::char::expect "sg13g2_dfrbp_1 $p states" [llength [yaqa::char::seq::passive_states $kit $rk $p]] $n
    }
}

case search-projection "the benchmark's projection: each cell of the library at its stand-in's wall, at every corner; a stand-in without a cost is an error" {
    set lib {a X b X c Y}
    set ncorner [llength [yaqa::spec::get corner.names]]
    lassign [yaqa::char::cost::projection $lib {X {wall 10.0} Y {wall 3.5}}] s lines
    yt::char::expect "projection" $s [expr {$ncorner * 23.5}]
    yt::char::expect "lines" [llength $lines] 2
    yt::char::raises {yaqa::char::cost::projection $lib {X {wall 10.0}}} {no cost of Y}
    # every stand-in of the specification is a kit cell the engine reads
    foreach n [lsort -unique [dict values [yaqa::spec::get char.bench.library]]] {
        yaqa::char::kit::describe $n [yaqa::spec::corner typ]
    }
}

case search-share "probes shared out into decks by their weight: the heaviest first, each to the lightest deck with room; no deck over its share of the count; every probe once; a probe with more edges or a longer run weighs more" {
    proc ::yt::search::probe {edges stop} {
        set es {}
        for {set k 0} {$k < $edges} {incr k} { lappend es [list [expr {1.0 + $k}] [expr {$k % 2 ? "fall" : "rise"}] 0.1 1] }
        return [dict create sources [dict create A [list 0 $es]] stop $stop step 0.2]
    }
    set w4 [yaqa::char::probe::Weight [yt::search::probe 4 3.0]]
    set w5 [yaqa::char::probe::Weight [yt::search::probe 5 3.0]]
    set w4l [yaqa::char::probe::Weight [yt::search::probe 4 30.0]]
    if {!($w5 > $w4 && $w4l > $w4)} { error "weights $w4, $w5 (one edge more), $w4l (longer)" }
    # one heavy probe and six light ones in two decks: the heavy alone with
    # the fewest light ones the count allows, in either order of the list
    foreach order {first last} {
        set ps [lrepeat 6 [yt::search::probe 2 3.0]]
        if {$order eq "first"} { set ps [linsert $ps 0 [yt::search::probe 40 3.0]] } else { lappend ps [yt::search::probe 40 3.0] }
        set sh [yaqa::char::probe::Share $ps 2]
        set heavy [expr {$order eq "first" ? 0 : 6}]
        set withh [lsearch -inline [lmap part $sh {expr {$heavy in $part ? $part : ""}}] ?*]
        yt::char::expect "heavy $order: probes with it (itself and the two the other deck has no room for)" [llength $withh] 3
        yt::char::expect "heavy $order: every probe once" [lsort -integer [concat {*}$sh]] {0 1 2 3 4 5 6}
        foreach part $sh { if {[llength $part] > 4} { error "a deck of [llength $part] probes, over its share of 4" } }
    }
}
