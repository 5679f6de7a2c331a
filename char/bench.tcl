# bench.tcl -- yaqa::char::bench: ngspice benches of the characterizer.
# Fills the templates char/table.sp, char/table_load.sp and char/leakage.sp,
# runs ngspice (at most char.nprocs processes, one thread each) and turns
# their RESULT / LEAK lines into figures. Times in ns, capacitance in pF,
# power in pW.

namespace eval yaqa::char::bench {
    variable pool {}
    # processes at a time when the benchmark sets it (see procs)
    variable nprocs ""
    # what the characterizer ran: ngspice processes, transients (a probe,
    # or a table deck's load) and operating points, and the processes' CPU
    # seconds (see count, tally)
    variable tally {runs 0 transients 0 ops 0 cpu 0.0}
}

# count -- add N to the tally's KEY.
proc yaqa::char::bench::count {key n} {
    variable tally
    dict set tally $key [expr {[dict get $tally $key] + $n}]
}

# tally -- the tally (dict runs transients ops cpu) since the last reset;
# with RESET 1 it starts again from zero.
proc yaqa::char::bench::tally {{reset 0}} {
    variable tally
    set out $tally
    if {$reset} { set tally {runs 0 transients 0 ops 0 cpu 0.0} }
    return $out
}

# Cpu -- the CPU seconds (user and system) of this process's children that
# have ended and been waited for (Linux: /proc/self/stat, fields 16 and 17,
# in clock ticks of 1/100 s).
proc yaqa::char::bench::Cpu {} {
    set f [open /proc/self/stat]
    set text [read $f]
    close $f
    # the fields after the command name, which is in parentheses
    set rest [string range $text [expr {[string last ")" $text] + 2}] end]
    set w [regexp -inline -all {\S+} $rest]
    return [expr {([lindex $w 13] + [lindex $w 14]) / 100.0}]
}

# fmt -- a number written for a netlist (6 significant digits).
proc yaqa::char::bench::fmt {x} {
    return [format %.6g $x]
}

# template -- the text of a bench template in char/, with @KEYS@ replaced
# from the dict MAP; an unreplaced key is an error.
proc yaqa::char::bench::template {name map} {
    set text [yaqa::util::slurp [yaqa::util::path char $name]]
    set pairs {}
    dict for {k v} $map { lappend pairs @$k@ $v }
    set text [string map $pairs $text]
    if {[regexp {@[A-Z_0-9]+@} $text key]} {
        error "template $name: no value for $key"
    }
    return $text
}

# setup -- prepare a run folder for ngspice: the kit's .spiceinit (it loads
# the PSP model), with one thread a process (spec char.nprocs).
proc yaqa::char::bench::setup {dir} {
    set init [file join [yaqa::spec::kit] [yaqa::spec::get kit.spiceinit]]
    yaqa::util::need_file $init "ngspice start-up file"
    set text [yaqa::util::slurp $init]
    append text "\nset num_threads=1\n"
    yaqa::util::spit [file join $dir .spiceinit] $text
    return $dir
}

# corner_map -- template keys common to every bench of a corner.
proc yaqa::char::bench::corner_map {cell corner netlist} {
    set mos [file join [yaqa::spec::kit] [yaqa::spec::get kit.mos_lib]]
    yaqa::util::need_file $mos "ngspice MOS corner library"
    return [dict create CELL $cell CORNER [dict get $corner name] \
                MODEL [dict get $corner model] VDD [dict get $corner vdd] \
                TEMP [dict get $corner temp] MOSLIB $mos NETLIST $netlist]
}

# ports -- the port names of subcircuit CELL in a SPICE netlist, in order
# (continuation lines joined); bad input if the subcircuit is not there.
proc yaqa::char::bench::ports {netlist cell} {
    set text [yaqa::util::slurp $netlist]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt]
            && [string equal -nocase [lindex $w 1] $cell]} {
            return [lmap p [lrange $w 2 end] {
                if {[string match *=* $p]} break
                set p
            }]
        }
    }
    yaqa::util::fail "netlist $netlist has no subcircuit $cell"
}

# pins -- the instance node list for subcircuit CELL: each port mapped by
# name (case-insensitive) through the dict NODES; an unknown port is bad input.
proc yaqa::char::bench::pins {netlist cell nodes} {
    set out {}
    foreach p [ports $netlist $cell] {
        set hit ""
        dict for {k v} $nodes {
            if {[string equal -nocase $k $p]} { set hit $v }
        }
        if {$hit eq ""} {
            yaqa::util::fail "netlist $netlist: port '$p' of $cell is not one the bench knows ([join [dict keys $nodes] {, }])"
        }
        lappend out $hit
    }
    return "$out $cell"
}

# window -- the times (ns) of one load's run: a dict with T1..T4, STOP,
# STEP and the PWL points RISE and FALL of the input edges (the normalized
# edges of SHAPE stretched to SLEW; see yaqa::char::wave). See spec/char.spec
# (char.lead, char.settle_*, char.step_*, char.tau_per_pf).
proc yaqa::char::bench::window {slew load shape vdd} {
    set ramp [expr {$slew / ([yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo])}]
    set drise [expr {[yaqa::char::wave::span $shape rise] * $slew}]
    set dfall [expr {[yaqa::char::wave::span $shape fall] * $slew}]
    set w [expr {max($drise, $dfall) + [yaqa::spec::num char.settle_base] + [yaqa::spec::num char.settle_per_pf] * $load}]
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

# table_deck -- write the table bench of one arc IN->OUT of the cell of
# record REC (yaqa::char::record: name, netlist, inputs, outputs,
# functions) at one corner and one slew (SHAPE: the corner's normalized input edges); the other
# inputs are held at the values under which IN steers OUT (from the cell's
# function: yaqa::char::logic::side), every other output is left unloaded.
# Returns the deck's file name (table_CELL_CORNER_IN_OUT_SLEW.sp).
proc yaqa::char::bench::table_deck {dir rec corner in out slew shape} {
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set netlist [dict get $rec netlist]
    set map [corner_map $cell $corner $netlist]
    set ins [dict get $rec inputs]
    set outs [dict get $rec outputs]
    set fn [dict get $rec functions $out]
    set nodes [dict create $in in $out out VDD vdd VSS vss]
    set side {}
    dict for {p v} [yaqa::char::logic::side $fn $in $ins] {
        dict set nodes $p side_$p
        lappend side "VSIDE_$p side_$p 0 [expr {$v ? $vdd : 0}]"
    }
    foreach o $outs {
        if {$o ne $out} { dict set nodes $o open_$o }
    }
    set loads {}
    set i 0
    foreach c [yaqa::spec::get char.loads] {
        set t [window $slew $c $shape $vdd]
        set lmap [dict create LOAD $c I $i VDD $vdd \
                      VTH [fmt [expr {$vdd * [yaqa::spec::num char.delay_th]}]] \
                      VLO [fmt [expr {$vdd * [yaqa::spec::num char.slew_lo]}]] \
                      VHI [fmt [expr {$vdd * [yaqa::spec::num char.slew_hi]}]] \
                      RISE [dict get $t RISE] FALL [dict get $t FALL]]
        foreach k {T1 T2 T3 T4 STOP STEP} { dict set lmap $k [fmt [dict get $t $k]] }
        dict set lmap TEND [fmt [expr {[dict get $t STOP] - [dict get $t STEP]}]]
        lassign [cap_windows $t $shape $slew] q1s q1e q2s q2e
        foreach k {Q1START Q1END Q2START Q2END} v [list $q1s $q1e $q2s $q2e] { dict set lmap $k [fmt $v] }
        append loads [template table_load.sp $lmap]
        incr i
    }
    dict set map IN $in
    dict set map OUT $out
    dict set map SLEW $slew
    dict set map PINS [pins $netlist $cell $nodes]
    dict set map SIDE [expr {[llength $side] ? [join $side \n] : "* no other input"}]
    dict set map LOADS $loads
    set name table_${cell}_[dict get $corner name]_${in}_${out}_$slew.sp
    yaqa::util::spit [file join $dir $name] [template table.sp $map]
    return $name
}

# cap_windows -- {rise_from rise_to fall_from fall_to} (ns): the windows
# over which the input's charge is taken for its capacitance, from the
# times T of 'window' (spec char.cap_window): slew, from the input edge's
# low to its high threshold (char.slew_lo, char.slew_hi of the swing);
# edge, the whole edge; window, until the next edge or the end.
proc yaqa::char::bench::cap_windows {t shape slew} {
    switch -- [yaqa::spec::get char.cap_window] {
        slew {
            set lo [yaqa::spec::num char.slew_lo]
            set hi [yaqa::spec::num char.slew_hi]
            set out {}
            foreach dir {rise fall} t0 [list [dict get $t T1] [dict get $t T3]] {
                set tn0 [lindex [dict get $shape $dir] 0 0]
                foreach f [list $lo $hi] {
                    lappend out [expr {$t0 + ([yaqa::char::wave::at_level $shape $dir $f] - $tn0) * $slew}]
                }
            }
            return $out
        }
        edge    { return [list [dict get $t T1] [dict get $t T2] [dict get $t T3] [dict get $t T4]] }
        window  { return [list [dict get $t T1] [dict get $t T3] [dict get $t T3] [expr {[dict get $t STOP] - [dict get $t STEP]}]] }
        default { yaqa::util::fail "spec char.cap_window: 'slew', 'edge' or 'window', not '[yaqa::spec::get char.cap_window]'" }
    }
}

# cap_swing -- the fraction of the supply the input moves over its
# capacitance window: char.slew_hi - char.slew_lo for 'slew', else 1.
proc yaqa::char::bench::cap_swing {} {
    if {[yaqa::spec::get char.cap_window] eq "slew"} {
        return [expr {[yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo]}]
    }
    return 1.0
}

# leakage_deck -- write the leakage bench of the cell of record REC at one corner: one DC
# operating point per input state (every vector of the inputs, counted as
# yaqa::char::logic::vector counts them); returns the deck's file name
# (leakage_CELL_CORNER.sp).
proc yaqa::char::bench::leakage_deck {dir rec corner} {
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set netlist [dict get $rec netlist]
    set map [corner_map $cell $corner $netlist]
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
    dict set map PINS [pins $netlist $cell $nodes]
    dict set map STATES $states
    set name leakage_${cell}_[dict get $corner name].sp
    yaqa::util::spit [file join $dir $name] [template leakage.sp $map]
    return $name
}

# run -- run ngspice on each deck (file names in DIR), at most char.nprocs at
# a time, one thread each; prints a progress line as each ends. Returns a
# dict deck -> log text. A deck that cannot run, exits non-zero or prints an
# ngspice error fails (bad input would be caught earlier; this is a crash).
proc yaqa::char::bench::run {dir decks} {
    variable pool
    set ngspice [yaqa::util::need_tool ngspice]
    set timeout [yaqa::util::need_tool timeout]
    set wd [yaqa::spec::num tool.watchdog]
    if {$wd <= 0} { yaqa::util::fail "watchdog time '$wd' is not a positive number of seconds (spec tool.watchdog)" }
    set kit [yaqa::spec::get kit.name]
    set max [procs]
    # decks whose log a simulation cache holds are not run again
    set cached {}
    set keys {}
    set torun {}
    foreach deck $decks {
        set key [CacheKey $dir $deck]
        if {$key ne "" && [file exists $key]} {
            dict set cached $deck [yaqa::util::slurp $key]
        } else {
            lappend torun $deck
            if {$key ne ""} { dict set keys $deck $key }
        }
    }
    set decks $torun
    set pool [dict create wait $decks busy 0 done {} err {} total [llength $decks] t0 [clock milliseconds] watchdog $wd]
    set cpu0 [Cpu]
    set here [pwd]
    cd $dir
    try {
        while {[llength [dict get $pool wait]] || [dict get $pool busy]} {
            while {[dict get $pool busy] < $max && [llength [dict get $pool wait]]} {
                set deck [lindex [dict get $pool wait] 0]
                dict set pool wait [lrange [dict get $pool wait] 1 end]
                set log [file rootname $deck].log
                # under the watchdog of every tool run (spec tool.watchdog)
                set ch [open |[list $timeout --kill-after=10 $wd env PDK=$kit $ngspice -b $deck 2>@1] r]
                fconfigure $ch -blocking 0
                dict set pool out $deck ""
                fileevent $ch readable [list yaqa::char::bench::Ended $ch $deck $log]
                dict incr pool busy
            }
            vwait yaqa::char::bench::pool
        }
    } finally {
        cd $here
    }
    count runs [llength $decks]
    count cpu [expr {[Cpu] - $cpu0}]
    if {[dict size [dict get $pool err]]} {
        dict for {deck msg} [dict get $pool err] {
            if {[string match "ngspice did not end within the watchdog*" $msg]} {
                # a tool stopped by its watchdog: the check that ran it fails
                return -code error -errorcode {YAQA TIMEOUT} "ngspice on $deck: $msg"
            }
        }
        dict for {deck msg} [dict get $pool err] {
            error "ngspice failed on $deck: $msg"
        }
    }
    dict for {deck key} $keys {
        file mkdir [file dirname $key]
        yaqa::util::spit $key [dict get $pool done $deck]
    }
    return [dict merge $cached [dict get $pool done]]
}

# procs -- ngspice processes at a time: char.nprocs, or the benchmark's
# setting (variable nprocs) when it has one.
proc yaqa::char::bench::procs {} {
    variable nprocs
    if {[info exists nprocs] && $nprocs ne ""} { return $nprocs }
    return [yaqa::spec::num char.nprocs]
}

# CacheKey -- where the simulation cache named by $YAQA_SIMCACHE keeps the
# log of DECK (in DIR), or "" without a cache: a file named by the SHA-256
# of the deck's lines with each .include line replaced by the included
# file's text, the .spiceinit beside it, the model library's size and time
# besides its path, and the ngspice program's path, size and time; a deck
# that writes waveforms (wrdata) is not cached, it is always run. The test
# suite sets it for the cases that change only what is made of the
# simulations (planted faults in the Liberty writer and in what the
# sequential engine makes of its searches), so that they do not simulate
# again what an earlier case simulated.
proc yaqa::char::bench::CacheKey {dir deck} {
    if {![info exists ::env(YAQA_SIMCACHE)] || $::env(YAQA_SIMCACHE) eq ""} { return "" }
    package require sha256
    set text [yaqa::util::slurp [file join $dir $deck]]
    # a deck that writes waveforms beside its log is always run
    if {[regexp -line {^\s*wrdata\s} $text]} { return "" }
    set parts [list [yaqa::util::slurp [file join $dir .spiceinit]]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> f]} {
            # an included file by its text, not by its path (run folders differ)
            lappend parts [yaqa::util::slurp [file join $dir $f]]
            continue
        } elseif {[regexp -nocase {^\.lib\s+(\S+)} $line -> f]} {
            lappend parts [file size $f] [file mtime $f]
        }
        lappend parts $line
    }
    set ng [yaqa::util::need_tool ngspice]
    lappend parts $ng [file size $ng] [file mtime $ng]
    set h [sha2::sha256 -hex [encoding convertto utf-8 [join $parts \x00]]]
    return [file join [file normalize $::env(YAQA_SIMCACHE)] [string range $h 0 1] $h.log]
}

# Ended -- (event handler) one ngspice process has ended.
proc yaqa::char::bench::Ended {ch deck log} {
    variable pool
    if {[catch {
        dict set pool out $deck "[dict get $pool out $deck][read $ch]"
    } e]} {
        dict set pool out $deck "[dict get $pool out $deck]\nyaqa: reading ngspice output: $e"
    }
    if {![eof $ch]} return
    try {
        fconfigure $ch -blocking 1
        set msg ""
        if {[catch {close $ch} e opts]} {
            set code [dict get $opts -errorcode]
            # timeout(1): 124 when ngspice ran past the watchdog, 137 when it had to be killed
            if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
                set msg "ngspice did not end within the watchdog's [dict get $pool watchdog] s and was stopped (a time-out is a failure)"
            } else {
                set msg "exit: $e"
            }
        }
        set text [dict get $pool out $deck]
        yaqa::util::spit $log $text
        foreach line [split $text \n] {
            # a measurement that finds nothing is judged by its reader
            # (a probe's default, or a table's missing value)
            if {[regexp {^\s*Error: measure\s} $line]} continue
            if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
                append msg " [string trim $line]"
            }
        }
        if {$msg ne ""} {
            dict set pool err $deck "[string trim $msg] (log [file join [pwd] $log])"
        }
        dict set pool done $deck $text
        set n [dict size [dict get $pool done]]
        yaqa::util::progress "ngspice $n/[dict get $pool total] done: $deck ([expr {([clock milliseconds] - [dict get $pool t0]) / 1000.0}] s)"
    } on error {e} {
        dict set pool err $deck "yaqa: $e"
        dict set pool done $deck ""
    } finally {
        dict incr pool busy -1
    }
}

# numbers -- the fields of a result line as numbers; a field that is not a
# number (a failed .meas) is an error naming the deck and the field.
proc yaqa::char::bench::numbers {deck names fields} {
    if {[llength $fields] != [llength $names]} {
        error "$deck: result line has [llength $fields] fields, expected [llength $names]: $fields"
    }
    set out {}
    foreach n $names v $fields {
        if {![string is double -strict $v]} {
            error "$deck: measurement '$n' failed (got '$v')"
        }
        dict set out $n $v
    }
    return $out
}

# table_results -- the per-load figures of one table deck's log: a list, in
# load order, of dicts {sense cell_rise cell_fall rise_transition
# fall_transition rise_cap fall_cap rise_power fall_power}. Every load must be present; the output
# must switch rail to rail and settle in each window.
proc yaqa::char::bench::table_results {deck log vdd} {
    set names {i load a1 dy1 dl1 dh1 q1 a2 dy2 dl2 dh2 q2 v0 v1 v2 e1 e2 g1 g2}
    set rows {}
    set why [regexp -all -inline -line {^.*(?:Timestep too small|aborted).*$} $log]
    foreach line [split $log \n] {
        if {[regexp {^RESULT\s+(.*)$} $line -> rest]} {
            if {[catch {numbers $deck $names [regexp -inline -all {\S+} $rest]} r]} {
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
proc yaqa::char::bench::derive {deck r vdd tol} {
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
        error "$deck load $load: the output did not switch rail to rail and settle (levels $v0, $v1, $v2 V; tolerance $tol V)"
    }
    # internal energy (pJ) of each edge's window (yaqa::char::internal)
    set p1 [yaqa::char::internal [yaqa::char::energy [expr {-$e1}] $g1 $vdd] $load $vdd]
    set p2 [yaqa::char::internal [yaqa::char::energy [expr {-$e2}] $g2 $vdd] $load $vdd]
    if {$sense eq "negative_unate"} {
        set rp $p2; set fp $p1
    } else {
        set rp $p1; set fp $p2
    }
    set cr [expr {-$q1 / ([cap_swing] * $vdd) * 1e12}]
    set cf [expr {$q2 / ([cap_swing] * $vdd) * 1e12}]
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
# dict {power pW, outputs {pin level}} from the leakage deck's log.
proc yaqa::char::bench::leakage_results {deck log ins outs vdd} {
    set names [concat state ivdd ivss [lmap p $ins {string cat i$p}] [lmap p $outs {string cat v$p}]]
    set out {}
    foreach line [split $log \n] {
        if {![regexp {^LEAK\s+(\S+)\s+(.*)$} $line -> state rest]} continue
        set r [numbers $deck [lrange $names 1 end] [regexp -inline -all {\S+} $rest]]
        set levels {}
        foreach p $outs {
            dict set levels $p [dict get $r v$p]
        }
        dict set out $state [dict create power [expr {-[dict get $r ivdd] * $vdd * 1e12}] levels $levels]
    }
    set n [llength $ins]
    if {[dict size $out] != (1 << $n)} {
        error "$deck: [dict size $out] leakage states found, expected [expr {1 << $n}]"
    }
    return $out
}
