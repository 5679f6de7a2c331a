# seq.tcl -- yaqa::char::seq: the characterizer's sequential benches, built
# of probes (yaqa::char::probe). From a cell's logic alone (its ff group:
# clocked_on, next_state, clear, preset, and each output's function), it
# derives the roles of the pins, the arcs and the states to measure:
#
#   roles      clock pin and edge, data pins, asynchronous pins, outputs
#   clock_q    CLK->Q (and Q_N) delay tables with their internal energy
#   async_q    the clear and preset arcs (RESET_B->Q, ->Q_N)
#   searches   setup, hold, recovery, removal and minimum pulse widths, each
#              the least passing value of a search (see search.tcl)
#   passive    each input's internal energy and capacitance in every state
#              in which its edges change no output (states that differ only
#              in data pins another one deselects are one)
#   leakage    the leakage of every reachable state (inputs and Q)
#
# Every probe starts with a preamble: the clock captures a known state with
# fast edges (char.seq.pre_slew), so that no probe relies on a DC operating
# point of a latch. Times in ns, loads in pF.

namespace eval yaqa::char::seq {
    # what each flip-flop's parts cost: costs(CELL,PART) = {transients cpu
    # wall}, PART tables or searches (read by 'yaqa char bench')
    variable costs
    array set costs {}
}

# ---- roles of the pins -----------------------------------------------------------

# roles -- the pins of a flip-flop record REC by role: a dict
#   clock C, edge rise|fall (clocked_on C or !C), data {pins of next_state},
#   async {pin {assert 0|1 kind clear|preset to 0|1} ...}, both (the state
#   with clear and preset asserted together, "" for one asynchronous pin),
#   outs {output {polarity 1|0} ...} (1: the output is IQ, 0: IQN),
#   state {IQ IQN}, next tree of next_state.
# Anything this characterizer does not handle is bad input.
proc yaqa::char::seq::roles {rec} {
    set ff [dict get $rec ff]
    set cell [dict get $rec name]
    lassign [dict get $ff state] iq iqn
    set ck [yaqa::char::logic::parse [dict get $ff clocked_on]]
    if {[lindex $ck 0] eq "var"} {
        set clock [lindex $ck 1]; set edge rise
    } elseif {[lindex $ck 0] eq "not" && [lindex $ck 1 0] eq "var"} {
        set clock [lindex $ck 1 1]; set edge fall
    } else {
        yaqa::util::fail "$cell: clocked_on '[dict get $ff clocked_on]' is not one pin or its inverse"
    }
    set next [yaqa::char::logic::parse [dict get $ff next_state]]
    set data {}
    foreach v [yaqa::char::logic::vars $next] {
        if {$v in [list $iq $iqn]} {
            yaqa::util::fail "$cell: next_state '[dict get $ff next_state]' reads the state; not handled yet"
        }
        lappend data $v
    }
    set data [lmap p [dict get $rec inputs] { if {$p ni $data} continue; set p }]
    set async {}
    foreach kind {clear preset} to {0 1} {
        set e [expr {[dict exists $ff $kind] ? [dict get $ff $kind] : ""}]
        if {$e eq ""} continue
        set t [yaqa::char::logic::parse $e]
        if {[lindex $t 0] eq "var"} {
            set pin [lindex $t 1]; set a 1
        } elseif {[lindex $t 0] eq "not" && [lindex $t 1 0] eq "var"} {
            set pin [lindex $t 1 1]; set a 0
        } else {
            yaqa::util::fail "$cell: $kind '$e' is not one pin or its inverse"
        }
        dict set async $pin [dict create assert $a kind $kind to $to]
    }
    # both asserted: the state the ff group's clear_preset_var1 and _var2
    # give IQ and IQN, which must be complementary to be a state
    set both ""
    if {[dict size $async] > 1} {
        set v1 [dict get $ff clear_preset_var1]
        set v2 [dict get $ff clear_preset_var2]
        switch -- "$v1$v2" {
            HL { set both 1 }
            LH { set both 0 }
            default {
                yaqa::util::fail "$cell: clear and preset both asserted give IQ '$v1' and IQN '$v2' (clear_preset_var1, _var2), not a state; not handled"
            }
        }
    }
    set outs {}
    foreach o [dict get $rec outputs] {
        set f [string trim [dict get $rec functions $o]]
        if {$f eq $iq} {
            dict set outs $o 1
        } elseif {$f eq $iqn} {
            dict set outs $o 0
        } else {
            yaqa::util::fail "$cell: output $o has function '$f', not $iq or $iqn"
        }
    }
    foreach p [dict get $rec inputs] {
        if {$p ne $clock && $p ni $data && ![dict exists $async $p]} {
            yaqa::util::fail "$cell: input $p is neither the clock, a data pin nor an asynchronous pin"
        }
    }
    return [dict create clock $clock edge $edge data $data async $async both $both outs $outs \
                state [list $iq $iqn] next $next]
}

# active -- the clock level after its active edge (1 for a rising edge).
proc yaqa::char::seq::active {r} {
    return [expr {[dict get $r edge] eq "rise" ? 1 : 0}]
}

# capture -- data pin values (dict) under which the next state is Q, with
# the pins of SIDE (dict) kept; the first such vector in the count of
# yaqa::char::logic::vector, or an error.
proc yaqa::char::seq::capture {r q {side {}}} {
    set free [lmap p [dict get $r data] { if {[dict exists $side $p]} continue; set p }]
    for {set k 0} {$k < (1 << [llength $free])} {incr k} {
        set v [dict merge [yaqa::char::logic::vector $free $k] $side]
        if {[yaqa::char::logic::value [dict get $r next] $v] == $q} { return $v }
    }
    error "no data vector gives the next state $q (with [join $side])"
}

# steer -- the values of the data pins other than P under which P steers
# the next state (dict): the first such vector in the count of
# yaqa::char::logic::vector. A pin that steers it both ways (a scan
# flip-flop's SCE, a multiplexer's select) is searched in that first state
# as any other; a pin that never steers it is an error.
proc yaqa::char::seq::steer {r p} {
    set others [lsearch -all -inline -exact -not [dict get $r data] $p]
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set v [yaqa::char::logic::vector $others $k]
        if {[yaqa::char::logic::value [dict get $r next] [dict replace $v $p 0]]
            != [yaqa::char::logic::value [dict get $r next] [dict replace $v $p 1]]} { return $v }
    }
    error "data pin $p never steers the next state"
}

# deasserted -- every asynchronous pin at its inactive level (dict).
proc yaqa::char::seq::deasserted {r} {
    set out {}
    dict for {p a} [dict get $r async] { dict set out $p [expr {![dict get $a assert]}] }
    return $out
}

# outval -- the level of output O for state Q.
proc yaqa::char::seq::outval {r o q} {
    return [expr {[dict get $r outs $o] ? $q : !$q}]
}

# watched -- the output the searches watch: the first whose function is the
# state itself, else the first.
proc yaqa::char::seq::watched {r} {
    dict for {o pol} [dict get $r outs] { if {$pol} { return $o } }
    return [lindex [dict keys [dict get $r outs]] 0]
}

# ---- scripts: the timeline of one probe ---------------------------------------

# script -- a new timeline: every input of REC at its level in LEVELS
# (dict), the cursor at char.lead.
proc yaqa::char::seq::script {rec shape levels} {
    set src {}
    foreach p [dict get $rec inputs] {
        if {![dict exists $levels $p]} { error "script: no level for input $p" }
        dict set src $p [list [dict get $levels $p] {}]
    }
    return [dict create t [yaqa::spec::num char.lead] src $src now $levels shape $shape]
}

# gaps -- {before after}: the time from an edge's start to its 50 % point
# and from there to its end, for SLEW.
proc yaqa::char::seq::gaps {shape slew} {
    set b 0.0
    set a 0.0
    foreach dir {rise fall} {
        set pts [dict get $shape $dir]
        set b [expr {max($b, -[lindex $pts 0 0] * $slew)}]
        set a [expr {max($a, [lindex $pts end 0] * $slew)}]
    }
    return [list $b $a]
}

# at -- move the pins of LEVELS (dict) to their levels with edges of SLEW,
# all with their 50 % point at one time just after the cursor (the edges
# start there); the cursor moves past the edges' ends and char.seq.gap.
# MEASURED marks an edge whose figures are taken (see edges). Returns the
# 50 % time.
proc yaqa::char::seq::at {sVar levels slew {measured 0}} {
    upvar 1 $sVar s
    lassign [gaps [dict get $s shape] $slew] b a
    set t50 [expr {[dict get $s t] + $b}]
    edges s $levels $slew $t50 $measured
    dict set s t [expr {max([dict get $s t], $t50 + $a + [yaqa::spec::num char.seq.gap])}]
    return $t50
}

# edges -- move the pins of LEVELS to their levels with edges of SLEW whose
# 50 % point is T50 (which may lie before the cursor: an edge placed
# against another's time); pins already at their level are left. A
# MEASURED edge is gate-shaped, any other a linear ramp (see
# yaqa::char::probe::curve).
proc yaqa::char::seq::edges {sVar levels slew t50 {measured 0}} {
    upvar 1 $sVar s
    dict for {p v} $levels {
        if {[dict get $s now $p] == $v} continue
        lassign [dict get $s src $p] v0 es
        lappend es [list $t50 [expr {$v ? "rise" : "fall"}] $slew $measured]
        dict set s src $p [list $v0 $es]
        dict set s now $p $v
    }
    lassign [gaps [dict get $s shape] $slew] b a
    dict set s t [expr {max([dict get $s t], $t50 + $a)}]
}

# wait -- move the cursor on by DT.
proc yaqa::char::seq::wait {sVar dt} {
    upvar 1 $sVar s
    dict set s t [expr {[dict get $s t] + $dt}]
}

# preamble -- the start of every probe: inputs at the clock's inactive
# level, asynchronous pins deasserted, data giving state Q; one active
# clock edge captures Q (fast edges, char.seq.pre_slew), the clock stays
# active for char.seq.pre_width, or longer when the outputs' LOAD (default
# char.seq.constraint_load) needs a longer window to settle. Returns the
# script.
proc yaqa::char::seq::preamble {rec r shape q {load ""}} {
    if {$load eq ""} { set load [yaqa::spec::num char.seq.constraint_load] }
    set ck [dict get $r clock]
    set lv [dict merge [deasserted $r] [capture $r $q] [dict create $ck [expr {![active $r]}]]]
    set s [script $rec $shape $lv]
    set s0 [yaqa::spec::num char.seq.pre_slew]
    set t [at s [dict create $ck [active $r]] $s0]
    dict set s t [expr {$t + max([yaqa::spec::num char.seq.pre_width], [window $shape $s0 $load])}]
    return $s
}

# window -- the time after an event's 50 % point that its output is given
# to settle: the edge's tail, char.settle_base and char.settle_per_pf per pF.
proc yaqa::char::seq::window {shape slew load} {
    lassign [gaps $shape $slew] b a
    return [expr {$a + [yaqa::spec::num char.settle_base] + [yaqa::spec::num char.settle_per_pf] * $load}]
}

# probe -- a probe dict from a finished script: the sources, LOADS (dict),
# the end time (the cursor and char.seq.gap, so that a measurement at the
# cursor lies inside the run), the largest time step char.probe.tmax (the
# edges' breakpoints and ngspice's truncation-error control, char.probe.trtol,
# set the steps where things move) and the measurements MEAS.
proc yaqa::char::seq::probe {tag s loads meas} {
    return [dict create tag $tag sources [dict get $s src] loads $loads \
                stop [expr {[dict get $s t] + [yaqa::spec::num char.seq.gap]}] \
                step [yaqa::spec::num char.probe.tmax] meas $meas]
}

# loads -- every output at LOAD, except output O at OLOAD when O is given.
proc yaqa::char::seq::loads {r load {o ""} {oload ""}} {
    set out {}
    foreach p [dict keys [dict get $r outs]] {
        dict set out $p [expr {$p eq $o ? $oload : $load}]
    }
    return $out
}

# ---- delay arcs: clock to output, asynchronous pin to output ------------------

# edge_meas -- the measurements of one output's change: output O's 50 %,
# low and high crossings in direction DIR after the input's 50 % time T50,
# and O's level at the window's end (T50 + W). NAME prefixes their names.
proc yaqa::char::seq::edge_meas {name o dir t50 w vdd} {
    set th [expr {$vdd * [yaqa::spec::num char.delay_th]}]
    set lo [expr {$vdd * [yaqa::spec::num char.slew_lo]}]
    set hi [expr {$vdd * [yaqa::spec::num char.slew_hi]}]
    if {$dir eq "fall"} { lassign [list $hi $lo] lo hi }
    return [list [list cross ${name}_d $o $th $dir $t50] \
                [list cross ${name}_l $o $lo $dir $t50] \
                [list cross ${name}_h $o $hi $dir $t50] \
                [list find ${name}_v $o [expr {$t50 + $w}]]]
}

# supply_meas -- the charges the supply delivers and ground takes over an
# event's window FROM .. TO (names NAME_e and NAME_g).
proc yaqa::char::seq::supply_meas {name from to} {
    return [list [list charge ${name}_e vdd $from $to] [list charge ${name}_g vss $from $to]]
}

# clock_q -- the probe of the clock-to-output tables at load LOAD on every
# output (the kit's convention: its sg13g2_dfrbp_1 tables of Q and of Q_N
# are taken with both outputs loaded, see char.power.rule), at every
# clock slew of SLEWS in turn, in one transient: from state 0 the clock's
# active edge captures 1 (event e1 of slew index i: names iN e1OUTPUT ...),
# then, after the data has changed, 0 (event e2), which leaves the state
# the next slew starts from. Every output's change is measured. The data
# and the clock's return edges lie outside the events' windows, each
# followed by char.seq.pre_width so that the data is set up well before the
# measured edge; the clock's return edges, which are not measured, are
# fast ramps (char.seq.pre_slew).
proc yaqa::char::seq::clock_q {rec r shape corner slews load tag} {
    set vdd [dict get $corner vdd]
    set ck [dict get $r clock]
    set s0 [yaqa::spec::num char.seq.pre_slew]
    set pw [yaqa::spec::num char.seq.pre_width]
    set s [preamble $rec $r $shape 0 $load]
    set meas {}
    set i 0
    foreach slew $slews {
        at s [capture $r 1] $s0
        at s [dict create $ck [expr {![active $r]}]] $s0
        wait s $pw
        set w [window $shape $slew $load]
        foreach ev {1 2} q {1 0} {
            set tstart [dict get $s t]
            set t50 [at s [dict create $ck [active $r]] $slew 1]
            dict for {o pol} [dict get $r outs] {
                set dir [expr {[outval $r $o $q] ? "rise" : "fall"}]
                lappend meas {*}[edge_meas i${i}e$ev$o $o $dir $t50 $w $vdd]
            }
            lappend meas {*}[supply_meas i${i}e$ev $tstart [expr {$t50 + $w}]]
            dict set s t [expr {$t50 + $w}]
            if {$ev == 1} {
                at s [capture $r 0] $s0
                wait s $pw
                at s [dict create $ck [expr {![active $r]}]] $s0
                wait s $pw
            }
        }
        incr i
    }
    return [probe $tag $s [loads $r $load] $meas]
}

# async_q -- the probe of the arcs from asynchronous pin P to every output
# at slew SLEW and load LOAD on every output: the state opposite to P's,
# then P asserted (the event), then deasserted (outside the window, a fast
# ramp).
proc yaqa::char::seq::async_q {rec r shape corner p slew load tag} {
    set vdd [dict get $corner vdd]
    set a [dict get $r async $p]
    set to [dict get $a to]
    set s [preamble $rec $r $shape [expr {!$to}] $load]
    set w [window $shape $slew $load]
    set tstart [dict get $s t]
    set t50 [at s [dict create $p [dict get $a assert]] $slew 1]
    set meas {}
    dict for {o pol} [dict get $r outs] {
        set dir [expr {[outval $r $o $to] ? "rise" : "fall"}]
        lappend meas {*}[edge_meas e1$o $o $dir $t50 $w $vdd]
    }
    lappend meas {*}[supply_meas e1 $tstart [expr {$t50 + $w}]]
    dict set s t [expr {$t50 + $w}]
    at s [dict create $p [expr {![dict get $a assert]}]] [yaqa::spec::num char.seq.pre_slew]
    return [probe $tag $s [loads $r $load] $meas]
}

# event -- the figures of one output change from a probe's results RES
# (names from edge_meas with prefix NAME): delay and transition (ns); an
# output that did not switch rail to rail is an error naming TAG.
proc yaqa::char::seq::event {res name tag dir vdd} {
    foreach k {d l h} {
        if {[dict get $res ${name}_$k] eq ""} {
            error "probe $tag: the output did not cross its [dict get {d {50 %} l low h high} $k] level ($dir)"
        }
    }
    set v [dict get $res ${name}_v]
    set tol [expr {[yaqa::spec::num char.settle_tol] * $vdd}]
    set want [expr {$dir eq "rise" ? $vdd : 0.0}]
    if {abs($v - $want) > $tol} {
        error "probe $tag: the output stood at $v V at the end of its window, not at its rail"
    }
    return [dict create delay [dict get $res ${name}_d] \
                transition [expr {abs([dict get $res ${name}_h] - [dict get $res ${name}_l])}]]
}

# ---- constraints: setup, hold, recovery, removal, minimum pulse width ---------

# searches -- every constraint search of flip-flop REC (roles R): dict id ->
# search {kind pin dir i j slew_c slew_r fail pass family refkey refx} (a
# pulse width's also q); i indexes the constrained pin's slew
# (char.seq.constraint_slews), j the clock's (or, for a pulse width,
# nothing). DIR is the constrained pin's edge: for setup and hold the data
# pin's, for recovery and removal the asynchronous pin's deasserting edge,
# for a pulse width the edge that starts the pulse. A clock pulse is
# searched capturing each state (q 0 and 1: ids mpw.PIN.DIR.I.q0 and .q1),
# an asynchronous pin's pulse once (q "", the state it forces). The searches
# of one table are one family (see yaqa::char::search::run). Their
# reference is the clock-to-output (pin-to-output) delay at the whole
# bracket's pass end of the table's first constrained slew, one probe for
# each clock slew of a table (the data edge lies that long before or after
# the clock edge, where the delay no longer moves: see
# char.search.pass_base); a pulse width's is its own pass end; removal
# searches judge an excursion and have none. A pulse width is never less
# than the time its edges take to swing rail to rail (char.seq.mpw_swing):
# that is its search's floor.
proc yaqa::char::seq::searches {rec r} {
    set slews [yaqa::spec::get char.seq.constraint_slews]
    set base [yaqa::spec::num char.search.pass_base]
    set per [yaqa::spec::num char.search.pass_per_slew]
    set out {}
    set kinds {}
    foreach p [dict get $r data] {
        foreach kind {setup hold} { foreach dir {rise fall} { lappend kinds [list $kind $p $dir] } }
    }
    dict for {p a} [dict get $r async] {
        set dir [expr {[dict get $a assert] ? "fall" : "rise"}]
        foreach kind {recovery removal} { lappend kinds [list $kind $p $dir] }
    }
    foreach k $kinds {
        lassign $k kind p dir
        set fam $kind.$p.$dir
        set i 0
        foreach sc $slews {
            set j 0
            foreach sr $slews {
                set pass [expr {$base + $per * ($sc + $sr)}]
                dict set out $fam.$i.$j [dict create kind $kind pin $p dir $dir i $i j $j \
                    slew_c $sc slew_r $sr fail [expr {-$pass}] pass $pass family $fam \
                    refkey [expr {$kind eq "removal" ? "" : "$fam.$j"}] \
                    refx [expr {$base + $per * ([lindex $slews 0] + $sr)}]]
                incr j
            }
            incr i
        }
    }
    set ck [dict get $r clock]
    set pulses [list [list $ck rise] [list $ck fall]]
    dict for {p a} [dict get $r async] {
        lappend pulses [list $p [expr {[dict get $a assert] ? "rise" : "fall"}]]
    }
    foreach pd $pulses {
        lassign $pd p dir
        # a clock pulse must serve the capture of either state: one search
        # for each (q0, q1), the table takes the greater; an asynchronous
        # pin's pulse forces one state
        set qs [expr {$p eq $ck ? {0 1} : {""}}]
        foreach q $qs {
            set fam mpw.$p.$dir[expr {$q eq "" ? "" : ".q$q"}]
            set i 0
            foreach sc $slews {
                set id mpw.$p.$dir.$i[expr {$q eq "" ? "" : ".q$q"}]
                set pass [expr {$base + 2 * $per * $sc}]
                dict set out $id [dict create kind mpw pin $p dir $dir i $i j "" q $q slew_c $sc slew_r $sc \
                    fail [yaqa::spec::num char.search.mpw_fail] pass $pass family $fam refkey $id refx $pass \
                    floor [expr {[yaqa::spec::num char.seq.mpw_swing] * $sc \
                                 / ([yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo])}]]
                incr i
            }
        }
    }
    return $out
}

# search_probe -- the probe of search S at offset X (ns); see searches.
# Its timeline comes from Constraint or Pulse; the watched output's change
# to its wanted level is measured from the clock edge (the pulse's
# capturing edge), with its level at the end and its extremes.
proc yaqa::char::seq::search_probe {rec r shape corner s x tag} {
    set load [yaqa::spec::num char.seq.constraint_load]
    set o [watched $r]
    if {[dict get $s kind] eq "mpw"} {
        lassign [Pulse $rec $r $shape $s $x] st tc q
    } else {
        lassign [Constraint $rec $r $shape $s $x] st tc q
    }
    set want [outval $r $o $q]
    set w [window $shape [dict get $s slew_r] $load]
    set tend [expr {max([dict get $st t], $tc) + $w}]
    dict set st t $tend
    set vdd [dict get $corner vdd]
    set dir [expr {$want ? "rise" : "fall"}]
    set meas [list [list cross d $o [expr {$vdd * [yaqa::spec::num char.delay_th]}] $dir $tc] \
                  [list find v $o $tend] [list max hi $o $tc $tend] [list min lo $o $tc $tend]]
    set pr [probe $tag $st [loads $r $load] $meas]
    dict set pr want $want
    return $pr
}

# Constraint -- the timeline of a setup, hold, recovery or removal probe of
# search S at offset X: {script tc q}, the clock edge's 50 % time and the
# state the probe ends in. The constrained pin P moves at X before the
# clock edge (setup, recovery) or X after it (hold, removal): for a data
# pin, from the value the clock would capture to its other one (setup: the
# new value is captured; hold: the old one is), the other data pins where P
# steers the next state (steer); for an asynchronous pin, from asserted to
# deasserted, the data giving the other state (recovery: the clock captures
# it; removal: the state the pin forced is kept). The preamble leaves the
# other state, the pins move to their levels before the edge and the clock
# to its inactive level, char.seq.pre_width passes, then the two measured
# edges.
proc yaqa::char::seq::Constraint {rec r shape s x} {
    set ck [dict get $r clock]
    set act [active $r]
    set p [dict get $s pin]
    set s0 [yaqa::spec::num char.seq.pre_slew]
    lassign [gaps $shape [dict get $s slew_c]] bc ac
    lassign [gaps $shape [dict get $s slew_r]] br ar
    # before: +1, the pin moves X before the clock edge; after: -1
    set sign [expr {[dict get $s kind] in {setup recovery} ? 1 : -1}]
    if {[dict exists $r async $p]} {
        set a [dict get $r async $p]
        set to [dict get $a to]
        set new [expr {![dict get $a assert]}]
        set q [expr {$sign > 0 ? !$to : $to}]
        set st [preamble $rec $r $shape $to]
        at st [dict create $p [dict get $a assert]] $s0
        at st [capture $r [expr {!$to}]] $s0
    } else {
        set new [expr {[dict get $s dir] eq "rise" ? 1 : 0}]
        set side [steer $r $p]
        set q [yaqa::char::logic::value [dict get $r next] [dict merge $side [dict create $p [expr {$sign > 0 ? $new : !$new}]]]]
        set st [preamble $rec $r $shape [expr {!$q}]]
        at st [dict merge $side [dict create $p [expr {!$new}]]] $s0
    }
    at st [dict create $ck [expr {!$act}]] $s0
    wait st [yaqa::spec::num char.seq.pre_width]
    set tc [expr {[dict get $st t] + max($br, $sign * $x + $bc)}]
    edges st [dict create $p $new] [dict get $s slew_c] [expr {$tc - $sign * $x}] 1
    edges st [dict create $ck $act] [dict get $s slew_r] $tc 1
    return [list $st $tc $q]
}

# Pulse -- the timeline of a pulse-width probe of search S, a pulse of
# width X: {script tc q}, the 50 % time of the edge the output answers and
# the state the probe ends in. A clock pulse captures state q from the
# other one: a pulse of the active level captures on its first edge, one of
# the inactive level on its second. An asynchronous pin's pulse forces its
# state from the other one.
proc yaqa::char::seq::Pulse {rec r shape s x} {
    set ck [dict get $r clock]
    set act [active $r]
    set p [dict get $s pin]
    set sc [dict get $s slew_c]
    set s0 [yaqa::spec::num char.seq.pre_slew]
    lassign [gaps $shape $sc] bc ac
    if {$p eq $ck} {
        set q [dict get $s q]
        set st [preamble $rec $r $shape [expr {!$q}]]
        at st [capture $r $q] $s0
        if {[dict get $s dir] eq ($act ? "rise" : "fall")} {
            at st [dict create $ck [expr {!$act}]] $sc
            wait st [yaqa::spec::num char.seq.pre_width]
            set tc [expr {[dict get $st t] + $bc}]
            edges st [dict create $ck $act] $sc $tc 1
            edges st [dict create $ck [expr {!$act}]] $sc [expr {$tc + $x}] 1
        } else {
            set t0 [expr {[dict get $st t] + $bc}]
            edges st [dict create $ck [expr {!$act}]] $sc $t0 1
            set tc [expr {$t0 + $x}]
            edges st [dict create $ck $act] $sc $tc 1
        }
        return [list $st $tc $q]
    }
    set a [dict get $r async $p]
    set to [dict get $a to]
    set st [preamble $rec $r $shape [expr {!$to}]]
    set tc [expr {[dict get $st t] + $bc}]
    edges st [dict create $p [dict get $a assert]] $sc $tc 1
    edges st [dict create $p [expr {![dict get $a assert]}]] $sc [expr {$tc + $x}] 1
    return [list $st $tc $to]
}

# judge -- {margin figure} of search S from its probe's results RES: the
# removal searches judge the output's excursion from the level it holds
# (char.seq.glitch of the supply at most); every other search the delay of
# the output's change to its wanted level against the reference REF (at
# most 1 + char.seq.pushout times it), the output ending at that level. The
# figure is the excursion or the delay; with REF "" the delay is the
# reference. A probe whose output ends elsewhere, or does not cross, has no
# margin.
proc yaqa::char::seq::judge {vdd s res ref} {
    set want [dict get $res want]
    set tol [expr {[yaqa::spec::num char.settle_tol] * $vdd}]
    set v [dict get $res v]
    set ends [expr {abs($v - ($want ? $vdd : 0.0)) <= $tol}]
    if {[dict get $s kind] eq "removal"} {
        set exc [expr {$want ? $vdd - [dict get $res lo] : [dict get $res hi]}]
        set m [expr {[yaqa::spec::num char.seq.glitch] * $vdd - $exc}]
        if {!$ends && $m > 0} { set m 0.0 }
        return [list $m $exc]
    }
    set d [dict get $res d]
    if {$d eq "" || !$ends} { return [list "" ""] }
    if {$ref eq ""} { set ref $d }
    return [list [expr {(1.0 + [yaqa::spec::num char.seq.pushout]) * $ref - $d}] $d]
}

# ---- passive power and capacitance, leakage -------------------------------------

# forced -- the state the asynchronous pins of V (dict) force: the state
# of the one asserted, the roles' 'both' when clear and preset are both
# asserted, "" when none is.
proc yaqa::char::seq::forced {r v} {
    set to {}
    dict for {p a} [dict get $r async] {
        if {[dict exists $v $p] && [dict get $v $p] == [dict get $a assert]} { lappend to [dict get $a to] }
    }
    switch -- [llength $to] {
        0 { return "" }
        1 { return [lindex $to 0] }
    }
    return [dict get $r both]
}

# reachable -- can the flip-flop hold state Q with the inputs of V (dict)?
# Not while its asynchronous pins force the other state.
proc yaqa::char::seq::reachable {r v q} {
    set f [forced $r $v]
    return [expr {$f eq "" || $f == $q}]
}

# passive_edge -- does pin P moving to level TO in state V (dict of every
# other input) with state Q leave every output as it is?
proc yaqa::char::seq::passive_edge {r p to v q} {
    set all [dict merge $v [dict create $p $to]]
    if {![reachable $r $all $q]} { return 0 }
    if {[forced $r $all] ne ""} { return 1 }
    if {$p eq [dict get $r clock] && $to == [active $r]} {
        return [expr {[yaqa::char::logic::value [dict get $r next] $all] == $q}]
    }
    return 1
}

# settle -- after a preamble that left state Q and the clock active, move
# the inputs to the levels of V (dict): data pins first (the clock still
# active), then asynchronous pins, then the clock; fast edges.
proc yaqa::char::seq::settle {sVar r v} {
    upvar 1 $sVar s
    set s0 [yaqa::spec::num char.seq.pre_slew]
    set ck [dict get $r clock]
    set d {}; set a {}
    dict for {p x} $v {
        if {$p in [dict get $r data]} { dict set d $p $x }
        if {[dict exists $r async $p]} { dict set a $p $x }
    }
    if {[dict size $d]} { at s $d $s0 }
    if {[dict size $a]} { at s $a $s0 }
    if {[dict exists $v $ck]} { at s [dict create $ck [dict get $v $ck]] $s0 }
}

# passive_states -- for input P: the list of {v q edges when} of every
# state of the other inputs V (dict) and Q in which P's edge from its level
# after 'settle' is passive; EDGES lists the levels P is moved to (one or
# two). A data pin that steers the next state at neither level of P (a
# scan flip-flop's D while SCE selects SCD) is left out of the state: the
# states that differ in such pins alone are one, measured in the first of
# them, and its WHEN (a dict of the pins it names) leaves them out, as the
# kit's Liberty writes sg13g2_sdfrbp_1's (CLK: "(RESET_B * SCD * SCE * Q *
# !Q_N)", no D). A cell with one data pin has no such pin.
proc yaqa::char::seq::passive_states {rec r p} {
    set others [lsearch -all -inline -exact -not [dict get $rec inputs] $p]
    set out {}
    set seen {}
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set v [yaqa::char::logic::vector $others $k]
        foreach q {0 1} {
            if {![reachable $r $v $q]} continue
            # P's level after the preamble: the clock active, an asynchronous
            # pin deasserted, a data pin as the capture of Q left it
            if {$p eq [dict get $r clock]} {
                set l [active $r]
            } elseif {[dict exists $r async $p]} {
                set l [expr {![dict get $r async $p assert]}]
            } else {
                set l [dict get [capture $r $q] $p]
            }
            if {![reachable $r [dict merge $v [dict create $p $l]] $q]} continue
            if {![passive_edge $r $p [expr {!$l}] $v $q]} continue
            set edges [list [expr {!$l}]]
            if {[passive_edge $r $p $l $v $q]} { lappend edges $l }
            set wv [Steering $r $p $v]
            if {[dict exists $seen [list $wv $q $edges]]} continue
            dict set seen [list $wv $q $edges] 1
            lappend out [list $v $q $edges $wv]
        }
    }
    return $out
}

# Steering -- the inputs of V (dict, every input but P) less each data pin
# D that another data pin S (not P) at its level in V deselects: with S
# there, the next state does not depend on D whatever the other data pins
# (P included) are. A scan flip-flop's SCE deselects D at 1 and SCD at 0;
# nothing deselects SCE.
proc yaqa::char::seq::Steering {r p v} {
    set data [dict get $r data]
    set out {}
    dict for {d x} $v {
        if {$d in $data && [Deselected $r $d [dict filter $v script {k y} {expr {$k in $data && $k ni [list $d $p]}}] $p]} continue
        dict set out $d $x
    }
    return $out
}

# Deselected -- is data pin D deselected by one of the data pins of FIXED
# (dict pin -> level): at that level, the next state does not depend on D
# for any levels of the other data pins?
proc yaqa::char::seq::Deselected {r d fixed p} {
    set data [dict get $r data]
    dict for {sp sl} $fixed {
        set free [lsearch -all -inline -exact -not [lsearch -all -inline -exact -not $data $d] $sp]
        set depends 0
        for {set k 0} {$k < (1 << [llength $free])} {incr k} {
            set w [dict merge [yaqa::char::logic::vector $free $k] [dict create $sp $sl]]
            if {[yaqa::char::logic::value [dict get $r next] [dict replace $w $d 0]]
                != [yaqa::char::logic::value [dict get $r next] [dict replace $w $d 1]]} { set depends 1; break }
        }
        if {!$depends} { return 1 }
    }
    return 0
}

# passive -- the probe of input P's passive edges in state {V Q EDGES} at
# each slew of SLEWS (a dict slew index -> slew) in turn: each edge's
# supply and ground charges over its window and the charge into P over its
# capacitance window (char.cap_window, as the combinational table bench
# takes it), names eI_N, gI_N and cI_N for slew index I and edge N; every
# output's level at the end. A state whose two edges are both passive comes
# back to itself after them, so its slews follow one another in one
# transient; one whose return edge is not passive takes one probe a slew
# (see passive_probes).
proc yaqa::char::seq::passive {rec r shape corner p state slews tag} {
    lassign $state v q edges
    set load [yaqa::spec::num char.seq.constraint_load]
    set st [preamble $rec $r $shape $q]
    settle st $r $v
    set meas {}
    dict for {i slew} $slews {
        set k 0
        foreach to $edges {
            set tstart [dict get $st t]
            lassign [gaps $shape $slew] b a
            set t50 [at st [dict create $p $to] $slew 1]
            set w [window $shape $slew $load]
            lassign [yaqa::char::entry::cap_windows [dict create T1 $tstart T2 [expr {$t50 + $a}] \
                T3 $tstart T4 [expr {$t50 + $a}] STOP [expr {$t50 + $w}] STEP 0] $shape $slew] rs re fs fe
            lassign [expr {$to ? [list $rs $re] : [list $fs $fe]}] cs ce
            lappend meas [list charge e${i}_$k vdd $tstart [expr {$t50 + $w}]] \
                [list charge g${i}_$k vss $tstart [expr {$t50 + $w}]] \
                [list charge c${i}_$k $p $cs $ce]
            dict set st t [expr {$t50 + $w}]
            incr k
        }
    }
    foreach o [dict keys [dict get $r outs]] {
        lappend meas [list find v_$o $o [dict get $st t]]
    }
    return [probe $tag $st [loads $r $load] $meas]
}

# passive_probes -- the probes of input P's passive edges in its K-th
# state STATE at every slew of char.slews: one probe (tag pp.P.K) when both
# its edges are passive, else one a slew (pp.P.K.I).
proc yaqa::char::seq::passive_probes {rec r shape corner p k state} {
    set all {}
    set i 0
    foreach slew [yaqa::spec::get char.slews] { dict set all $i $slew; incr i }
    if {[llength [lindex $state 2]] == 2} {
        return [list [passive $rec $r $shape $corner $p $state $all pp.$p.$k]]
    }
    return [lmap {i slew} $all { passive $rec $r $shape $corner $p $state [dict create $i $slew] pp.$p.$k.$i }]
}

# leak_probe -- the probe of the leakage in state {V Q} (V: every input):
# the state set up, char.seq.leak_settle to settle, then the supply's
# charge over char.seq.leak_window; every output's level. Its largest time
# step is char.seq.leak_settle / char.seq.leak_steps.
proc yaqa::char::seq::leak_probe {rec r shape corner v q tag} {
    set st [preamble $rec $r $shape $q]
    settle st $r $v
    wait st [yaqa::spec::num char.seq.leak_settle]
    set t0 [dict get $st t]
    wait st [yaqa::spec::num char.seq.leak_window]
    set meas [list [list charge i vdd $t0 [dict get $st t]]]
    foreach o [dict keys [dict get $r outs]] {
        lappend meas [list find v_$o $o [dict get $st t]]
    }
    set p [probe $tag $st [loads $r [yaqa::spec::num char.seq.constraint_load]] $meas]
    # the largest step sized to the long waits (the edges' breakpoints set
    # the steps where things move)
    dict set p step [expr {[yaqa::spec::num char.seq.leak_settle] / [yaqa::spec::num char.seq.leak_steps]}]
    return $p
}

# outputs_hold -- error unless every output in results RES stands at its
# level for state Q (within char.settle_tol of the supply).
proc yaqa::char::seq::outputs_hold {r res q vdd tag} {
    set tol [expr {[yaqa::spec::num char.settle_tol] * $vdd}]
    dict for {o pol} [dict get $r outs] {
        set want [expr {[outval $r $o $q] ? $vdd : 0.0}]
        set got [dict get $res v_$o]
        if {abs($got - $want) > $tol} {
            error "probe $tag: output $o stood at $got V, not at its level for state $q"
        }
    }
}

# when -- the Liberty 'when' of a state: the inputs of V (dict) in the
# cell's input order, then the outputs at their levels for Q, as the kit
# writes them ("!CLK&!D&!RESET_B&!Q&Q_N").
proc yaqa::char::seq::when {rec r v q} {
    set terms {}
    foreach p [dict get $rec inputs] {
        if {![dict exists $v $p]} continue
        lappend terms [expr {[dict get $v $p] ? $p : "!$p"}]
    }
    dict for {o pol} [dict get $r outs] {
        lappend terms [expr {[outval $r $o $q] ? $o : "!$o"}]
    }
    return [join $terms &]
}

# ---- one flip-flop at one corner --------------------------------------------------

# Table -- a table dict (see yaqa::char::liberty::write) of template key
# TKEY (a spec name) over the index lists I1 and I2 (I2 may be empty).
proc yaqa::char::seq::Table {tkey i1 i2 values} {
    set t [dict create template [yaqa::spec::get $tkey] index_1 $i1]
    if {[llength $i2]} { dict set t index_2 $i2 }
    dict set t values $values
    return $t
}

# Grid -- the rows of a table over I (rows) and J (columns) from the dict
# FIG keyed "i,j".
proc yaqa::char::seq::Grid {ni nj fig} {
    set rows {}
    for {set i 0} {$i < $ni} {incr i} {
        set row {}
        for {set j 0} {$j < $nj} {incr j} { lappend row [dict get $fig $i,$j] }
        lappend rows $row
    }
    return $rows
}

# Runner -- a search's runner: the probes of one round into decks of their
# own (PREFIX_rROUND_k), each result with the probe's wanted level added.
proc yaqa::char::seq::Runner {dir prefix rec corner shape probes round} {
    set res [yaqa::char::probe::run $dir ${prefix}_r$round $rec $corner $shape $probes "search round $round"]
    foreach p $probes {
        dict set res [dict get $p tag] want [dict get $p want]
    }
    return $res
}

# cell_data -- the Liberty data of flip-flop REC at CORNER (see
# yaqa::char::liberty::write), every figure from probes in run folder DIR
# with the corner's input edges SHAPE.
proc yaqa::char::seq::cell_data {rec corner shape dir} {
    set r [roles $rec]
    set cell [dict get $rec name]
    set cn [dict get $corner name]
    set vdd [dict get $corner vdd]
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    set ns [llength $slews]; set nl [llength $loads]
    set pre ${cell}_$cn
    # -- the tables, the passive edges and the leakage: one batch of probes
    set probes {}
    for {set i 0} {$i < $ns} {incr i} {
        for {set j 0} {$j < $nl} {incr j} {
            if {$i == 0} { lappend probes [clock_q $rec $r $shape $corner $slews [lindex $loads $j] cq.$j] }
            dict for {p a} [dict get $r async] {
                lappend probes [async_q $rec $r $shape $corner $p [lindex $slews $i] [lindex $loads $j] aq.$p.$i.$j]
            }
        }
    }
    set pstates {}
    foreach p [dict get $rec inputs] {
        dict set pstates $p [passive_states $rec $r $p]
        set k 0
        foreach stt [dict get $pstates $p] {
            lappend probes {*}[passive_probes $rec $r $shape $corner $p $k $stt]
            incr k
        }
    }
    set lstates {}
    set ins [dict get $rec inputs]
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set v [yaqa::char::logic::vector $ins $k]
        foreach q {0 1} {
            if {![reachable $r $v $q]} continue
            lappend lstates [list $v $q]
            lappend probes [leak_probe $rec $r $shape $corner $v $q lk.$k.$q]
        }
    }
    yaqa::util::progress "$cell at $cn: [llength $probes] table, passive and leakage probes"
    set c0 [yaqa::char::pool::tally]
    set w0 [clock milliseconds]
    set res [yaqa::char::probe::run $dir ${pre}_tab $rec $corner $shape $probes "$cell tables, passive edges and leakage"]
    Cost $cell tables $c0 $w0
    # -- the constraint searches
    set ss [searches $rec $r]
    yaqa::util::progress "$cell at $cn: [dict size $ss] constraint searches"
    set c0 [yaqa::char::pool::tally]
    set w0 [clock milliseconds]
    set found [yaqa::char::search::run $ss \
                   [list yaqa::char::seq::search_probe $rec $r $shape $corner] \
                   [list yaqa::char::seq::judge $vdd] \
                   [list yaqa::char::seq::Runner $dir ${pre}_srch $rec $corner $shape] refs]
    Cost $cell searches $c0 $w0
    yaqa::util::spit [file join $dir ${pre}_searches.txt] [Trace $found $refs]

    return [Assemble $rec $r $corner $res $found $pstates $lstates]
}

# Trace -- the text of the searches' file (RUN_searches.txt): each
# reference, then each search's result, rounds, probes, bracket, start (the
# predicted value it was bracketed around, or "whole") and its probes
# (rROUND x:margin, "-" for none).
proc yaqa::char::seq::Trace {found refs} {
    set L {}
    dict for {k v} $refs { lappend L "reference $k: [format %.5g $v] ns" }
    dict for {id f} $found {
        set tr [lmap t [dict get $f trace] {
            lassign $t k x m
            format "r%d %.5g:%s" $k $x [expr {$m eq "" ? "-" : [format %.3g $m]}]
        }]
        lappend L "$id: [format %.5g [dict get $f value]] ns after [dict get $f rounds] rounds, [dict get $f probes] probes, bracket [lmap x [dict get $f bracket] {expr {$x eq "" ? "-" : [format %.5g $x]}}], start [dict get $f start]; [join $tr { }]"
    }
    return "[join $L \n]\n"
}

# Cost -- add to costs(CELL,PART) the transients, CPU seconds and wall
# seconds spent since the tally C0 and the time W0 (ms).
proc yaqa::char::seq::Cost {cell part c0 w0} {
    variable costs
    set c1 [yaqa::char::pool::tally]
    set k $cell,$part
    if {![info exists costs($k)]} { set costs($k) {0 0.0 0.0} }
    lassign $costs($k) tr cpu wl
    set costs($k) [list [expr {$tr + [dict get $c1 transients] - [dict get $c0 transients]}] \
                       [expr {$cpu + [dict get $c1 cpu] - [dict get $c0 cpu]}] \
                       [expr {$wl + ([clock milliseconds] - $w0) / 1000.0}]]
}

# Assemble -- the Liberty data of a flip-flop from its probes' results RES,
# the searches' results FOUND and the states measured: each arc family's
# entries from its own procedure.
proc yaqa::char::seq::Assemble {rec r corner res found pstates lstates} {
    set vdd [dict get $corner vdd]
    set arcs {}
    set power {}
    foreach part [list [ClockArcs $r $res $vdd] [AsyncArcs $r $res $vdd]] {
        lassign $part a p
        lappend arcs {*}$a
        lappend power {*}$p
    }
    lappend arcs {*}[ConstraintArcs $r $found]
    set pins [OutputPins $rec $r]
    lassign [InputPins $rec $r $res $pstates $vdd] ins p
    set pins [dict merge $pins $ins]
    lappend power {*}$p
    set leak [Leakage $rec $r $res $lstates $vdd]
    return [dict create area [dict get $rec area] footprint [dict get $rec footprint] \
                leakage $leak cell_leakage [yaqa::char::entry::cell_leakage $leak] pins $pins arcs $arcs \
                power $power ff [dict get $rec ff]]
}

# DelayTables -- a timing arc's tables dict over the delay grid from FIG
# (dict KEY -> "i,j" -> value) for each table key of KEYS, and the template
# spec name TKEY.
proc yaqa::char::seq::DelayTables {fig keys tkey} {
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    set tabs {}
    foreach k $keys {
        dict set tabs $k [Table $tkey $slews $loads [Grid [llength $slews] [llength $loads] [dict get $fig $k]]]
    }
    return $tabs
}

# ClockArcs -- the clock-to-output arcs and their internal power, from the
# clock_q probes, one a load (event 1 sets state 1, event 2 state 0, at
# each slew): {arcs power}.
proc yaqa::char::seq::ClockArcs {r res vdd} {
    set loads [yaqa::spec::get char.loads]
    set ns [llength [yaqa::spec::get char.slews]]
    set ck [dict get $r clock]
    set ctype [expr {[dict get $r edge] eq "rise" ? "rising" : "falling"}]
    set arcs {}
    set power {}
    foreach o [dict keys [dict get $r outs]] {
        set fig {}
        for {set i 0} {$i < $ns} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set tag cq.$j
                set rr [dict get $res $tag]
                set c [lindex $loads $j]
                foreach ev {1 2} q {1 0} {
                    set dir [expr {[outval $r $o $q] ? "rise" : "fall"}]
                    set e [event $rr i${i}e$ev$o $tag $dir $vdd]
                    dict set fig cell_$dir $i,$j [dict get $e delay]
                    dict set fig ${dir}_transition $i,$j [dict get $e transition]
                    dict set fig ${dir}_power $i,$j [yaqa::char::entry::internal \
                        [yaqa::char::entry::energy [dict get $rr i${i}e${ev}_e] [dict get $rr i${i}e${ev}_g] $vdd] $c $vdd]
                }
            }
        }
        lappend arcs [dict create from $ck to $o type ${ctype}_edge sense non_unate \
            tables [DelayTables $fig {cell_rise rise_transition cell_fall fall_transition} char.template]]
        lappend power [dict create pin $o related $ck when "" \
            tables [DelayTables $fig {rise_power fall_power} char.power_template]]
    }
    return [list $arcs $power]
}

# AsyncArcs -- each asynchronous pin's arcs to every output (clear or
# preset, as the output falls or rises) and their internal power, from the
# async_q probes: {arcs power}; the power of the output's other edge is a
# scalar 0.
proc yaqa::char::seq::AsyncArcs {r res vdd} {
    set loads [yaqa::spec::get char.loads]
    set ns [llength [yaqa::spec::get char.slews]]
    set arcs {}
    set power {}
    dict for {p a} [dict get $r async] {
        foreach o [dict keys [dict get $r outs]] {
            set to [dict get $a to]
            set dir [expr {[outval $r $o $to] ? "rise" : "fall"}]
            set fig {}
            for {set i 0} {$i < $ns} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set tag aq.$p.$i.$j
                    set rr [dict get $res $tag]
                    set e [event $rr e1$o $tag $dir $vdd]
                    dict set fig cell_$dir $i,$j [dict get $e delay]
                    dict set fig ${dir}_transition $i,$j [dict get $e transition]
                    dict set fig ${dir}_power $i,$j [yaqa::char::entry::internal \
                        [yaqa::char::entry::energy [dict get $rr e1_e] [dict get $rr e1_g] $vdd] [lindex $loads $j] $vdd]
                }
            }
            set pdir [expr {[dict get $a assert] ? "rise" : "fall"}]
            set type [expr {[outval $r $o $to] ? "preset" : "clear"}]
            set sense [expr {$pdir eq $dir ? "positive_unate" : "negative_unate"}]
            lappend arcs [dict create from $p to $o type $type sense $sense \
                tables [DelayTables $fig [list cell_$dir ${dir}_transition] char.template]]
            set other [expr {$dir eq "rise" ? "fall" : "rise"}]
            set tabs [DelayTables $fig [list ${dir}_power] char.power_template]
            dict set tabs ${other}_power [yaqa::char::liberty::scalar 0]
            lappend power [dict create pin $o related $p when "" tables $tabs]
        }
    }
    return [list $arcs $power]
}

# ConstraintArcs -- one constraint group a kind and pin (setup, hold,
# recovery, removal: related to the clock; a pin's minimum pulse widths:
# to itself), a table an edge, from the searches' results FOUND.
proc yaqa::char::seq::ConstraintArcs {r found} {
    set cs [yaqa::spec::get char.seq.constraint_slews]
    set nc [llength $cs]
    set ck [dict get $r clock]
    set ctype [expr {[dict get $r edge] eq "rise" ? "rising" : "falling"}]
    set arcs {}
    dict for {kp dirs} [Groups $found] {
        lassign $kp kind p
        set tabs {}
        foreach dir {rise fall} {
            if {![dict exists $dirs $dir]} continue
            set fig [dict get $dirs $dir]
            if {$kind eq "mpw"} {
                dict set tabs ${dir}_constraint [Table char.mpw_template $cs {} [list [lmap i [lsearch -all $cs *] {dict get $fig $i}]]]
            } else {
                dict set tabs ${dir}_constraint [Table char.constraint_template $cs $cs [Grid $nc $nc $fig]]
            }
        }
        if {$kind eq "mpw"} {
            lappend arcs [dict create from $p to $p type min_pulse_width sense "" tables $tabs]
        } else {
            lappend arcs [dict create from $ck to $p type ${kind}_$ctype sense "" tables $tabs]
        }
    }
    return $arcs
}

# OutputPins -- the output pins' entries: direction, function and the
# capacitance limits of the specification.
proc yaqa::char::seq::OutputPins {rec r} {
    set pins {}
    foreach o [dict keys [dict get $r outs]] {
        dict set pins $o [dict create direction output function [dict get $rec functions $o] \
                              min_capacitance [yaqa::spec::get char.lib.min_capacitance] \
                              max_capacitance [yaqa::spec::get char.lib.max_capacitance]]
    }
    return $pins
}

# InputPins -- each input's entries from its passive edges (the passive
# probes of the states PSTATES): {pins power}, its capacitance (at the
# stated slew, char.lib.pin_state_rule over the states; the ranges over
# every state and slew) and one internal_power group a state with 'when'
# and one without (char.lib.power_default_rule of the states, per slew); a
# state's edge that is not passive is a scalar 0.
proc yaqa::char::seq::InputPins {rec r res pstates vdd} {
    set slews [yaqa::spec::get char.slews]
    set ns [llength $slews]
    set ck [dict get $r clock]
    lassign [yaqa::char::entry::point] pi
    set pins {}
    set power {}
    foreach p [dict get $rec inputs] {
        set caps {rise {} fall {}}
        set cpoint {rise {} fall {}}
        set sums {rise {} fall {}}
        set k 0
        foreach stt [dict get $pstates $p] {
            lassign $stt v q edges wv
            set tabs {}
            set got {}
            for {set i 0} {$i < $ns} {incr i} {
                set tag [expr {[llength $edges] == 2 ? "pp.$p.$k" : "pp.$p.$k.$i"}]
                set rr [dict get $res $tag]
                outputs_hold $r $rr $q $vdd $tag
                set n 0
                foreach to $edges {
                    set dir [expr {$to ? "rise" : "fall"}]
                    set e [yaqa::char::entry::energy [dict get $rr e${i}_$n] [dict get $rr g${i}_$n] $vdd]
                    set c [expr {abs([dict get $rr c${i}_$n]) / ([yaqa::char::entry::cap_swing] * $vdd) * 1e12}]
                    dict lappend got $dir $e
                    dict lappend caps $dir $c
                    if {$i == $pi} { dict lappend cpoint $dir $c }
                    incr n
                }
            }
            foreach dir {rise fall} {
                if {[dict exists $got $dir]} {
                    dict set tabs ${dir}_power [Table char.passive_template $slews {} [list [dict get $got $dir]]]
                    dict lappend sums $dir [dict get $got $dir]
                } else {
                    dict set tabs ${dir}_power [yaqa::char::liberty::scalar 0]
                }
            }
            lappend power [dict create pin $p related "" when [when $rec $r $wv $q] tables $tabs]
            incr k
        }
        # the group without 'when': per slew, char.lib.power_default_rule of the states'
        set tabs {}
        foreach dir {rise fall} {
            set rows [dict get $sums $dir]
            if {![llength $rows]} continue
            set row {}
            for {set i 0} {$i < $ns} {incr i} {
                lappend row [yaqa::char::liberty::pick [yaqa::spec::get char.lib.power_default_rule] [lmap x $rows {lindex $x $i}]]
            }
            dict set tabs ${dir}_power [Table char.passive_template $slews {} [list $row]]
        }
        lappend power [dict create pin $p related "" when "" tables $tabs]
        foreach dir {rise fall} {
            if {![llength [dict get $cpoint $dir]]} { error "[dict get $rec name]: input $p has no passive $dir edge to measure its capacitance" }
        }
        set rule [yaqa::spec::get char.lib.pin_state_rule]
        set a [yaqa::char::entry::input_pin [yaqa::char::liberty::pick $rule [dict get $cpoint rise]] \
                   [yaqa::char::liberty::pick $rule [dict get $cpoint fall]] \
                   [dict get $caps rise] [dict get $caps fall]]
        if {$p eq $ck} { set a [dict merge [dict create clock true] $a] }
        if {$p in [dict get $r data]} { dict set a nextstate_type data }
        dict set pins $p $a
    }
    return [list $pins $power]
}

# Leakage -- the leakage of every state of LSTATES (dict 'when' -> pW): the
# supply's charge of its leak probe over char.seq.leak_window.
proc yaqa::char::seq::Leakage {rec r res lstates vdd} {
    set leak {}
    set T [yaqa::spec::num char.seq.leak_window]
    foreach ls $lstates {
        lassign $ls v q
        set bits [join [dict values $v] ""]
        set tag lk.[Bits $bits].$q
        set rr [dict get $res $tag]
        outputs_hold $r $rr $q $vdd $tag
        dict set leak [when $rec $r $v $q] [expr {[dict get $rr i] * $vdd / ($T * 1e-9) * 1e12}]
    }
    return $leak
}

# Groups -- the searches' results FOUND (id -> {value ...}) by table: dict
# {kind pin} -> dir -> point -> value, the point "i,j" (a pulse width's
# "i"). A clock pulse width is the greater of its two searches (the
# captures of 0 and of 1, ids ending .q0 and .q1): a pulse must serve both.
proc yaqa::char::seq::Groups {found} {
    set groups {}
    dict for {id f} $found {
        lassign [split $id .] kind p dir i j
        set v [dict get $f value]
        if {$kind eq "mpw"} {
            if {[dict exists $groups [list $kind $p] $dir $i]} {
                set v [yaqa::char::liberty::pick max [list $v [dict get $groups [list $kind $p] $dir $i]]]
            }
            dict set groups [list $kind $p] $dir $i $v
            continue
        }
        dict set groups [list $kind $p] $dir [expr {$j eq "" ? $i : "$i,$j"}] $v
    }
    return $groups
}

# Bits -- the number of a string of bits, the first the most significant.
proc yaqa::char::seq::Bits {bits} {
    set n 0
    foreach b [split $bits ""] { set n [expr {2 * $n + $b}] }
    return $n
}
