# charcomb.test -- the conventions of a combinational cell's Liberty entries
# (yaqa::char::comb, the timing writer of yaqa::char::liberty), each read off
# the kit's Liberty (spec char.power.*, char.lib.timing_default,
# char.lib.power_default):
#
#   * the states of the other inputs that let an arc through, and the state
#     a default group takes (the slowest for timing, the median for power)
#     on unequal inputs in every order;
#   * leakage: every source at a non-zero voltage counted (an input at 1's
#     gate leakage), an input at 0 not;
#   * the table bench: the other inputs tied to the rails;
#   * the Liberty writer: a timing group's 'when' and 'sdf_cond' as the kit
#     writes them, and a library with state groups read by OpenSTA and Yosys;
#   * on the kit comparison's run (tests/charkit.test): sg13g2_o21ai_1's
#     state groups and its default groups judged against their rules, and
#     a planted default that takes the fastest state caught; planted other
#     inputs on sources of their own caught by sg13g2_nand2_1's rise_power
#     against the kit's (each on the comparison's simulation cache).

package require yaqa::char

namespace eval yt::comb {}

# yt::comb::with_spec -- run SCRIPT (in the caller) with the specification
# value NAME set to VALUE, then restore it.
proc yt::comb::with_spec {name value script} {
    yaqa::spec::load
    set old [dict get $yaqa::spec::values $name value]
    dict set yaqa::spec::values $name value $value
    try {
        uplevel 1 $script
    } finally {
        dict set yaqa::spec::values $name value $old
    }
}

# yt::comb::table -- a 7x7 table of the value X (rows of char.slews,
# columns of char.loads), in template TKEY.
proc yt::comb::table {x {tkey char.template}} {
    set rows [lrepeat 7 [lrepeat 7 $x]]
    return [yaqa::char::seq::Table $tkey [yaqa::spec::get char.slews] [yaqa::spec::get char.loads] $rows]
}

# yt::comb::o21ai -- a made-up library dict of a cell like sg13g2_o21ai_1:
# A1 and A2 one group each, B1 a group a state of A1, A2 (01, 10, 11) and
# its default; leakage of every state.
proc yt::comb::o21ai {} {
    set corner [yaqa::spec::corner typ]
    set arcs {}
    set power {}
    set k 1
    foreach {in when sdf} {
        A1 "" ""
        A2 "" ""
        B1 !A1&A2 "(A1 == 1'b0 && A2 == 1'b1)"
        B1 A1&!A2 "(A1 == 1'b1 && A2 == 1'b0)"
        B1 A1&A2 "(A1 == 1'b1 && A2 == 1'b1)"
        B1 "" ""
    } {
        set tabs {}
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            dict set tabs $kind [table [expr {0.1 * $k}]]
        }
        set arc [dict create from $in to Y type combinational sense negative_unate tables $tabs]
        if {$when ne ""} { dict set arc when $when; dict set arc sdf_cond $sdf }
        lappend arcs $arc
        lappend power [dict create pin Y related $in when $when tables [dict create \
            rise_power [table [expr {0.001 * $k}] char.power_template] fall_power [table [expr {0.002 * $k}] char.power_template]]]
        incr k
    }
    set leak {}
    foreach b {000 001 010 011 100 101 110 111} {
        dict set leak [yaqa::char::liberty::when {A1 A2 B1} $b] [expr {80 + $b}]
    }
    set pins [dict create Y [dict create direction output function "!((A1+A2)*B1)" min_capacitance 0.001 max_capacitance 0.3]]
    foreach p {A1 A2 B1} {
        dict set pins $p [yaqa::char::entry::input_pin 0.003 0.0031 {0.0029 0.0035} {0.0028 0.0034}]
    }
    set cell [dict create area 9.072 footprint yqt_o21ai leakage $leak cell_leakage 100 pins $pins arcs $arcs power $power ff {}]
    return [dict create name yqt_typ corner $corner comment "a made-up cell with state groups" cells [dict create yqt_o21ai_1 $cell]]
}

case char-comb-states "the states of the other inputs that let an arc through: sg13g2_o21ai_1's B1 three (A1, A2 at 01, 10, 11), its A1 one, a NAND3's one, an inverter's none; a binate input and one the function does not read are refused" {
    set fn "!((A1+A2)*B1)"
    yt::char::expect "o21ai B1" [yaqa::char::comb::states $fn B1 {A1 A2 B1}] {{A1 0 A2 1} {A1 1 A2 0} {A1 1 A2 1}}
    yt::char::expect "o21ai A1" [yaqa::char::comb::states $fn A1 {A1 A2 B1}] {{A2 0 B1 1}}
    yt::char::expect "o21ai A2" [yaqa::char::comb::states $fn A2 {A1 A2 B1}] {{A1 0 B1 1}}
    yt::char::expect "nand3 B" [yaqa::char::comb::states "!(A*B*C)" B {A B C}] {{A 1 C 1}}
    yt::char::expect "nor3 C" [yaqa::char::comb::states "!(A+B+C)" C {A B C}] {{A 0 B 0}}
    yt::char::expect "inverter" [yaqa::char::comb::states "!A" A {A}] {{}}
    yt::char::expect "bits" [yaqa::char::comb::bits {A1 1 A2 0}] 10
    yt::char::raises {yaqa::char::comb::states "(A^B)" A {A B}} {binate}
    yt::char::raises {yaqa::char::comb::states "!(A)" B {A B}} {does not depend}
}

case char-comb-pick-state "the state a default group takes: the slowest (greatest mean) and the median (of an even count the greater of the middle two), on unequal inputs in every order; states of equal mean give the first; an unknown rule is bad input" {
    # three states, every order
    set three {a 1.0 b 3.0 c 2.0}
    foreach order {{a b c} {a c b} {b a c} {b c a} {c a b} {c b a}} {
        set m [dict create]
        foreach k $order { dict set m $k [dict get $three $k] }
        yt::char::expect "slowest of $m" [yaqa::char::comb::pick_state slowest $m] b
        yt::char::expect "median of $m" [yaqa::char::comb::pick_state median $m] c
    }
    # two, four and five states, both orders
    foreach {m slow med} {
        {a 0.5 b 0.7} b b
        {b 0.7 a 0.5} b b
        {a 4 b 1 c 3 d 2} a c
        {d 2 c 3 b 1 a 4} a c
        {a 5 b 1 c 4 d 2 e 3} a e
        {e 3 d 2 c 4 b 1 a 5} a e
        {only 0.1} only only
    } {
        yt::char::expect "slowest of $m" [yaqa::char::comb::pick_state slowest $m] $slow
        yt::char::expect "median of $m" [yaqa::char::comb::pick_state median $m] $med
    }
    # equal means: the first in the given order
    yt::char::expect "slowest tie" [yaqa::char::comb::pick_state slowest {x 2 y 2 z 1}] x
    yt::char::expect "slowest tie other order" [yaqa::char::comb::pick_state slowest {y 2 x 2 z 1}] y
    yt::char::raises {yaqa::char::comb::pick_state fastest {a 1}} {unknown default-state rule}
    yt::char::raises {yaqa::char::comb::pick_state slowest {}} {no states}
}

case char-comb-leakage "leakage of a state: the supply's current and that of each input at 1 (its gate leakage), never an input's at 0 (char.power.leakage_sources all); 'supply' counts the supply alone; a state of the wrong width is an error" {
    # made-up currents (A): supply 40 pA, each input's source 30 pA, 1.2 V
    set log "LEAK 10 -40e-12 70e-12 -30e-12 -30e-12 1e-7\nLEAK 11 -40e-12 100e-12 -30e-12 -30e-12 1e-7\nLEAK 00 -40e-12 40e-12 -30e-12 -30e-12 1.2\nLEAK 01 -40e-12 70e-12 -30e-12 -30e-12 1.2\n"
    set r [yaqa::char::comb::leakage_results deck $log {A B} {Y} 1.2]
    foreach {st pw} {00 48 01 84 10 84 11 120} {
        set got [dict get $r $st power]
        if {abs($got - $pw) > 1e-6} { error "state $st: $got pW, expected $pw" }
    }
    yt::char::expect "level of Y at 00" [dict get $r 00 levels Y] 1.2
    yt::comb::with_spec char.power.leakage_sources supply {
        set r [yaqa::char::comb::leakage_results deck $log {A B} {Y} 1.2]
        foreach st {00 01 10 11} {
            if {abs([dict get $r $st power] - 48) > 1e-6} { error "supply alone, state $st: [dict get $r $st power] pW, expected 48" }
        }
    }
    yt::comb::with_spec char.power.leakage_sources both {
        yt::char::raises {yaqa::char::comb::leakage_results deck $log {A B} {Y} 1.2} {char.power.leakage_sources}
    }
    yt::char::raises {yaqa::char::comb::leakage_results deck "LEAK 1 -1e-12 1e-12 0 0 1.2\n" {A B} {Y} 1.2} {not one bit an input}
}

case char-comb-deck-rails "the table bench ties an arc's other inputs to the rails (char.power.side rail: B1 on the supply's node, A1 on the ground's, no source of their own), or holds each by a source of its own (source); a state that does not hold every other input is an error" {
    set dir [file join [yt::rundir] deck]
    file mkdir $dir
    set netlist [file join $dir yqt_o21ai_1.sp]
    yaqa::util::spit $netlist ".SUBCKT yqt_o21ai_1 Y A1 A2 B1 VDD VSS\n.ENDS yqt_o21ai_1\n"
    set rec [dict create name yqt_o21ai_1 netlist $netlist inputs {A1 A2 B1} outputs {Y} functions {Y "!((A1+A2)*B1)"}]
    set shape {rise {{-1.0 0.0} {-0.5 0.2} {0.0 0.5} {0.5 0.8} {1.0 1.0}} fall {{-1.0 0.0} {-0.5 0.2} {0.0 0.5} {0.5 0.8} {1.0 1.0}}}
    set corner [yaqa::spec::corner typ]
    set name [yaqa::char::comb::table_deck $dir $rec $corner A2 Y 0.0966 $shape {A1 0 B1 1}]
    yt::char::expect "deck name" $name table_yqt_o21ai_1_typ_A2_Y_01_0.0966.sp
    set t [yaqa::util::slurp [file join $dir $name]]
    if {![regexp -line {^XDUT out vss in vdd vdd vss yqt_o21ai_1$} $t]} { error "the other inputs are not on the rails:\n[regexp -inline -line {^XDUT.*$} $t]" }
    if {[regexp -line {^VSIDE} $t]} { error "a side source in the rail deck" }
    yt::comb::with_spec char.power.side source {
        set t [yaqa::util::slurp [file join $dir [yaqa::char::comb::table_deck $dir $rec $corner A2 Y 0.0966 $shape {A1 0 B1 1}]]]
    }
    if {![regexp -line {^XDUT out side_A1 in side_B1 vdd vss yqt_o21ai_1$} $t]} { error "source mode: [regexp -inline -line {^XDUT.*$} $t]" }
    foreach l {{VSIDE_A1 side_A1 0 0} {VSIDE_B1 side_B1 0 1.2}} {
        if {![regexp -line "^[string map {. \.} $l]0?$" $t]} { error "source mode lacks '$l'" }
    }
    yt::char::raises {yaqa::char::comb::table_deck $dir $rec $corner A2 Y 0.0966 $shape {A1 0}} {does not hold the other inputs}
    # the jobs: one deck an arc, state and slew (A1, A2 one state, B1 three)
    set rec [dict merge $rec {arcs {{A1 Y} {A2 Y} {B1 Y}}}]
    set jobs [yaqa::char::comb::table_jobs $dir $rec $corner $shape]
    yt::char::expect "decks" [dict size $jobs] [expr {5 * [llength [yaqa::spec::get char.slews]]}]
    foreach b {01 10 11} {
        if {![dict exists $jobs [list table typ yqt_o21ai_1 B1 Y $b 0.0186]]} { error "no deck of B1 in state $b" }
    }
}

case char-comb-when-written "the Liberty writer: a state group's timing has 'sdf_cond' after related_pin and 'when' after timing_type, as the kit writes sg13g2_o21ai_1's; its default group and an arc of one state have neither; the reader keys each group by its when" {
    yt::char::expect "sdf_cond" [yaqa::char::liberty::sdf_cond {A1 A2} 01] "(A1 == 1'b0 && A2 == 1'b1)"
    yt::char::raises {yaqa::char::liberty::sdf_cond {A1 A2} 1} {1 bits}
    set text [yaqa::char::liberty::write [yt::comb::o21ai]]
    # each timing group's statements before its first table
    set groups {}
    set cur ""
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "timing () \{"} { set cur [list $l]; continue }
        if {$cur eq ""} continue
        if {[string match "cell_rise (*" $l]} { lappend groups [join $cur \n]; set cur ""; continue }
        lappend cur $l
    }
    yt::char::expect "timing groups" [llength $groups] 6
    set want {
        {related_pin : "B1";} {sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";} {timing_sense : negative_unate;}
        {timing_type : combinational;} {when : "!A1&A2";}
    }
    set got [lrange [split [lindex $groups 2] \n] 1 end]
    yt::char::expect "B1's first state group" $got [list {*}$want]
    foreach i {0 1 5} {
        if {[string match *when* [lindex $groups $i]] || [string match *sdf_cond* [lindex $groups $i]]} {
            error "group $i has a when or sdf_cond:\n[lindex $groups $i]"
        }
    }
    set tree [yaqa::char::liberty::parse $text]
    set keys [lmap e [yaqa::char::kit::entries $tree yqt_o21ai_1] {
        lassign $e type key
        if {$type ne "cell_rise" || [lindex $key 1] ne "B1" || [lrange $key end-1 end] ne {0.0186 0.001}} continue
        lindex $key 4
    }]
    yt::char::expect "B1 cell_rise groups by when" $keys {when:A1,A2=01 when:A1,A2=10 when:A1,A2=11 0.0186}
}

case char-comb-when-tools "a library with state groups (sdf_cond, when) is read by OpenSTA without a warning, and OpenSTA finds the cell; Yosys's read_liberty -lib reads it without an error or warning and imports the cell" {
    set dir [file join [yt::rundir] tools]
    file mkdir $dir
    set lib [file join $dir yqt_typ.lib]
    yaqa::util::spit $lib [yaqa::char::liberty::write [yt::comb::o21ai]]
    set rep [yaqa::util::report_open $dir "state groups read by the tools"]
    set rep [yaqa::char::check::sta $rep $dir [yaqa::spec::corner typ] $lib {yqt_o21ai_1}]
    if {[dict get $rep fails]} { error "OpenSTA: [join [dict get $rep lines] \n]" }
    set yosys [yaqa::util::need_tool yosys]
    set rc [yaqa::util::run $dir yosys.out $yosys -p "read_liberty -lib [file normalize $lib]; ls"]
    set out [yaqa::util::slurp [file join $dir yosys.out]]
    set bad [regexp -all -inline -line -nocase {^.*\m(error|warning)\M.*$} $out]
    if {$rc != 0 || [llength $bad] || ![regexp -line {^Imported 1 cell types from liberty file} $out]} {
        error "Yosys read_liberty -lib: exit $rc, [join $bad { | }]\n[yt::tail $out]"
    }
}

# ---- on the kit comparison's run --------------------------------------------------

# yt::comb::kitlib -- the Liberty file of CORNER (a name) that the kit
# comparison's first run (yt::kit::first) wrote.
proc yt::comb::kitlib {corner} {
    set r [yt::kit::first]
    if {![regexp {report (\S+)/report\.txt} [dict get $r out] -> dir]} {
        error "the kit comparison's run names no report:\n[yt::tail [dict get $r out]]"
    }
    return [yaqa::util::need_file [file join $dir liberty kit_[dict get [yaqa::spec::corner $corner] lib].lib] "the kit comparison's Liberty"]
}

# yt::comb::judge_defaults -- the state groups and default groups of every
# timing arc of CELL in a Liberty file PATH against their rules: each arc
# with state groups has one a state yaqa::char::comb::states gives and a
# default whose cell delay tables are the slowest state's (greatest mean),
# its transitions that state's, and its rise_power and fall_power the
# median state's. Returns a list of what differs ({} when all holds) and
# the number of arcs with state groups judged.
proc yt::comb::judge_defaults {path cell fn ins} {
    set tree [yaqa::char::liberty::readfile $path]
    set tabs {}
    foreach e [yaqa::char::kit::entries $tree $cell] {
        lassign $e type key v
        if {$type ni {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}} continue
        set w [lsearch -inline -glob $key when:*]
        if {$w eq ""} { set w - }
        dict set tabs [lindex $key 1] $type $w [lrange $key end-1 end] $v
    }
    set bad {}
    set n 0
    dict for {rel kinds} $tabs {
        set states [yaqa::char::comb::states $fn $rel $ins]
        set ws [lsort [lmap w [dict keys [dict get $kinds cell_rise]] {if {$w eq "-"} continue; set w}]]
        if {[llength $states] < 2} {
            if {[llength $ws]} { lappend bad "$rel: one state, yet state groups $ws" }
            continue
        }
        incr n
        if {[llength $ws] != [llength $states]} { lappend bad "$rel: [llength $ws] state groups for [llength $states] states" }
        foreach {delay trans rule} {cell_rise rise_transition max cell_fall fall_transition max rise_power - med fall_power - med} {
            set means {}
            dict for {w t} [dict get $kinds $delay] {
                if {$w eq "-"} continue
                lappend means $w [expr {[tcl::mathop::+ {*}[dict values $t]] / double([dict size $t])}]
            }
            set sorted [lsort -real -stride 2 -index 1 $means]
            set pick [expr {$rule eq "max" ? [lindex $sorted end-1] : [lindex $sorted [expr {2 * ([llength $means] / 4)}]]}]
            foreach kind [list $delay $trans] {
                if {$kind eq "-"} continue
                if {[dict get $kinds $kind -] ne [dict get $kinds $kind $pick]} {
                    lappend bad "$rel $kind: the default group is not the table of state $pick"
                }
            }
        }
    }
    return [list $bad $n]
}

case char-comb-o21ai-groups "the kit comparison's sg13g2_o21ai_1 at typ and slow: B1 has a timing and an internal_power group for each of its three states and a default whose delays and transitions are the slowest state's and whose power is the median state's; A1 and A2 have their default groups alone" {
    foreach corner {typ slow} {
        lassign [yt::comb::judge_defaults [yt::comb::kitlib $corner] sg13g2_o21ai_1 "!((A1+A2)*B1)" {A1 A2 B1}] bad n
        if {[llength $bad]} { error "$corner: [join $bad {; }]" }
        yt::char::expect "$corner arcs with state groups" $n 1
    }
}

case char-comb-default-fastest "planted: the default timing group takes the fastest state, not the slowest (tests/patches/char-comb-default-fastest.patch): sg13g2_o21ai_1 characterized on the copy (the comparison's simulation cache) fails the judge of its default groups" {
    set repo [yt::copy]
    yt::patch $repo char-comb-default-fastest.patch
    set path [yt::comb::kit_liberty sg13g2_o21ai_1 $repo]
    lassign [yt::comb::judge_defaults $path sg13g2_o21ai_1 "!((A1+A2)*B1)" {A1 A2 B1}] bad n
    if {![llength [lsearch -all -regexp $bad {B1 cell_(rise|fall): the default group}]]} {
        error "the planted fastest default was not caught ([llength $bad] differences: $bad)"
    }
    puts "     caught: [join $bad {; }]"
}

case char-comb-settle "a table run's output at the end of its window: within char.settle_tol of its rail (just inside) passes; just past it, having switched, is 'switched but did not settle' (the table deck then runs again with longer windows, yaqa::char::comb::settle); an output that did not switch back is 'did not switch'; either side and either way" {
    set vdd 1.2
    set tol [expr {[yaqa::spec::num char.settle_tol] * $vdd}]
    set r0 [dict create i 0 load 0.108 a1 1e-10 dy1 5e-11 dl1 4e-11 dh1 6e-11 q1 -2e-15 a2 2e-9 dy2 6e-11 dl2 5e-11 dh2 8e-11 q2 2e-15 e1 -1e-14 e2 -5e-14 g1 5e-14 g2 1e-14]
    # an inverting arc: high, low, high
    foreach {v1 v2 want} [list 0 [expr {$vdd - 0.999 * $tol}] ok  0 [expr {$vdd - 1.001 * $tol}] {switched but did not settle} \
                               [expr {0.999 * $tol}] $vdd ok  [expr {1.001 * $tol}] $vdd {switched but did not settle} \
                               0 0.3 {did not switch rail to rail}] {
        set r [dict merge $r0 [dict create v0 $vdd v1 $v1 v2 $v2]]
        if {$want eq "ok"} {
            yt::char::expect "negative_unate, levels $vdd $v1 $v2" [dict get [yaqa::char::comb::derive deck $r $vdd $tol] sense] negative_unate
        } else {
            yt::char::raises {yaqa::char::comb::derive deck $r $vdd $tol} $want
        }
    }
    # a non-inverting arc: low, high, low
    foreach {v1 v2 want} [list $vdd [expr {0.999 * $tol}] ok  $vdd [expr {1.001 * $tol}] {switched but did not settle} \
                               $vdd 0.9 {did not switch rail to rail}] {
        set r [dict merge $r0 [dict create v0 0 v1 $v1 v2 $v2]]
        if {$want eq "ok"} {
            yt::char::expect "positive_unate, levels 0 $v1 $v2" [dict get [yaqa::char::comb::derive deck $r $vdd $tol] sense] positive_unate
        } else {
            yt::char::raises {yaqa::char::comb::derive deck $r $vdd $tol} $want
        }
    }
    yt::char::expect "Unsettled of a made-up unsettled log" [yaqa::char::comb::Unsettled deck "RESULT 0 0.108 1e-10 5e-11 4e-11 6e-11 -2e-15 2e-9 6e-11 5e-11 8e-11 2e-15 1.2 0 1.1 -1e-14 -5e-14 5e-14 1e-14\n" $vdd] 1
}

case char-comb-refused "binate functions and latches stay refused with their message, as bad input (exit 2): sg13g2_xor2_1 and sg13g2_mux2_1 (an input that steers the output both ways) and the latch sg13g2_dlhq_1" {
    foreach {cell pattern} {
        sg13g2_xor2_1 {function '\(A\^B\)' is binate in A \(it steers the output both ways\); the characterizer writes unate arcs only}
        sg13g2_mux2_1 {is binate in S \(it steers the output both ways\)}
        sg13g2_dlhq_1 {cell sg13g2_dlhq_1 has a latch group: latches and state tables are not supported yet}
    } {
        yt::fails [yt::yaqa char liberty --kit-cell $cell --corner typ] $pattern 2
    }
}

# yt::comb::kit_liberty -- 'yaqa char liberty --kit-cell CELL --corner typ'
# on REPO (default the checkout) with the kit comparison's simulation cache;
# the Liberty file it wrote.
proc yt::comb::kit_liberty {cell {repo ""}} {
    yt::kit::first
    set ::env(YAQA_SIMCACHE) $yt::kit::cache
    try {
        if {$repo eq ""} {
            set r [yt::yaqa char liberty --kit-cell $cell --corner typ]
        } else {
            set r [yt::yaqa -repo $repo char liberty --kit-cell $cell --corner typ]
        }
    } finally {
        unset ::env(YAQA_SIMCACHE)
    }
    yt::pass $r " of the characterization of $cell"
    if {![regexp {wrote (\S+\.lib)} [dict get $r out] -> path]} { error "no Liberty written:\n[yt::tail [dict get $r out]]" }
    return $path
}

# yt::comb::medians -- the comparison's median of each entry type TYPES of
# CELL in the Liberty file PATH against the kit's typ Liberty: a dict type -> median.
proc yt::comb::medians {path cell types} {
    set rows [yaqa::char::kit::compare [yaqa::char::liberty::readfile $path] \
                  [yaqa::char::liberty::readfile [yaqa::char::kit::liberty_path typ]] $cell]
    set out {}
    foreach r $rows {
        if {[dict get $r type] in $types} { dict set out [dict get $r type] [dict get $r median] }
    }
    return $out
}

case char-comb-side-sources "planted: the table bench holds the other inputs on sources of their own (tests/patches/char-comb-side-sources.patch): sg13g2_nand2_1's rise_power median at typ leaves its band (char.kit.band.rise_power), where with the inputs tied to the rails it lies inside" {
    lassign [yaqa::spec::get char.kit.band.rise_power] lo hi
    set m [yt::comb::medians [yt::comb::kit_liberty sg13g2_nand2_1] sg13g2_nand2_1 {rise_power fall_power}]
    foreach {k v} $m {
        if {$v < $lo || $v > $hi} { error "the checkout's sg13g2_nand2_1 $k median $v is outside $lo .. $hi" }
    }
    set repo [yt::copy]
    yt::patch $repo char-comb-side-sources.patch
    set p [yt::comb::medians [yt::comb::kit_liberty sg13g2_nand2_1 $repo] sg13g2_nand2_1 {rise_power fall_power}]
    if {[dict get $p rise_power] <= $hi} {
        error "the planted side sources were not caught: rise_power median [dict get $p rise_power] (checkout [dict get $m rise_power]), band $lo .. $hi"
    }
    puts "     rise_power median [format %.3f [dict get $m rise_power]] on the rails, [format %.3f [dict get $p rise_power]] on sources of their own"
}

case char-comb-table-default "the Liberty reader's table of an arc with state groups is the default group's (the one without 'when'), whether the default stands after the state groups or before them; an arc of one group gives that group's" {
    set lib [yt::comb::o21ai]
    set arcs [dict get $lib cells yqt_o21ai_1 arcs]
    set power [dict get $lib cells yqt_o21ai_1 power]
    foreach order {after before} {
        if {$order eq "before"} {
            # the default (the last of each list) moved in front of B1's state groups
            set arcs [linsert [lrange $arcs 0 end-1] 2 [lindex $arcs end]]
            set power [linsert [lrange $power 0 end-1] 2 [lindex $power end]]
            dict set lib cells yqt_o21ai_1 arcs $arcs
            dict set lib cells yqt_o21ai_1 power $power
        }
        set tree [yaqa::char::liberty::parse [yaqa::char::liberty::write $lib]]
        set t [yaqa::char::liberty::table $tree yqt_o21ai_1 B1 Y cell_rise]
        yt::char::expect "B1 cell_rise, default $order" [lindex [dict get $t values] 0 0] 0.6
        set t [yaqa::char::liberty::table $tree yqt_o21ai_1 B1 Y rise_power internal_power]
        yt::char::expect "B1 rise_power, default $order" [lindex [dict get $t values] 0 0] 0.006
        set t [yaqa::char::liberty::table $tree yqt_o21ai_1 A2 Y cell_fall]
        yt::char::expect "A2 cell_fall, default $order" [lindex [dict get $t values] 0 0] 0.2
    }
}
