# charkit.test -- the characterizer proved on the kit's own cells
# (yaqa char kit, yaqa char liberty --kit-cell) and its sequential parts.
#
#   * unit cases (fast): the searches' least passing value, the roles and
#     passive states of a flip-flop read from the kit's logic, the runt
#     pulse of overlapping edges, the comparison's statistics and pooling,
#     and the band gate on made-up comparisons: each band's edge just
#     inside and just past on each side, for a ratio and a difference, each
#     other term of the verdict (a figure missing, zero on one side, none
#     compared, a timing_sense differing), one corner failing alone, one
#     cell failing alone;
#   * bad input: an unknown kit cell, the kit's Liberty folder missing, a
#     band garbled (exit 2, never a pass);
#   * the gate: 'yaqa char kit --corner all --set ci' characterizes the
#     cells of char.kit.ci (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_dfrbp_1 and
#     the three-input sg13g2_o21ai_1) from the kit's CDL at typ and slow,
#     compares them with the kit's Liberty group by group and holds each
#     entry type's median, pooled and each cell's, to its
#     band (one case a type, so that a type that misses is listed on its
#     own); planted faults in the engine (patches in tests/patches) must
#     fail it. These cases share a
#     simulation cache ($YAQA_SIMCACHE, a folder of this run): the planted
#     faults change only what is made of the simulations, so their copies
#     read the logs of the first run instead of simulating again.

package require yaqa::char

namespace eval yt::kit {
    # the simulation cache of this run, and the first run's result
    variable cache ""
    variable first ""
}

# yt::kit::run -- 'yaqa char kit --corner all --set ci' on REPO (default
# the checkout) with this run's simulation cache.
proc yt::kit::run {{repo ""}} {
    variable cache
    if {$cache eq ""} {
        set cache [file join [yt::rundir] simcache]
        file mkdir $cache
    }
    set ::env(YAQA_SIMCACHE) $cache
    try {
        if {$repo eq ""} {
            return [yt::yaqa char kit --corner all --set ci]
        }
        return [yt::yaqa -repo $repo char kit --corner all --set ci]
    } finally {
        unset ::env(YAQA_SIMCACHE)
    }
}

# yt::kit::first -- the checkout's comparison, run once in a run of the suite.
proc yt::kit::first {} {
    variable first
    if {$first eq ""} { set first [run] }
    return $first
}

# yt::kit::types -- the entry types of the comparison.
proc yt::kit::types {} {
    return [dict keys $yaqa::char::kit::types]
}

# yt::kit::rows -- made-up pooled rows: every type at its band's middle
# with 10 figures, nothing missing; CHANGES is a dict type -> dict of keys
# to set (median, missing, zero, n).
proc yt::kit::rows {{changes {}}} {
    set out {}
    foreach {type measure} $yaqa::char::kit::types {
        lassign [yaqa::spec::get char.kit.band.$type] lo hi
        set r [dict create type $type measure $measure n 10 least $lo median [expr {($lo + $hi) / 2.0}] \
                   greatest $hi missing 0 extra 0 zero 0 bothzero 0 values {}]
        if {[dict exists $changes $type]} { set r [dict merge $r [dict get $changes $type]] }
        lappend out $r
    }
    return $out
}

# yt::kit::res -- a made-up kit_compare result: corners typ and slow with
# the pooled rows of yt::kit::rows (TYP and SLOW the changes of each) and
# senses {n 5 differ 0 missing 0} unless SENSE changes them.
proc yt::kit::res {{typ {}} {slow {}} {sense {}}} {
    set sv [dict merge {n 5 differ 0 missing 0} $sense]
    return [dict create typ [dict create pooled [rows $typ] cells {} senses [dict create c $sv]] \
                slow [dict create pooled [rows $slow] cells {} senses [dict create c {n 5 differ 0 missing 0}]]]
}

# yt::kit::verdict -- the ok of verdict NAME among kit_verdicts' list.
proc yt::kit::verdict {vs name} {
    foreach v $vs {
        if {[lindex $v 0] eq $name} { return [lindex $v 1] }
    }
    error "no verdict $name"
}

# yt::kit::failing -- the names of the failing verdicts.
proc yt::kit::failing {vs} {
    return [lmap v $vs { if {[lindex $v 1]} continue; lindex $v 0 }]
}

# ---- unit cases ---------------------------------------------------------------------

case char-kit-spread "the comparison's least, median and greatest on unequal inputs in both orders, odd and even counts" {
    foreach l {{3 -1 2} {2 -1 3} {-1 2 3}} {
        yt::char::expect "spread of $l" [yaqa::char::kit::spread $l] {-1 2 3}
    }
    foreach l {{4 1 3 2} {1 2 3 4} {4 3 2 1}} {
        yt::char::expect "spread of $l" [yaqa::char::kit::spread $l] {1 2.5 4}
    }
    yt::char::expect "median of one" [yaqa::char::kit::median {0.7}] 0.7
    # pooling: the values of two cells joined, the counts summed
    set a [list [dict create type cell_rise measure ratio n 2 least 1 median 1.5 greatest 2 missing 1 extra 0 zero 0 bothzero 0 values {1 2}]]
    set b [list [dict create type cell_rise measure ratio n 1 least 9 median 9 greatest 9 missing 0 extra 2 zero 1 bothzero 0 values {9}]]
    foreach sets [list [list $a $b] [list $b $a]] {
        set m [lindex [yaqa::char::kit::merge $sets] 0]
        yt::char::expect "pooled type" [dict get $m type] cell_rise
        foreach {k v} {n 3 least 1 median 2 greatest 9 missing 1 extra 2 zero 1} {
            yt::char::expect "pooled $k" [dict get $m $k] $v
        }
    }
}

case char-kit-band-edges "the band gate: a ratio's and a difference's median just inside each end passes, just past each end fails; a figure missing, one zero on one side, none compared or a timing_sense differing fails; a single corner's single type fails alone, and a single cell's while the pool passes" {
    set vs [yaqa::char::compare::verdicts [yt::kit::res]]
    if {[llength [yt::kit::failing $vs]]} { error "the band's middle fails: [yt::kit::failing $vs]" }
    foreach type {cell_fall setup_rising} {
        lassign [yaqa::spec::get char.kit.band.$type] lo hi
        set eps [expr {$type eq "cell_fall" ? 0.001 : 0.1}]
        foreach {m ok} [list [expr {$lo + $eps}] 1 [expr {$hi - $eps}] 1 $lo 1 $hi 1 [expr {$lo - $eps}] 0 [expr {$hi + $eps}] 0] {
            # on the slow corner only: typ stays at the middle
            set vs [yaqa::char::compare::verdicts [yt::kit::res {} [dict create $type [dict create median $m]]]]
            yt::char::expect "slow $type median $m" [yt::kit::verdict $vs "slow $type"] $ok
            yt::char::expect "typ $type at the middle" [yt::kit::verdict $vs "typ $type"] 1
            set want [expr {$ok ? {} : [list "slow $type"]}]
            yt::char::expect "failing verdicts with slow $type at $m" [yt::kit::failing $vs] $want
        }
    }
    foreach {change name} {
        {leakage {missing 1}} {typ leakage}
        {rise_power {zero 1}} {typ rise_power}
        {hold_rising {n 0 median -}} {typ hold_rising}
    } {
        set vs [yaqa::char::compare::verdicts [yt::kit::res $change]]
        yt::char::expect "failing with $change" [yt::kit::failing $vs] [list $name]
    }
    # a single cell out of its band while the pool stays inside: that
    # cell's verdict alone fails; a cell without figures of a type has none
    set res [yt::kit::res]
    set cellrows [yt::kit::rows [dict create cell_rise {median 0.85}]]
    set none [yt::kit::rows [dict create cell_rise {n 0 median -}]]
    dict set res typ cells [dict create cellA $none cellB $cellrows]
    set vs [yaqa::char::compare::verdicts $res]
    yt::char::expect "failing with cellB's cell_rise out" [yt::kit::failing $vs] [list "typ cell_rise cellB"]
    if {[llength [lsearch -all -index 0 $vs "typ cell_rise cellA"]]} { error "a verdict for a cell without cell_rise figures" }
    if {![llength [lsearch -all -index 0 $vs "typ cell_fall cellA"]]} { error "no verdict of cellA's cell_fall" }
    foreach sense {{differ 1} {missing 1} {n 0}} {
        set vs [yaqa::char::compare::verdicts [yt::kit::res {} {} $sense]]
        yt::char::expect "failing with sense $sense" [yt::kit::failing $vs] [list "typ timing_sense"]
    }
}

case char-search-least "the searches: the least passing value within the tolerance above the criterion, never below it, for criteria across the bracket; a bracket whose ends do not pass and fail is an error" {
    set tol [yaqa::spec::num char.search.tol]
    # a made-up probe: passes above X0 with a margin that falls towards it,
    # fails below it with no margin (the output no longer changes)
    proc ::yt::kit::build {s x tag} { return [dict create tag $tag x $x] }
    proc ::yt::kit::judge {s res ref} {
        set x [dict get $res x]
        set x0 [dict get $s x0]
        if {$x <= $x0} { return [list "" ""] }
        return [list [expr {min(0.05, $x - $x0)}] 1.0]
    }
    proc ::yt::kit::runner {probes round} {
        set out {}
        foreach p $probes { dict set out [dict get $p tag] [dict create x [dict get $p x]] }
        return $out
    }
    set ss {}
    set k 0
    foreach x0 {-0.9 -0.2131 0 0.0004 0.3337 0.95} {
        dict set ss s$k [dict create fail -1.0 pass 1.0 x0 $x0]
        incr k
    }
    set found [yaqa::char::search::run $ss yt::kit::build yt::kit::judge yt::kit::runner]
    dict for {id s} $ss {
        set v [dict get $found $id value]
        set x0 [dict get $s x0]
        if {$v <= $x0} { error "$id: found $v, at or below the criterion $x0 (the fail side)" }
        if {$v - $x0 > $tol} { error "$id: found $v, more than $tol above the criterion $x0" }
        if {[dict get $found $id rounds] > [yaqa::spec::num char.search.steps]} { error "$id: [dict get $found $id rounds] rounds" }
    }
    # a pass end that fails, a fail end that passes
    yt::char::raises {yaqa::char::search::run [dict create b [dict create fail -1.0 pass -0.5 x0 0]] yt::kit::build yt::kit::judge yt::kit::runner} {pass end .* does not pass}
    yt::char::raises {yaqa::char::search::run [dict create b [dict create fail 0.5 pass 1.0 x0 0]] yt::kit::build yt::kit::judge yt::kit::runner} {fail end .* passes}
}

case char-seq-roles "a flip-flop's roles from its logic: sg13g2_dfrbp_1 (the kit's Liberty), a falling clock, a preset; its passive states like the kit's (CLK 6, D 6, RESET_B 4)" {
    set rec [yaqa::char::kit::describe sg13g2_dfrbp_1 [yaqa::spec::corner typ]]
    set r [yaqa::char::seq::roles $rec]
    foreach {k v} {clock CLK edge rise data D} { yt::char::expect "dfrbp_1 $k" [dict get $r $k] $v }
    yt::char::expect "dfrbp_1 async" [dict get $r async] {RESET_B {assert 0 kind clear to 0}}
    yt::char::expect "dfrbp_1 outputs" [dict get $r outs] {Q 1 Q_N 0}
    foreach {p n} {CLK 6 D 6 RESET_B 4} {
        yt::char::expect "passive states of $p" [llength [yaqa::char::seq::passive_states $rec $r $p]] $n
    }
    # CLK rising with D = 1 and Q = 0 captures: only its fall is passive
    foreach st [yaqa::char::seq::passive_states $rec $r CLK] {
        lassign $st v q edges
        set capture [expr {[dict get $v RESET_B] && [dict get $v D] != $q}]
        yt::char::expect "CLK edges in [list $v] Q=$q" [llength $edges] [expr {$capture ? 1 : 2}]
    }
    set neg [dict merge $rec [dict create ff [dict create state {IQ IQN} clocked_on !CLK next_state D clear "" preset !SET_B] \
                                  inputs {CLK D SET_B}]]
    set r2 [yaqa::char::seq::roles $neg]
    yt::char::expect "falling clock" [dict get $r2 edge] fall
    yt::char::expect "preset" [dict get $r2 async] {SET_B {assert 0 kind preset to 1}}
    yt::char::raises {yaqa::char::seq::roles [dict merge $rec [dict create ff [dict create state {IQ IQN} clocked_on CLK next_state {D^IQ} clear "" preset ""]]]} {reads the state}
}

case char-seq-runt "overlapping edges make a runt pulse: a high pulse narrower than its edges stays below the rail, a wide one reaches it; a low pulse likewise from above" {
    set shape {rise {{-1.0 0.0} {-0.5 0.2} {0.0 0.5} {0.5 0.8} {1.0 1.0}} fall {{-1.0 0.0} {-0.5 0.2} {0.0 0.5} {0.5 0.8} {1.0 1.0}}}
    foreach {v0 d1 d2} {0 rise fall 1 fall rise} {
        foreach {w full} {0.2 0 3.0 1} {
            set pts [yaqa::char::probe::wave $shape $v0 [list [list 2.0 $d1 1.0 1] [list [expr {2.0 + $w}] $d2 1.0 1]]]
            set vals [lmap p $pts {lindex $p 1}]
            set peak [expr {$v0 ? [tcl::mathfunc::min {*}$vals] : [tcl::mathfunc::max {*}$vals]}]
            set reach [expr {$v0 ? 1.0 - $peak : $peak}]
            if {$full && $reach < 0.999} { error "a $w ns pulse from $v0 reaches only $reach of the swing" }
            if {!$full && ($reach > 0.7 || $reach < 0.5)} { error "a $w ns pulse from $v0 reaches $reach of the swing, expected a runt above its 50 % point" }
            if {[lindex $vals 0] != $v0 || [lindex $vals end] != $v0} { error "the pulse from $v0 does not start and end at $v0" }
        }
    }
    # an edge in the wrong direction, or one before t = 0
    yt::char::raises {yaqa::char::probe::wave $shape 0 {{2.0 fall 1.0 1}}} {fall edge}
    yt::char::raises {yaqa::char::probe::wave $shape 0 {{0.5 rise 1.0 1}}} {before t = 0}
}

# ---- bad input ---------------------------------------------------------------------

case char-kit-bad-input "yaqa char kit and --kit-cell: an unknown kit cell, an unknown --set, the kit's Liberty folder missing, a band garbled: bad input (exit 2)" {
    yt::fails [yt::yaqa char liberty --kit-cell nokit_cell --corner typ] {nokit_cell} 2
    yt::fails [yt::yaqa char kit --corner typ --set most] {unknown --set 'most'} 2
    set repo [yt::copy]
    set p [file join $repo spec kit.spec]
    set t [yaqa::util::slurp $p]
    yaqa::util::spit $p [string map {libs.ref/sg13g2_stdcell/lib libs.ref/sg13g2_stdcell/nolib} $t]
    yt::fails [yt::yaqa -repo $repo char kit --corner typ] {not found|missing|no such} 2
    yaqa::util::spit $p $t
    set p [file join $repo spec char.spec]
    set t [yaqa::util::slurp $p]
    regsub {value char.kit.band.leakage\s+\{0.7 1.4\}} $t {value char.kit.band.leakage {0.7}} t2
    if {$t2 eq $t} { error "the band of leakage was not found in the copy's spec" }
    yaqa::util::spit $p $t2
    yt::fails [yt::yaqa -repo $repo char kit --corner typ] {char.kit.band.leakage} 2
}

# ---- the gate on the kit's cells -------------------------------------------------

case char-kit-run "yaqa char kit --corner all --set ci: the cells of char.kit.ci (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_dfrbp_1, sg13g2_o21ai_1) characterized from the kit's CDL at typ and slow and compared with the kit's Liberty; a verdict for every entry type at both corners" {
    set r [yt::kit::first]
    if {[dict get $r rc] ni {0 1}} { error "yaqa char kit did not run to its verdicts (exit [dict get $r rc]):\n[yt::tail [dict get $r out]]" }
    foreach corner {typ slow} {
        foreach type [concat [yt::kit::types] timing_sense] {
            if {![regexp -line "^\\s*(PASS|FAIL) $corner $type: " [dict get $r out]]} { error "no verdict for $corner $type" }
        }
    }
    puts "     [join [lsearch -all -inline -regexp [split [dict get $r out] \n] {^\s*(PASS|FAIL) (typ|slow) }] "\n     "]"
}

foreach type [concat [dict keys $yaqa::char::kit::types] timing_sense] {
    case char-kit-band-$type "the kit comparison: $type within its band at typ and slow, pooled over the cells of char.kit.ci and for each cell that has it (spec char.kit.band.$type)" [list apply {{type} {
        set r [yt::kit::first]
        yt::lines $r [list "^\\s*PASS typ $type: " "^\\s*PASS slow $type: "]
        set bad [regexp -all -inline -line "^\\s*FAIL (?:typ|slow) $type\\M.*\$" [dict get $r out]]
        if {[llength $bad]} { error "[llength $bad] verdicts of $type fail:\n[join $bad \n]" }
    }} $type]
}

case char-kit-halved "planted: the Liberty writer halves every cell_rise table (tests/patches/char-kit-halved.patch): the kit comparison fails cell_rise at both corners, pooled and each cell (cell_fall and the transitions still pass)" {
    set repo [yt::copy]
    yt::patch $repo char-kit-halved.patch
    set r [yt::kit::run $repo]
    yt::fails $r {FAIL typ cell_rise: .*OUTSIDE} 1
    yt::lines $r {{^\s*FAIL slow cell_rise: .*OUTSIDE} {^\s*PASS typ cell_fall: } {^\s*PASS slow rise_transition: }}
}

case char-kit-setup-hold-swapped "planted: the sequential engine writes its setup searches as hold and its hold searches as setup (tests/patches/char-kit-setup-hold-swapped.patch): the kit comparison fails both at both corners" {
    set repo [yt::copy]
    yt::patch $repo char-kit-setup-hold-swapped.patch
    set r [yt::kit::run $repo]
    yt::fails $r {FAIL typ setup_rising: .*OUTSIDE} 1
    yt::lines $r {{^\s*FAIL typ hold_rising: .*OUTSIDE} {^\s*FAIL slow setup_rising: .*OUTSIDE} {^\s*FAIL slow hold_rising: .*OUTSIDE} {^\s*PASS typ cell_rise: }}
}

case char-kit-power-swapped "planted: the Liberty writer swaps rise_power and fall_power in every internal_power group (tests/patches/char-kit-power-swapped.patch): the kit comparison fails both at both corners" {
    set repo [yt::copy]
    yt::patch $repo char-kit-power-swapped.patch
    set r [yt::kit::run $repo]
    yt::fails $r {FAIL typ rise_power: } 1
    yt::lines $r {{^\s*FAIL typ fall_power: } {^\s*FAIL slow rise_power: } {^\s*FAIL slow fall_power: } {^\s*PASS typ cell_rise: }}
}

case char-kit-delay-swapped "planted: the Liberty writer swaps cell_rise and cell_fall in every timing group (tests/patches/char-kit-delay-swapped.patch): the kit comparison fails cell_rise and cell_fall for a cell at both corners (the pooled medians can stay in their bands: the kit's NAND and flip-flop bear the swap in opposite ways)" {
    set repo [yt::copy]
    yt::patch $repo char-kit-delay-swapped.patch
    set r [yt::kit::run $repo]
    yt::fails $r {FAIL typ cell_rise sg13g2_nand2_1: .*OUTSIDE} 1
    yt::lines $r {{^\s*FAIL typ cell_fall sg13g2_nand2_1: .*OUTSIDE} {^\s*FAIL slow cell_rise sg13g2_nand2_1: .*OUTSIDE}
        {^\s*FAIL slow cell_fall sg13g2_nand2_1: .*OUTSIDE} {^\s*PASS typ setup_rising: }}
}

case char-kit-leak-supply "planted: a state's leakage counts the supply alone, not the inputs held at 1 (tests/patches/char-kit-leak-supply.patch): the kit comparison fails sg13g2_o21ai_1's leakage at typ (its output-low states' leakage is mostly its inputs' gate leakage: 41.8 against the kit's 162.4 pW at A1&A2&B1)" {
    set repo [yt::copy]
    yt::patch $repo char-kit-leak-supply.patch
    set r [yt::kit::run $repo]
    yt::fails $r {FAIL typ leakage sg13g2_o21ai_1: .*OUTSIDE} 1
    yt::lines $r {{^\s*PASS typ cell_rise: } {^\s*PASS typ rise_power: }}
}
