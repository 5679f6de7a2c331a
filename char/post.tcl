# post.tcl -- yaqa::char::post: the post-extraction checks of 'yaqa char
# check' on the extracted netlist with parasitics:
#   resim -- one arc re-simulated on an independent bench (char/resim.sp:
#            a real gate drives the input, a load off the grid, crossings
#            found here from wrdata waveforms) against the Liberty tables
#            interpolated at the measured slew and that load; a
#            flip-flop's clock arc from two active clock edges that capture
#            1 and 0;
#   func  -- ngspice (char/func.sp) against the Verilog model under iverilog
#            (char/func_tb.v): the same stimulus, the same sample times,
#            every output. A combinational cell's stimulus is every input
#            vector and every one-input change both ways; a flip-flop's a
#            clock with its data changing during both clock levels
#            (ff_stimulus).
# Each reads the cell's description (yaqa::char::describe: its function
# or its ff group, ports and arcs).

namespace eval yaqa::char::post {}

# edge -- the measured edge of the input (column 1) and output (column 2)
# between FROM and the window's end: dict {in_dir out_dir slew delay
# transition} in ns; dir is rise or fall.
proc yaqa::char::post::edge {rows vdd from to} {
    set th [expr {$vdd * [yaqa::spec::num char.delay_th]}]
    set lo [expr {$vdd * [yaqa::spec::num char.slew_lo]}]
    set hi [expr {$vdd * [yaqa::spec::num char.slew_hi]}]
    set out {}
    foreach col {1 2} name {in out} {
        set a [yaqa::char::wave::level $rows $col $from]
        set b [yaqa::char::wave::level $rows $col $to]
        if {abs($b - $a) < 0.5 * $vdd} {
            error "the $name node does not switch between [format %.4g $from] and [format %.4g $to] s ($a V -> $b V)"
        }
        dict set out ${name}_dir [expr {$b > $a ? "rise" : "fall"}]
        dict set out ${name}_50 [yaqa::char::wave::crossing $rows $col $th $from]
        dict set out ${name}_tr [expr {abs([yaqa::char::wave::crossing $rows $col $hi $from] - [yaqa::char::wave::crossing $rows $col $lo $from]) * 1e9}]
    }
    dict set out slew [dict get $out in_tr]
    dict set out delay [expr {([dict get $out out_50] - [dict get $out in_50]) * 1e9}]
    dict set out transition [dict get $out out_tr]
    return $out
}

# ---- re-simulation of one arc -----------------------------------------------------

# resim_deck -- write the re-simulation bench of the first arc of cell
# DESC (yaqa::char::cells::describe) at one corner; DRVNET is the netlist that
# holds the driving cell (char.resim.driver): the cell's own NETLIST,
# another yq cell's extracted netlist, or the kit's. A combinational cell's
# other inputs are held as in the table bench, and the driver's input
# rises and falls once; a flip-flop's first arc starts at its clock, which
# the driver moves through three active edges (ResimFF). Returns {deck
# wavefile windows}: each window {from to} (s) holds one measured edge of
# the arc's input and output; the files are named resim_CELL_CORNER.
proc yaqa::char::post::resim_deck {dir desc corner netlist drvnet} {
    set cell [dict get $desc name]
    lassign [lindex [dict get $desc arcs] 0] in out
    set map [yaqa::char::pool::corner_map $cell $corner $netlist]
    set drv [yaqa::spec::get char.resim.driver]
    if {$drvnet eq $netlist} {
        set inc "* the driver is a $drv of the netlist above"
    } else {
        yaqa::util::need_file $drvnet "netlist of the driving cell $drv"
        set inc ".include $drvnet"
    }
    set vdd [dict get $corner vdd]
    set nodes [dict create $in in $out out VDD vdd VSS vss]
    set ramp [yaqa::spec::num char.resim.driver_ramp]
    set win [yaqa::spec::num char.resim.window]
    set t1 [yaqa::spec::num char.lead]
    set f yaqa::char::pool::fmt
    if {[dict size [dict get $desc ff]]} {
        lassign [ResimFF $desc $corner $nodes] nodes side pwl windows stop note
    } else {
        set side {}
        set fn [dict get $desc functions $out]
        dict for {p v} [yaqa::char::logic::side $fn $in [dict get $desc inputs]] {
            dict set nodes $p side_$p
            lappend side "VSIDE_$p side_$p 0 [expr {$v ? $vdd : 0}]"
        }
        foreach o [dict get $desc outputs] {
            if {$o ne $out} { dict set nodes $o open_$o }
        }
        set t3 [expr {$t1 + $win}]
        set stop [expr {$t3 + $win}]
        set pwl [list 0 0 [$f $t1]n 0 [$f [expr {$t1 + $ramp}]]n $vdd [$f $t3]n $vdd [$f [expr {$t3 + $ramp}]]n 0]
        set windows [list [list $t1 $t3] [list $t3 $stop]]
        set note "the other inputs are held where $in steers $out (as in the table bench)"
    }
    set name resim_${cell}_[dict get $corner name]
    dict set map IN $in
    dict set map OUT $out
    dict set map DRIVER $drv
    dict set map DRVINCLUDE $inc
    dict set map SIDE [expr {[llength $side] ? [join $side \n] : "* no other input"}]
    dict set map NOTE $note
    dict set map RAMP $ramp
    dict set map CIN [yaqa::spec::get char.resim.driver_load]
    dict set map LOAD [yaqa::spec::get char.resim.load]
    dict set map DRVPWL [join $pwl " "]
    dict set map STOP [$f $stop]
    dict set map STEP [yaqa::spec::get char.resim.step]
    dict set map WAVE $name.txt
    dict set map PINS [yaqa::char::pool::pins $netlist $cell $nodes]
    dict set map DRVPINS [yaqa::char::pool::pins $drvnet $drv [dict create A drv Y in VDD vdd VSS vss]]
    yaqa::util::spit [file join $dir $name.sp] [yaqa::char::pool::template resim.sp $map]
    return [list $name.sp $name.txt [lmap w $windows {lmap t $w {expr {$t * 1e-9}}}]]
}

# DriverLevel -- the level of the driving cell's input (char.resim.driver,
# its function from the specification) that puts LEVEL on its output.
proc yaqa::char::post::DriverLevel {level} {
    set drv [yaqa::spec::get char.resim.driver]
    set fn [yaqa::char::logic::parse [dict get [yaqa::spec::get char.$drv.function] Y]]
    foreach x {0 1} {
        if {[yaqa::char::logic::value $fn [dict create A $x]] == $level} { return $x }
    }
    yaqa::util::fail "the re-simulation's driver $drv cannot put $level on its output"
}

# ResimFF -- the re-simulation timeline of a flip-flop whose first arc
# starts at its clock (roles from its ff group, see yaqa::char::seq::roles):
# the clock at its inactive level, the asynchronous pins deasserted, the
# data giving state 0; three active clock edges char.resim.window apart,
# each after an inactive one: the first captures 0 (not measured), the
# second 1 and the third 0, the data moved (linear ramps of
# char.resim.driver_ramp) halfway through the inactive level before each;
# every output carries char.resim.load, as the tables' outputs all carry
# their load. Returns {nodes side pwl windows stop note}: NODES with the
# other pins added, the SIDE sources and loads, the driver's PWL, the two
# measured windows (ns) and the end.
proc yaqa::char::post::ResimFF {desc corner nodes} {
    set r [yaqa::char::seq::roles $desc]
    lassign [lindex [dict get $desc arcs] 0] in out
    if {$in ne [dict get $r clock]} {
        yaqa::util::fail "[dict get $desc name]: the re-simulated arc (the first of char.[dict get $desc name].arcs) of a flip-flop starts at its clock, not at $in"
    }
    set vdd [dict get $corner vdd]
    set f yaqa::char::pool::fmt
    set ramp [yaqa::spec::num char.resim.driver_ramp]
    set win [yaqa::spec::num char.resim.window]
    set t1 [yaqa::spec::num char.lead]
    set act [yaqa::char::seq::active $r]
    # the clock's edges: active at t1, t1+2w, t1+4w; inactive between
    set lv [DriverLevel [expr {!$act}]]
    set pwl [list 0 [expr {$lv * $vdd}]]
    for {set k 0} {$k < 5} {incr k} {
        set t [expr {$t1 + $k * $win}]
        set nl [DriverLevel [expr {$k % 2 ? !$act : $act}]]
        lappend pwl [$f $t]n [expr {$lv * $vdd}] [$f [expr {$t + $ramp}]]n [expr {$nl * $vdd}]
        set lv $nl
    }
    # the data: state 0, then 1 before the second active edge, 0 before the third
    set levels [dict merge [yaqa::char::seq::deasserted $r] [yaqa::char::seq::capture $r 0]]
    set moves [list [list [expr {$t1 + 1.5 * $win}] [yaqa::char::seq::capture $r 1]] \
                   [list [expr {$t1 + 3.5 * $win}] [yaqa::char::seq::capture $r 0]]]
    set side {}
    dict for {p v} $levels {
        dict set nodes $p side_$p
        set pts [list 0 [expr {$v * $vdd}]]
        foreach m $moves {
            lassign $m t vals
            if {![dict exists $vals $p] || [dict get $vals $p] == $v} continue
            set nv [dict get $vals $p]
            lappend pts [$f $t]n [expr {$v * $vdd}] [$f [expr {$t + $ramp}]]n [expr {$nv * $vdd}]
            set v $nv
        }
        lappend side "VSIDE_$p side_$p 0 PWL([join $pts " "])"
    }
    foreach o [dict get $desc outputs] {
        if {$o eq $out} continue
        dict set nodes $o load_$o
        lappend side "CL_$o load_$o 0 [yaqa::spec::get char.resim.load]p"
    }
    set windows [list [list [expr {$t1 + 2 * $win}] [expr {$t1 + 3 * $win}]] \
                     [list [expr {$t1 + 4 * $win}] [expr {$t1 + 5 * $win}]]]
    set note "three active edges of $in, the first capturing 0 (not measured), the second 1, the third 0; the data ([join [dict get $r data] {, }]) moved halfway through the inactive level before each, asynchronous pins deasserted; every output loaded"
    return [list $nodes $side $pwl $windows [expr {$t1 + 5 * $win}] $note]
}

# resim_compare -- the measured edges of the re-simulation of cell DESC's
# first arc (one in each window of WINDOWS, from resim_deck) against the
# Liberty tables of TREE: a list of {name ok measured table detail}, one
# for each delay and each transition of each edge. A combinational arc's
# measured sense must be its timing_sense; an edge arc's input edge must
# be the one its timing_type names (rising_edge: rise).
proc yaqa::char::post::resim_compare {tree desc rows vdd windows} {
    set cell [dict get $desc name]
    lassign [lindex [dict get $desc arcs] 0] in out
    set load [yaqa::spec::num char.resim.load]
    set rel [yaqa::spec::num tol.resim_rel]
    set abs [expr {[yaqa::spec::num tol.resim_abs] * 1e9}]
    set type ""
    foreach g [yaqa::char::liberty::timings $tree $cell] {
        if {[dict get $g pin] eq $out && [dict get $g related] eq $in} { set type [dict get $g type]; break }
    }
    set res {}
    foreach w $windows {
        lassign $w from to
        set e [edge $rows $vdd $from $to]
        set od [dict get $e out_dir]
        set sense [expr {[dict get $e in_dir] eq $od ? "positive_unate" : "negative_unate"}]
        foreach {kind what} [list cell_$od delay ${od}_transition transition] {
            set tab [yaqa::char::liberty::table $tree $cell $in $out $kind]
            set name "$cell $in->$out $kind (input [dict get $e in_dir] slew [format %.4f [dict get $e slew]] ns, load $load pF)"
            if {$type in {rising_edge falling_edge}} {
                set want [expr {$type eq "rising_edge" ? "rise" : "fall"}]
                if {[dict get $e in_dir] ne $want} {
                    lappend res [list $name 0 [dict get $e in_dir] $want "the output changed on a $in [dict get $e in_dir]; the Liberty's timing_type is $type"]
                    continue
                }
            } elseif {[dict get $tab sense] ne $sense} {
                lappend res [list $name 0 $sense [dict get $tab sense] "timing_sense differs"]
                continue
            }
            if {[catch {yaqa::char::liberty::interp $tab [dict get $e slew] $load} tv]} {
                lappend res [list $name 0 [dict get $e $what] - $tv]
                continue
            }
            set m [dict get $e $what]
            lassign [judge $m $tv $rel $abs] ok detail
            lappend res [list $name $ok $m $tv $detail]
        }
    }
    return $res
}

# judge -- {ok detail}: does a measured time M (ns) lie within REL of the
# table value TV or within ABS (ns), whichever is larger?
proc yaqa::char::post::judge {m tv rel abs} {
    set d [expr {abs($m - $tv)}]
    set lim [expr {max($rel * abs($tv), $abs)}]
    return [list [expr {$d <= $lim}] \
                [format "measured %.4f ns, table %.4f ns, off %.2f %% (%.2f ps; limit %.2f ps)" \
                     $m $tv [expr {$tv == 0 ? Inf : 100 * $d / abs($tv)}] [expr {1000 * $d}] [expr {1000 * $lim}]]]
}

# ---- function against the Verilog model ------------------------------------

# stimulus_of -- the function check's stimulus of cell DESC
# (yaqa::char::cells::describe): ff_stimulus for a flip-flop, else stimulus of
# its inputs.
proc yaqa::char::post::stimulus_of {desc} {
    if {[dict size [dict get $desc ff]]} { return [ff_stimulus $desc] }
    return [stimulus [dict get $desc inputs]]
}

# stimulus -- the input vectors and sample times of the function check for
# the inputs INS: the vectors of yaqa::char::logic::sequence, each held for
# char.func.hold periods and sampled once a period. A dict {ins init
# vectors edges samples ramp stop}: init the inputs' levels at the start
# (a list in the order of INS), vectors the inputs' levels at each sample
# (here one a period), edges a dict pin -> list of {t v} (the edge's start,
# the new value), samples the sample times, stop the end; times in ns.
proc yaqa::char::post::stimulus {ins} {
    set p [yaqa::spec::num char.func.period]
    set s [yaqa::spec::num char.func.sample]
    set hold [yaqa::spec::num char.func.hold]
    set ramp [expr {[yaqa::spec::num char.point.slew] / ([yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo])}]
    set vectors {}
    foreach k [yaqa::char::logic::sequence [llength $ins]] {
        for {set h 0} {$h < $hold} {incr h} {
            lappend vectors [dict values [yaqa::char::logic::vector $ins $k]]
        }
    }
    set edges {}
    foreach pin $ins { dict set edges $pin {} }
    set samples {}
    for {set k 0} {$k < [llength $vectors]} {incr k} {
        if {$k > 0} {
            foreach pin $ins a [lindex $vectors $k-1] b [lindex $vectors $k] {
                if {$a != $b} { dict lappend edges $pin [list [expr {$k * $p}] $b] }
            }
        }
        lappend samples [expr {($k + $s) * $p}]
    }
    set what "step through every input vector and every one-input change in both directions (yaqa::char::logic::sequence), each vector held for $hold periods of $p ns"
    return [dict create ins $ins init [lindex $vectors 0] vectors $vectors edges $edges samples $samples \
                ramp $ramp stop [expr {[llength $vectors] * $p}] what $what]
}

# ff_stimulus -- the function check's stimulus of flip-flop DESC, from its
# ff group (yaqa::char::seq::roles), in the form of 'stimulus'. Period k
# (char.func.period) starts with the clock's inactive edge (none in the
# first period); at char.func.ff.change's first two fractions of the
# period (the clock inactive) the data pins move to the complement of the
# k-th captured vector and then to that vector, the clock's active edge
# follows at char.func.ff.edge, and at the third fraction (the clock
# active) the data pins move to the vector's complement, which the outputs
# must not show. The captured vectors are those of
# yaqa::char::logic::sequence over the data pins, each held for
# char.func.hold periods (a D flip-flop captures 0 0 1 1 0 0), the data
# starting at the first one's complement: the data change during both
# clock levels of every period. Then two periods for each asynchronous
# pin: the clock captures the state the pin does not force, and the pin is
# asserted at the third fraction (the clock active); in the next period it
# is deasserted at the first fraction and the clock captures that state
# again. The outputs are sampled at the fractions char.func.ff.sample of
# each period (just before the active edge, but not in the first period,
# whose state is unknown, and at the period's end).
proc yaqa::char::post::ff_stimulus {desc} {
    set r [yaqa::char::seq::roles $desc]
    set ins [dict get $desc inputs]
    set p [yaqa::spec::num char.func.period]
    set hold [yaqa::spec::num char.func.hold]
    lassign [yaqa::spec::get char.func.ff.change] c0 cl ch
    set ce [yaqa::spec::num char.func.ff.edge]
    lassign [yaqa::spec::get char.func.ff.sample] sb sa
    if {!(0 < $c0 && $c0 < $cl && $cl < $sb && $sb < $ce && $ce < $ch && $ch < $sa && $sa < 1)} {
        yaqa::util::fail "spec char.func.ff.change, .edge and .sample: the fractions must lie in the order 0 < change < change < sample < edge < change < sample < 1"
    }
    set ramp [expr {[yaqa::spec::num char.point.slew] / ([yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo])}]
    set ck [dict get $r clock]
    set act [yaqa::char::seq::active $r]
    set data [dict get $r data]
    # the periods: {cap (data captured) c0 (moves at the first fraction)
    # ch (moves at the third)}
    set periods {}
    set caps {}
    foreach k [yaqa::char::logic::sequence [llength $data]] {
        for {set h 0} {$h < $hold} {incr h} {
            set cap [yaqa::char::logic::vector $data $k]
            lappend caps $cap
            lappend periods [dict create cap $cap c0 [Complement $cap] ch [Complement $cap]]
        }
    }
    dict for {pin a} [dict get $r async] {
        set cap [yaqa::char::seq::capture $r [expr {![dict get $a to]}]]
        lappend periods [dict create cap $cap c0 [Complement $cap] ch [dict create $pin [dict get $a assert]]] \
            [dict create cap $cap c0 [dict merge [Complement $cap] [dict create $pin [expr {![dict get $a assert]}]]] ch [Complement $cap]]
    }
    set now [dict merge [yaqa::char::seq::deasserted $r] [dict create $ck [expr {!$act}]] \
                 [Complement [dict get [lindex $periods 0] cap]]]
    set init [lmap pin $ins {dict get $now $pin}]
    set edges {}
    foreach pin $ins { dict set edges $pin {} }
    set samples {}
    set vectors {}
    set k 0
    foreach per $periods {
        set t0 [expr {$k * $p}]
        set events {}
        if {$k > 0} { lappend events [list $t0 [dict create $ck [expr {!$act}]]] }
        lappend events [list [expr {$t0 + $c0 * $p}] [dict get $per c0]] \
            [list [expr {$t0 + $cl * $p}] [dict get $per cap]] \
            [list [expr {$t0 + $sb * $p}] sample] \
            [list [expr {$t0 + $ce * $p}] [dict create $ck $act]] \
            [list [expr {$t0 + $ch * $p}] [dict get $per ch]] \
            [list [expr {$t0 + $sa * $p}] sample]
        foreach ev $events {
            lassign $ev t what
            if {$what eq "sample"} {
                if {$k == 0 && $t < $t0 + $ce * $p} continue
                lappend samples $t
                lappend vectors [lmap pin $ins {dict get $now $pin}]
                continue
            }
            dict for {pin v} $what {
                if {[dict get $now $pin] == $v} continue
                dict lappend edges $pin [list $t $v]
                dict set now $pin $v
            }
        }
        incr k
    }
    set what "drive a flip-flop through [llength $periods] periods of $p ns (yaqa::char::post::ff_stimulus): $ck's active edge at $ce of each period, the data ([join $data {, }]) moved at $c0 of it to the complement of the vector captured ([join [lmap c $caps {join [dict values $c] {}}] { }]), at $cl to that vector and at $ch to its complement"
    if {[dict size [dict get $r async]]} {
        append what "; then for each asynchronous pin ([join [dict keys [dict get $r async]] {, }]) a capture of the state it does not force, the pin asserted at $ch and deasserted at $c0 of the next period, which captures that state again"
    }
    append what "; samples at $sb (from the second period) and $sa"
    return [dict create ins $ins init $init vectors $vectors edges $edges samples $samples \
                ramp $ramp stop [expr {[llength $periods] * $p}] captured [lmap c $caps {dict values $c}] what $what]
}

# Complement -- a dict of pin levels with every level inverted.
proc yaqa::char::post::Complement {levels} {
    return [dict map {pin v} $levels {expr {!$v}}]
}

# func_deck -- write the ngspice function bench of cell DESC
# (yaqa::char::cells::describe, or a kit cell's description) at one corner
# (every input driven by the stimulus STIM, every output loaded); returns
# the deck's file name (func_CELL_CORNER.sp).
proc yaqa::char::post::func_deck {dir desc corner netlist stim} {
    set cell [dict get $desc name]
    set outs [dict get $desc outputs]
    set vdd [dict get $corner vdd]
    set f yaqa::char::pool::fmt
    set ramp [dict get $stim ramp]
    set load [yaqa::spec::get char.func.load]
    set nodes [dict create VDD vdd VSS vss]
    set sources {}
    foreach pin [dict get $stim ins] v0 [dict get $stim init] {
        dict set nodes $pin in_$pin
        set pwl [list 0 [expr {$v0 * $vdd}]]
        foreach e [dict get $stim edges $pin] {
            lassign $e t v
            lappend pwl [$f $t]n [expr {(1 - $v) * $vdd}] [$f [expr {$t + $ramp}]]n [expr {$v * $vdd}]
        }
        lappend sources "V$pin in_$pin 0 PWL([join $pwl " "])"
    }
    set loads {}
    foreach o $outs {
        dict set nodes $o out_$o
        lappend loads "CL_$o out_$o 0 ${load}p"
    }
    set samples {}
    set k 0
    foreach t [dict get $stim samples] {
        foreach o $outs {
            append samples "meas tran s${k}_$o find v(out_$o) at=[$f $t]n\necho SAMPLE $k $o \$&s${k}_$o\n"
        }
        incr k
    }
    set map [yaqa::char::pool::corner_map $cell $corner $netlist]
    dict set map INS [join [dict get $stim ins] {, }]
    dict set map OUTS [join $outs {, }]
    dict set map STIMULUS [dict get $stim what]
    dict set map RAMP [$f $ramp]
    dict set map LOAD $load
    dict set map SOURCES [join $sources \n]
    dict set map LOADS [join $loads \n]
    dict set map STEP [$f [expr {$ramp / 10.0}]]
    dict set map STOP [$f [dict get $stim stop]]
    dict set map PINS [yaqa::char::pool::pins $netlist $cell $nodes]
    dict set map SAMPLES $samples
    set name func_${cell}_[dict get $corner name].sp
    yaqa::util::spit [file join $dir $name] [yaqa::char::pool::template func.sp $map]
    return $name
}

# spice_samples -- the logic values of the ngspice samples: one string a
# sample, one character (0, 1 or X) an output of OUTS, in order.
proc yaqa::char::post::spice_samples {deck log vdd n outs} {
    set lo [expr {[yaqa::spec::num char.func.vlo] * $vdd}]
    set hi [expr {[yaqa::spec::num char.func.vhi] * $vdd}]
    set got {}
    foreach line [split $log \n] {
        if {[regexp {^SAMPLE\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> k o v]} {
            if {![string is double -strict $v]} { error "$deck: sample $k of $o failed ('$v')" }
            dict set got $k $o [expr {$v < $lo ? 0 : ($v > $hi ? 1 : "X")}]
        }
    }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set bits ""
        foreach o $outs {
            if {![dict exists $got $k $o]} { error "$deck: no sample $k of $o" }
            append bits [dict get $got $k $o]
        }
        lappend out $bits
    }
    return $out
}

# verilog_samples -- run the cell's Verilog model under iverilog -gspecify
# with the stimulus; returns the sampled outputs, one string a sample, one
# character (0, 1, x, z) an output of OUTS, in order.
proc yaqa::char::post::verilog_samples {dir cell model stim outs} {
    set iverilog [yaqa::util::need_tool iverilog]
    set vvp [yaqa::util::need_tool vvp]
    set f yaqa::char::pool::fmt
    set ins [dict get $stim ins]
    set ev {}
    lappend ev [list 0.0 [join [lmap pin $ins v [dict get $stim init] {string cat "$pin = 1'b$v;"}] " "]]
    dict for {pin es} [dict get $stim edges] {
        foreach e $es {
            lassign $e t v
            lappend ev [list [expr {$t + [dict get $stim ramp] / 2.0}] "$pin = 1'b$v;"]
        }
    }
    set k 0
    foreach t [dict get $stim samples] {
        lappend ev [list $t "\$display(\"SAMPLE $k %b\", {[join $outs {, }]});"]
        incr k
    }
    set now 0.0
    set stim_lines {}
    foreach e [lsort -real -index 0 $ev] {
        lassign $e t s
        lappend stim_lines "\t\t#[$f [expr {$t - $now}]] $s"
        set now $t
    }
    set conn [lmap p [concat $outs $ins] {string cat ".$p\($p\)"}]
    set map [dict create CELL $cell INS [join $ins {, }] OUTS [join $outs {, }] \
                 CONN [join $conn {, }] STIM [join $stim_lines \n]]
    set tb [file join $dir func_tb_$cell.v]
    yaqa::util::spit $tb [yaqa::char::pool::template func_tb.v $map]
    set exe [file join $dir func_tb_$cell.vvp]
    set rc [yaqa::util::run $dir iverilog_$cell.out $iverilog -gspecify -o $exe $model $tb]
    set log [yaqa::util::text [file join $dir iverilog_$cell.out]]
    if {$rc != 0 || [regexp -nocase {error|syntax} $log]} {
        error "iverilog could not compile $model: [string trim $log]"
    }
    set rc [yaqa::util::run $dir vvp_$cell.out $vvp -n $exe]
    set log [yaqa::util::text [file join $dir vvp_$cell.out]]
    set got {}
    foreach line [split $log \n] {
        if {[regexp {^SAMPLE\s+(\d+)\s+(\S+)\s*$} $line -> k v]} { dict set got $k $v }
    }
    set out {}
    for {set k 0} {$k < [llength [dict get $stim samples]]} {incr k} {
        if {![dict exists $got $k]} { error "vvp (exit $rc) printed no sample $k: [string trim $log]" }
        set v [dict get $got $k]
        if {[string length $v] != [llength $outs]} { error "vvp sample $k '$v' is not one value an output ([join $outs {, }])" }
        lappend out $v
    }
    return $out
}


# func_compare -- {ok detail}: are the ngspice and Verilog samples (one
# string a sample, one character an output) the same logic values? An X
# from ngspice or an x/z from Verilog never matches, nor does a missing sample.
proc yaqa::char::post::func_compare {spice verilog stim} {
    set bad {}
    set k 0
    foreach s $spice v $verilog t [dict get $stim samples] vec [dict get $stim vectors] {
        if {$s eq "" || ![regexp {^[01]+$} $s] || $s ne $v} {
            lappend bad "sample $k at $t ns (inputs [join $vec {}]): ngspice '$s', Verilog '$v'"
        }
        incr k
    }
    set detail "[llength [dict get $stim samples]] samples, inputs [join [dict get $stim ins] {}]: [join [lmap v [dict get $stim vectors] {join $v {}}] { }]; ngspice [join $spice { }]; Verilog [join $verilog { }]"
    if {[llength $bad]} { append detail "; differ: [join [lrange $bad 0 5] {; }]" }
    return [list [expr {![llength $bad]}] $detail]
}
