# comb.tcl -- yaqa::char::comb: the combinational cells' benches and their
# Liberty data. Fills the templates char/table.sp, char/table_load.sp and
# char/leakage.sp (run by yaqa::char::pool) and turns their RESULT / LEAK
# lines into figures. Times in ns, capacitance in pF, energy in pJ, power
# in pW.
#
#   window           the times of one load's run of the table bench
#   states           the states of the other inputs that let an arc through
#   settle           table decks whose output had not settled, run again
#   table_jobs       a cell's table decks: one an arc, state and input slew
#   table_deck       the table bench of one arc, state and input slew
#   leakage_deck     the leakage bench: one operating point an input state
#   table_results    the figures of a table deck's log, one a load
#   derive           one load's figures from its raw measurements
#   leakage_results  the power and output levels of each input state
#   pick_state       the state whose table a default group holds
#   cell_data        one cell's Liberty data at one corner from the logs

namespace eval yaqa::char::comb {}

# window -- the times (ns) of one load's run: a dict with T1..T4, STOP,
# STEP and the PWL points RISE and FALL of the input edges (the normalized
# edges of SHAPE stretched to SLEW; see yaqa::char::wave). See spec/char.spec
# (char.lead, char.settle_*, char.step_*, char.tau_per_pf). STRETCH
# multiplies the settling time after each edge (see 'settle').
proc yaqa::char::comb::window {slew load shape vdd {stretch 1}} {
    set ramp [expr {$slew / ([yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo])}]
    set drise [expr {[yaqa::char::wave::span $shape rise] * $slew}]
    set dfall [expr {[yaqa::char::wave::span $shape fall] * $slew}]
    set w [expr {max($drise, $dfall) + $stretch * ([yaqa::spec::num char.settle_base] + [yaqa::spec::num char.settle_per_pf] * $load)}]
    set tau [expr {max([yaqa::spec::num char.tau_per_pf] * $load, [yaqa::spec::num char.tau_per_slew] * $slew)}]
    set step [expr {min($ramp, $tau) / [yaqa::spec::num char.step_div]}]
    set step [expr {max([yaqa::spec::num char.step_min], min([yaqa::spec::num char.step_max], $step))}]
    set t1 [yaqa::spec::num char.lead]
    set t3 [expr {$t1 + $w}]
    set rise [lindex [yaqa::char::wave::edge $shape rise $slew $t1 $vdd] 0]
    set fall [lindex [yaqa::char::wave::edge $shape fall $slew $t3 $vdd] 0]
    return [dict create T1 $t1 T2 [expr {$t1 + $drise}] T3 $t3 T4 [expr {$t3 + $dfall}] \
                STOP [expr {$t3 + $w}] STEP $step RISE $rise FALL $fall]
}

# states -- the states of the inputs INS other than IN under which IN
# steers the function FN (text): a list of dicts pin -> 0/1, in the count
# of yaqa::char::logic::vector (the first is yaqa::char::logic::side's).
# A function that IN never steers, or steers both ways (binate), is
# refused by yaqa::char::logic::side.
proc yaqa::char::comb::states {fn in ins} {
    yaqa::char::logic::side $fn $in $ins
    set tree [yaqa::char::logic::parse $fn]
    set others [lsearch -all -inline -exact -not $ins $in]
    set out {}
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set v [yaqa::char::logic::vector $others $k]
        if {[yaqa::char::logic::value $tree [dict replace $v $in 0]]
            != [yaqa::char::logic::value $tree [dict replace $v $in 1]]} {
            lappend out $v
        }
    }
    return $out
}

# bits -- a state (dict pin -> 0/1) as its string of bits, in the dict's order.
proc yaqa::char::comb::bits {state} {
    return [join [dict values $state] ""]
}

# table_jobs -- the table decks of the combinational cell of record REC at
# CORNER, written into DIR (SHAPE: the corner's normalized input edges):
# a dict {table CORNER CELL IN OUT BITS SLEW} -> deck file name, one for
# each arc, each state of the other inputs that lets it through (see
# 'states'; BITS as 'bits' writes it) and each slew of char.slews.
proc yaqa::char::comb::table_jobs {dir rec corner shape} {
    set cn [dict get $corner name]
    set cell [dict get $rec name]
    set out {}
    foreach arc [dict get $rec arcs] {
        lassign $arc in o
        foreach state [states [dict get $rec functions $o] $in [dict get $rec inputs]] {
            foreach slew [yaqa::spec::get char.slews] {
                dict set out [list table $cn $cell $in $o [bits $state] $slew] \
                    [table_deck $dir $rec $corner $in $o $slew $shape $state]
            }
        }
    }
    return $out
}

# settle -- the table decks of JOBS (see table_jobs; other jobs are passed
# over) whose output has not settled within char.settle_tol at the end of a
# window (LOGS: deck -> log) written again with windows char.settle_stretch
# times longer and run (in DIR, with the run's records RECS and input edges
# SHAPES, a dict corner name -> shape), at most char.settle_tries times;
# returns {jobs logs} with those decks' new names and logs. A deck that
# fails for another reason, or has not settled after the last try, is left
# as it is: its reader (table_results) fails the run.
proc yaqa::char::comb::settle {dir jobs logs recs shapes} {
    set factor [yaqa::spec::num char.settle_stretch]
    set tries [yaqa::spec::num char.settle_tries]
    if {$factor <= 1 || $tries < 0 || $tries != int($tries)} {
        yaqa::util::fail "spec char.settle_stretch ($factor) must be above 1 and char.settle_tries ($tries) a whole number"
    }
    set stretch 1
    for {set k 0} {$k < $tries} {incr k} {
        set stretch [expr {$stretch * $factor}]
        set redo {}
        dict for {key deck} $jobs {
            if {[lindex $key 0] ne "table"} continue
            lassign $key - cn cell in out b slew
            set corner [yaqa::spec::corner $cn]
            if {[Unsettled $deck [dict get $logs $deck] [dict get $corner vdd]]} {
                set rec [lsearch -inline -exact -index 1 $recs $cell]
                set others [lsearch -all -inline -exact -not [dict get $rec inputs] $in]
                set state {}
                foreach p $others v [split $b ""] { dict set state $p $v }
                dict set redo $key [table_deck $dir $rec $corner $in $out $slew [dict get $shapes $cn] $state $stretch]
            }
        }
        if {![dict size $redo]} break
        yaqa::util::progress "[dict size $redo] table decks whose output had not settled run again with windows $stretch times longer"
        set more [yaqa::char::pool::run $dir [dict values $redo]]
        yaqa::char::pool::count transients [expr {[dict size $redo] * [llength [yaqa::spec::get char.loads]]}]
        dict for {key deck} $redo {
            dict set jobs $key $deck
            dict set logs $deck [dict get $more $deck]
        }
    }
    return [list $jobs $logs]
}

# Unsettled -- does the table deck's LOG hold a load whose output switched
# the right way but had not settled at the end of a window (see derive)?
proc yaqa::char::comb::Unsettled {deck log vdd} {
    if {![catch {table_results $deck $log $vdd} msg]} { return 0 }
    return [string match "*did not settle*" $msg]
}

# table_deck -- write the table bench of one arc IN->OUT of the cell of
# record REC (yaqa::char::cells::record: name, netlist, inputs, outputs,
# functions) at one corner and one slew (SHAPE: the corner's normalized
# input edges); the other inputs are held in STATE (a dict pin -> 0/1, one
# of 'states'), each tied to the supply's or the ground's node, or held by
# a source of its own (spec char.power.side); every other output is left
# unloaded; STRETCH multiplies each window's settling time (see 'settle').
# Returns the deck's file name (table_CELL_CORNER_IN_OUT[_BITS][_xSTRETCH]_SLEW.sp,
# BITS when the arc has other inputs, STRETCH when it is not 1).
proc yaqa::char::comb::table_deck {dir rec corner in out slew shape state {stretch 1}} {
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set netlist [dict get $rec netlist]
    set map [yaqa::char::pool::corner_map $cell $corner $netlist]
    set ins [dict get $rec inputs]
    set outs [dict get $rec outputs]
    set nodes [dict create $in in $out out VDD vdd VSS vss]
    set side {}
    set how [yaqa::spec::get char.power.side]
    if {$how ni {rail source}} { yaqa::util::fail "spec char.power.side: 'rail' or 'source', not '$how'" }
    set want [lsearch -all -inline -exact -not $ins $in]
    if {[lsort [dict keys $state]] ne [lsort $want]} {
        error "table_deck $cell $in->$out: state [list $state] does not hold the other inputs ([join $want {, }])"
    }
    dict for {p v} $state {
        if {$how eq "rail"} {
            dict set nodes $p [expr {$v ? "vdd" : "vss"}]
            lappend side "* $p tied to [expr {$v ? {the supply} : {ground}}]"
        } else {
            dict set nodes $p side_$p
            lappend side "VSIDE_$p side_$p 0 [expr {$v ? $vdd : 0}]"
        }
    }
    foreach o $outs {
        if {$o ne $out} { dict set nodes $o open_$o }
    }
    set loads {}
    set i 0
    foreach c [yaqa::spec::get char.loads] {
        set t [window $slew $c $shape $vdd $stretch]
        set lmap [dict create LOAD $c I $i VDD $vdd \
                      VTH [yaqa::char::pool::fmt [expr {$vdd * [yaqa::spec::num char.delay_th]}]] \
                      VLO [yaqa::char::pool::fmt [expr {$vdd * [yaqa::spec::num char.slew_lo]}]] \
                      VHI [yaqa::char::pool::fmt [expr {$vdd * [yaqa::spec::num char.slew_hi]}]] \
                      RISE [dict get $t RISE] FALL [dict get $t FALL]]
        foreach k {T1 T2 T3 T4 STOP STEP} { dict set lmap $k [yaqa::char::pool::fmt [dict get $t $k]] }
        dict set lmap TEND [yaqa::char::pool::fmt [expr {[dict get $t STOP] - [dict get $t STEP]}]]
        lassign [yaqa::char::entry::cap_windows $t $shape $slew] q1s q1e q2s q2e
        foreach k {Q1START Q1END Q2START Q2END} v [list $q1s $q1e $q2s $q2e] { dict set lmap $k [yaqa::char::pool::fmt $v] }
        append loads [yaqa::char::pool::template table_load.sp $lmap]
        incr i
    }
    dict set map IN $in
    dict set map OUT $out
    dict set map SLEW $slew
    dict set map PINS [yaqa::char::pool::pins $netlist $cell $nodes]
    dict set map SIDE [expr {[llength $side] ? [join $side \n] : "* no other input"}]
    dict set map LOADS $loads
    set tag [expr {[dict size $state] ? "_[bits $state]" : ""}]
    if {$stretch != 1} { append tag _x$stretch }
    set name table_${cell}_[dict get $corner name]_${in}_${out}${tag}_$slew.sp
    yaqa::util::spit [file join $dir $name] [yaqa::char::pool::template table.sp $map]
    return $name
}

# leakage_deck -- write the leakage bench of the cell of record REC at one corner: one DC
# operating point per input state (every vector of the inputs, counted as
# yaqa::char::logic::vector counts them); returns the deck's file name
# (leakage_CELL_CORNER.sp).
proc yaqa::char::comb::leakage_deck {dir rec corner} {
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set netlist [dict get $rec netlist]
    set map [yaqa::char::pool::corner_map $cell $corner $netlist]
    set ins [dict get $rec inputs]
    set outs [dict get $rec outputs]
    set nodes [dict create VDD vdd VSS vss]
    set src {}
    foreach p [concat $ins $outs] { dict set nodes $p [string tolower $p] }
    foreach p $ins { lappend src "V$p [string tolower $p] 0 0" }
    set states {}
    set n [llength $ins]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set line {}
        set v [yaqa::char::logic::vector $ins $s]
        dict for {p bit} $v {
            lappend line "alter v[string tolower $p] dc = [expr {$bit ? $vdd : 0}]"
        }
        lappend line op
        set e "echo LEAK [join [dict values $v] {}] \$&i(vdd) \$&i(vss)"
        foreach p $ins { append e " \$&i(v[string tolower $p])" }
        foreach p $outs { append e " \$&v([string tolower $p])" }
        lappend line $e "destroy all"
        append states [join $line \n] \n
    }
    dict set map SOURCES [join $src \n]
    dict set map PINS [yaqa::char::pool::pins $netlist $cell $nodes]
    dict set map STATES $states
    set name leakage_${cell}_[dict get $corner name].sp
    yaqa::util::spit [file join $dir $name] [yaqa::char::pool::template leakage.sp $map]
    return $name
}

# table_results -- the per-load figures of one table deck's log: a list, in
# load order, of dicts {sense cell_rise cell_fall rise_transition
# fall_transition rise_cap fall_cap rise_power fall_power}. Every load must be present; the output
# must switch rail to rail and settle in each window.
proc yaqa::char::comb::table_results {deck log vdd} {
    set names {i load a1 dy1 dl1 dh1 q1 a2 dy2 dl2 dh2 q2 v0 v1 v2 e1 e2 g1 g2}
    set rows {}
    set why [regexp -all -inline -line {^.*(?:Timestep too small|aborted).*$} $log]
    foreach line [split $log \n] {
        if {[regexp {^RESULT\s+(.*)$} $line -> rest]} {
            if {[catch {yaqa::char::pool::numbers $deck $names [regexp -inline -all {\S+} $rest]} r]} {
                error "$r; ngspice said: [join $why { | }]"
            }
            dict set rows [expr {int([dict get $r i])}] $r
        }
    }
    set out {}
    set tol [expr {[yaqa::spec::num char.settle_tol] * $vdd}]
    set nl [llength [yaqa::spec::get char.loads]]
    for {set i 0} {$i < $nl} {incr i} {
        if {![dict exists $rows $i]} {
            error "$deck: no result for load index $i"
        }
        lappend out [derive $deck [dict get $rows $i] $vdd $tol]
    }
    return $out
}

# derive -- delays, transitions (ns), sense, input capacitance (pF) and
# internal energy (pJ) from one load's raw measurements: the input's 50 %
# crossing of each edge (a1, a2) and the output's 50 %, low and high
# crossings after it (dy, dl, dh: each from the input's crossing, so that
# ngspice's six printed digits hold the difference itself), charges (C),
# output levels (V) and the supply's charge over each edge's window (e1, e2).
proc yaqa::char::comb::derive {deck r vdd tol} {
    dict with r {}
    set hi0 [expr {abs($v0 - $vdd) <= $tol}]
    set lo0 [expr {abs($v0) <= $tol}]
    set hi1 [expr {abs($v1 - $vdd) <= $tol}]
    set lo1 [expr {abs($v1) <= $tol}]
    set hi2 [expr {abs($v2 - $vdd) <= $tol}]
    set lo2 [expr {abs($v2) <= $tol}]
    if {$hi0 && $lo1 && $hi2} {
        set sense negative_unate
        lassign [list $dy2 $dl2 $dh2 $dy1 $dl1 $dh1] yr lr hr yf lf hf
    } elseif {$lo0 && $hi1 && $lo2} {
        set sense positive_unate
        lassign [list $dy1 $dl1 $dh1 $dy2 $dl2 $dh2] yr lr hr yf lf hf
    } else {
        # the output crossed its far threshold on each edge and ended each
        # window on that side of mid-supply: it switched, but too slowly
        set way [expr {$v0 > $vdd / 2.0}]
        set moved [expr {$way == 1 ? ($v1 < $vdd / 2.0 && $v2 > $vdd / 2.0) : ($v1 > $vdd / 2.0 && $v2 < $vdd / 2.0)}]
        set why [expr {$moved && (($way && $hi0) || (!$way && $lo0)) ? "switched but did not settle" : "did not switch rail to rail and settle"}]
        error "$deck load $load: the output $why (levels $v0, $v1, $v2 V; tolerance $tol V)"
    }
    # internal energy (pJ) of each edge's window (yaqa::char::entry::internal)
    set p1 [yaqa::char::entry::internal [yaqa::char::entry::energy [expr {-$e1}] $g1 $vdd] $load $vdd]
    set p2 [yaqa::char::entry::internal [yaqa::char::entry::energy [expr {-$e2}] $g2 $vdd] $load $vdd]
    if {$sense eq "negative_unate"} {
        set rp $p2; set fp $p1
    } else {
        set rp $p1; set fp $p2
    }
    set cr [expr {-$q1 / ([yaqa::char::entry::cap_swing] * $vdd) * 1e12}]
    set cf [expr {$q2 / ([yaqa::char::entry::cap_swing] * $vdd) * 1e12}]
    if {$cr <= 0 || $cf <= 0} {
        error "$deck load $load: input charge has the wrong sign (q1 $q1, q2 $q2)"
    }
    return [dict create sense $sense \
                cell_rise [expr {$yr * 1e9}] cell_fall [expr {$yf * 1e9}] \
                rise_transition [expr {abs($hr - $lr) * 1e9}] \
                fall_transition [expr {abs($hf - $lf) * 1e9}] \
                rise_cap $cr fall_cap $cf rise_power $rp fall_power $fp]
}

# leakage_results -- per input state (a string of bits in input order): a
# dict {power pW, outputs {pin level}} from the leakage deck's log. The
# power is the supply's current times the supply, and with spec
# char.power.leakage_sources 'all' also each input's at 1 (every source
# at a non-zero voltage; see leakage_power).
proc yaqa::char::comb::leakage_results {deck log ins outs vdd} {
    set names [concat state ivdd ivss [lmap p $ins {string cat i$p}] [lmap p $outs {string cat v$p}]]
    set out {}
    foreach line [split $log \n] {
        if {![regexp {^LEAK\s+(\S+)\s+(.*)$} $line -> state rest]} continue
        set r [yaqa::char::pool::numbers $deck [lrange $names 1 end] [regexp -inline -all {\S+} $rest]]
        if {![regexp {^[01]+$} $state] || [string length $state] != [llength $ins]} {
            error "$deck: leakage state '$state' is not one bit an input ([join $ins {, }])"
        }
        set levels {}
        foreach p $outs {
            dict set levels $p [dict get $r v$p]
        }
        set high [dict create]
        foreach p $ins b [split $state ""] { dict set high $p $b }
        dict set out $state [dict create power [leakage_power $r $high $vdd] levels $levels]
    }
    set n [llength $ins]
    if {[dict size $out] != (1 << $n)} {
        error "$deck: [dict size $out] leakage states found, expected [expr {1 << $n}]"
    }
    return $out
}

# leakage_power -- the leakage (pW) of one state from its currents R (a
# dict: ivdd, the supply source's current, and iP, input P's source's, in
# A, ngspice's sign: negative where the source delivers) and the inputs'
# levels HIGH (dict pin -> 0/1), at supply VDD: the power drawn from every
# source at a non-zero voltage (spec char.power.leakage_sources all), or
# from the supply alone (supply).
proc yaqa::char::comb::leakage_power {r high vdd} {
    set how [yaqa::spec::get char.power.leakage_sources]
    set i [dict get $r ivdd]
    switch -- $how {
        all {
            dict for {p b} $high {
                if {$b} { set i [expr {$i + [dict get $r i$p]}] }
            }
        }
        supply { }
        default { yaqa::util::fail "spec char.power.leakage_sources: 'all' or 'supply', not '$how'" }
    }
    return [expr {-$i * $vdd * 1e12}]
}

# pick_state -- the state (a key of MEANS, a dict state -> the mean of its
# table) whose table a default group holds, by RULE: slowest, the greatest
# mean (spec char.lib.timing_default); median, the state whose mean is the
# median of the means, of an even count the greater of the middle two
# (char.lib.power_default). Of states of equal mean, the first in MEANS's order
# (lsort is stable).
proc yaqa::char::comb::pick_state {rule means} {
    if {![dict size $means]} { error "pick_state: no states" }
    set order [lsort -real -stride 2 -index 1 $means]
    set n [dict size $means]
    switch -- $rule {
        slowest {
            set top [lindex $order end]
            foreach {k m} $means { if {$m == $top} { return $k } }
        }
        median {
            set k [expr {$n / 2}]
            set v [lindex $order [expr {2 * $k + 1}]]
            foreach {st m} $means { if {$m == $v} { return $st } }
        }
        default { yaqa::util::fail "unknown default-state rule '$rule' (slowest, median)" }
    }
}

# Tables -- the tables KINDS of ROWS (a dict kind -> rows over SLEWS and
# LOADS) in the template of spec TKEY: a dict kind -> table.
proc yaqa::char::comb::Tables {rows kinds tkey slews loads} {
    set out {}
    foreach k $kinds {
        dict set out $k [yaqa::char::seq::Table $tkey $slews $loads [dict get $rows $k]]
    }
    return $out
}

# Mean -- the mean of every value of a table's rows.
proc yaqa::char::comb::Mean {rows} {
    set all [concat {*}$rows]
    return [expr {[tcl::mathop::+ {*}$all] / double([llength $all])}]
}

# cell_data -- one combinational cell's Liberty data at one corner from
# the ngspice logs (JOBS: see table_jobs, and {leakage CORNER CELL}): for
# each arc its tables, its measured timing_sense (one over every state) and
# its internal energy tables; an arc that several states of the other
# inputs let through has a timing and an internal_power group a state, with
# its 'when' (and 'sdf_cond'), before the groups without them, whose tables
# are those of the state pick_state chooses by char.lib.timing_default and
# char.lib.power_default (an arc of one state has these alone); each
# input's capacitance (from the first arc it starts, in its first state),
# the leakage of every input state with its 'when', each checked against
# the function. REC is the cell's record (yaqa::char::cells::record).
proc yaqa::char::comb::cell_data {rec corner jobs logs} {
    set cn [dict get $corner name]
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set ins [dict get $rec inputs]
    set outs [dict get $rec outputs]
    set fn [dict get $rec functions]
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    lassign [yaqa::char::entry::point] pi pj
    set arcs {}
    set power {}
    set caps {}
    foreach arc [dict get $rec arcs] {
        lassign $arc in out
        if {$in ni $ins || $out ni $outs} { yaqa::util::fail "$cell arcs: $in->$out is not an input->output arc of $cell" }
        set others [lsearch -all -inline -exact -not $ins $in]
        set states [states [dict get $fn $out] $in $ins]
        set senses {}
        set bystate {}
        foreach state $states {
            set b [bits $state]
            set rows [dict create cell_rise {} rise_transition {} cell_fall {} fall_transition {} rise_power {} fall_power {}]
            set rc {}; set fc {}
            set i 0
            foreach slew $slews {
                set deck [dict get $jobs [list table $cn $cell $in $out $b $slew]]
                set res [table_results $deck [dict get $logs $deck] $vdd]
                foreach k [dict keys $rows] {
                    dict lappend rows $k [lmap r $res {dict get $r $k}]
                }
                set j 0
                foreach r $res {
                    lappend senses [dict get $r sense]
                    dict set rc $i,$j [dict get $r rise_cap]
                    dict set fc $i,$j [dict get $r fall_cap]
                    incr j
                }
                incr i
            }
            dict set bystate $b $rows
            if {![dict exists $caps $in]} {
                dict set caps $in [list [dict get $rc $pi,$pj] [dict get $fc $pi,$pj] [dict values $rc] [dict values $fc]]
            }
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] != 1} {
            error "$cell $in->$out at $cn: the sense differs over the table and states ([join $senses {, }])"
        }
        set sense [lindex $senses 0]
        # one group a state, with its when, when the arc has several
        if {[llength $states] > 1} {
            foreach state $states {
                set b [bits $state]
                set rows [dict get $bystate $b]
                lappend arcs [dict create from $in to $out type combinational sense $sense \
                    when [yaqa::char::liberty::when $others $b] sdf_cond [yaqa::char::liberty::sdf_cond $others $b] \
                    tables [Tables $rows {cell_rise rise_transition cell_fall fall_transition} char.template $slews $loads]]
                lappend power [dict create pin $out related $in when [yaqa::char::liberty::when $others $b] \
                    tables [Tables $rows {rise_power fall_power} char.power_template $slews $loads]]
            }
        }
        # the default groups: each edge's tables from the state its rule picks
        set def {}
        foreach {kinds rule} [list \
            {cell_rise rise_transition} [yaqa::spec::get char.lib.timing_default] \
            {cell_fall fall_transition} [yaqa::spec::get char.lib.timing_default] \
            rise_power [yaqa::spec::get char.lib.power_default] \
            fall_power [yaqa::spec::get char.lib.power_default]] {
            set means {}
            dict for {b rows} $bystate { dict set means $b [Mean [dict get $rows [lindex $kinds 0]]] }
            set b [pick_state $rule $means]
            foreach k $kinds { dict set def $k [dict get $bystate $b $k] }
        }
        lappend arcs [dict create from $in to $out type combinational sense $sense \
            tables [Tables $def {cell_rise rise_transition cell_fall fall_transition} char.template $slews $loads]]
        lappend power [dict create pin $out related $in when "" \
            tables [Tables $def {rise_power fall_power} char.power_template $slews $loads]]
    }
    # leakage: one value a state, each state's outputs as the function says
    set deck [dict get $jobs [list leakage $cn $cell]]
    set states [leakage_results $deck [dict get $logs $deck] $ins $outs $vdd]
    set leak {}
    dict for {bits st} $states {
        set values {}
        foreach p $ins b [split $bits {}] { dict set values $p $b }
        foreach o $outs {
            set want [yaqa::char::logic::value [yaqa::char::logic::parse [dict get $fn $o]] $values]
            set v [dict get $st levels $o]
            set got [expr {$v > $vdd / 2.0 ? 1 : 0}]
            if {$got != $want} {
                error "$cell at $cn: with inputs $bits the netlist holds $o at $v V, the function [dict get $fn $o] says $want"
            }
        }
        dict set leak [yaqa::char::liberty::when $ins $bits] [dict get $st power]
    }
    # pins: outputs first, then inputs, attributes in the kit's order
    set pins {}
    foreach o $outs {
        dict set pins $o [dict create direction output function [dict get $fn $o] \
                              min_capacitance [yaqa::spec::get char.lib.min_capacitance] \
                              max_capacitance [yaqa::spec::get char.lib.max_capacitance]]
    }
    foreach p $ins {
        if {![dict exists $caps $p]} { error "$cell: input $p starts no arc" }
        dict set pins $p [yaqa::char::entry::input_pin {*}[dict get $caps $p]]
    }
    return [dict create area [dict get $rec area] footprint [dict get $rec footprint] \
                leakage $leak cell_leakage [yaqa::char::entry::cell_leakage $leak] pins $pins arcs $arcs power $power ff {}]
}
