# probe.tcl -- yaqa::char::probe: the characterizer's general transient
# bench (char/probe.sp). A probe is one transient of one cell: every input a
# level with gate-shaped edges at stated times, every output a load, and a
# list of measurements; a deck holds many probes, run one after another in
# one ngspice process (the start-up and the model load are paid once). The
# sequential benches, the searches and the power and leakage benches are
# all built of probes.
#
# A probe is a dict:
#   tag      a name unique within its deck (letters, digits, _ . -)
#   sources  dict pin -> {v0 edges}: v0 the level at t = 0 (0 or 1), edges a
#            list of {t50 dir slew shaped} in time order (ns, rise|fall, the
#            20-80 % time, 1 or 0); a shaped edge is the corner's
#            gate-shaped edge (yaqa::char::wave) stretched to its slew, an
#            edge with shaped 0 a linear ramp; edges that overlap make a
#            runt pulse (see wave)
#   loads    dict output -> pF
#   stop, step   the transient's end and its largest step (ns)
#   meas     a list of measurements, each a list:
#              cross NAME PIN LEVEL DIR AFTER   the first time after AFTER (ns)
#                    that PIN's voltage crosses LEVEL (V) going DIR (rise,
#                    fall or either); read back as the time from AFTER, or ""
#                    when it does not happen
#              find NAME PIN AT                 PIN's voltage at time AT
#              max|min NAME PIN FROM TO         its greatest or least voltage
#              charge NAME SOURCE FROM TO       the charge (C) that flows into
#                    the circuit from SOURCE (vdd, or an input pin) between
#                    FROM and TO, positive when SOURCE delivers it; for vss
#                    the charge that flows out of the circuit into ground

namespace eval yaqa::char::probe {}

# node -- the bench's node of a cell pin (its name in lower case; the
# supplies are vdd and vss).
proc yaqa::char::probe::node {pin} {
    return [string tolower $pin]
}

# curve -- one edge as a list of {t f}: t in ns, f the fraction of the swing
# from the rail it leaves (0 .. 1); the normalized edge DIR of SHAPE
# (yaqa::char::wave::shape) stretched to SLEW with its 50 % point at T50,
# or with SHAPED 0 a linear ramp of that 20-80 % time (two points: the
# edges a probe does not measure, so that they add few breakpoints).
proc yaqa::char::probe::curve {shape dir slew t50 {shaped 1}} {
    if {!$shaped} {
        # a linear ramp of the same 20-80 % time
        set h [expr {0.5 * $slew / ([yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo])}]
        return [list [list [expr {$t50 - $h}] 0.0] [list [expr {$t50 + $h}] 1.0]]
    }
    return [yaqa::char::wave::curve $shape $dir $slew $t50]
}

# Level -- the value (0 .. 1) of an edge curve C of direction DIR at time T:
# its first level before it starts, its last after it ends.
proc yaqa::char::probe::Level {c dir t} {
    lassign [lindex $c 0] ta fa
    if {$t <= $ta} {
        set f 0.0
    } elseif {$t >= [lindex $c end 0]} {
        set f 1.0
    } else {
        set f 1.0
        foreach p [lrange $c 1 end] {
            lassign $p tb fb
            if {$tb >= $t} {
                set f [expr {$tb == $ta ? $fb : $fa + ($fb - $fa) * ($t - $ta) / ($tb - $ta)}]
                break
            }
            set ta $tb; set fa $fb
        }
    }
    return [expr {$dir eq "rise" ? $f : 1.0 - $f}]
}

# wave -- the waveform of one input as a list of {t v} (ns, fraction of the
# supply 0 .. 1) from t = 0: the level V0 and the EDGES {t50 dir slew ...}
# (alternating directions, in time order), each the corner's edge SHAPE.
# Where edges overlap the level is the runt pulse they make: the value at t
# is folded from the last edge back, E_n, then min(E_k, x) for a rising E_k
# and max(E_k, x) for a falling one (a high pulse narrower than its edges
# never reaches the rail). An edge in the wrong direction, or one that
# starts before t = 0, is an error.
proc yaqa::char::probe::wave {shape v0 edges} {
    set curves {}
    set level $v0
    set times {0.0}
    foreach e $edges {
        lassign $e t50 dir slew shaped
        if {$shaped eq ""} { set shaped 1 }
        set want [expr {$level ? "fall" : "rise"}]
        if {$dir ne $want} { error "probe wave: a $dir edge at $t50 ns from level $level" }
        set c [curve $shape $dir $slew $t50 $shaped]
        if {[lindex $c 0 0] < 0} { error "probe wave: the $dir edge at $t50 ns starts before t = 0" }
        lappend curves [list $dir $c]
        foreach p $c { lappend times [lindex $p 0] }
        set level [expr {!$level}]
    }
    set times [lsort -real -unique $times]
    set out {}
    set last -1.0
    foreach t $times {
        if {$t - $last < 1e-7} continue
        set last $t
        if {![llength $curves]} {
            lappend out [list $t [expr {double($v0)}]]
            continue
        }
        set x ""
        foreach dc [lreverse $curves] {
            lassign $dc dir c
            set f [Level $c $dir $t]
            if {$x eq ""} {
                set x $f
            } elseif {$dir eq "rise"} {
                set x [expr {min($f, $x)}]
            } else {
                set x [expr {max($f, $x)}]
            }
        }
        lappend out [list $t $x]
    }
    return $out
}

# pwl -- the ngspice PWL vector of one input: 'wave' in volts, with the
# times in ns written with the suffix n.
proc yaqa::char::probe::pwl {shape vdd v0 edges} {
    set out {}
    foreach p [wave $shape $v0 $edges] {
        lassign $p t f
        lappend out [format %.6gn $t] [format %.6g [expr {$f * $vdd}]]
    }
    return [join $out " "]
}

# Meas -- the control lines of one measurement, and the expression echoed
# for it.
proc yaqa::char::probe::Meas {m vdd} {
    set f yaqa::char::pool::fmt
    set kind [lindex $m 0]
    set name [lindex $m 1]
    switch -- $kind {
        cross {
            lassign $m - - pin level dir after
            set which [dict get {rise rise=1 fall fall=1 either cross=1} $dir]
            return [list [list "let m_$name = -1" \
                              "meas tran m_$name when v([node $pin])=[$f $level] td=[$f $after]n $which" \
                              "let r_$name = m_$name - [$f $after]e-9"] "\$&r_$name"]
        }
        find {
            lassign $m - - pin at
            return [list [list "meas tran m_$name find v([node $pin]) at=[$f $at]n"] "\$&m_$name"]
        }
        max - min {
            lassign $m - - pin from to
            return [list [list "meas tran m_$name $kind v([node $pin]) from=[$f $from]n to=[$f $to]n"] "\$&m_$name"]
        }
        charge {
            lassign $m - - src from to
            if {$src eq "vss"} {
                # the charge into the ground rail: the current into its source
                return [list [list "meas tran m_$name integ i(vss) from=[$f $from]n to=[$f $to]n"] "\$&m_$name"]
            }
            set v [expr {$src eq "vdd" ? "vdd" : "v_[node $src]"}]
            return [list [list "meas tran m_$name integ i($v) from=[$f $from]n to=[$f $to]n" \
                              "let r_$name = -m_$name"] "\$&r_$name"]
        }
    }
    error "probe: unknown measurement '$kind'"
}

# Control -- the control lines of one probe.
proc yaqa::char::probe::Control {p shape vdd} {
    set L [list "* -- probe [dict get $p tag]"]
    dict for {pin s} [dict get $p sources] {
        lassign $s v0 edges
        lappend L "alter @v_[node $pin]\[pwl\] = \[ [pwl $shape $vdd $v0 $edges] \]"
    }
    dict for {pin c} [dict get $p loads] {
        lappend L "alter c_[node $pin] [yaqa::char::pool::fmt $c]p"
    }
    lappend L "tran [yaqa::char::pool::fmt [dict get $p step]]n [yaqa::char::pool::fmt [dict get $p stop]]n"
    set echo {}
    foreach m [dict get $p meas] {
        lassign [Meas $m $vdd] lines e
        lappend L {*}$lines
        lappend echo $e
    }
    lappend L "echo PROBE [dict get $p tag] [join $echo { }]" "destroy all"
    return [join $L \n]
}

# deck -- write a deck of PROBES for cell record REC (keys name, netlist,
# inputs, outputs) at CORNER, its edges of SHAPE; NAME is the file's name
# without .sp, WHAT a phrase for its head. Every input gets a source and
# every output a load capacitor. Returns the file name.
proc yaqa::char::probe::deck {dir name rec corner shape probes what} {
    set cell [dict get $rec name]
    set net [dict get $rec netlist]
    set vdd [dict get $corner vdd]
    set map [yaqa::char::pool::corner_map $cell $corner $net]
    set nodes [dict create VDD vdd VSS vss]
    set src {}
    foreach p [dict get $rec inputs] {
        dict set nodes $p [node $p]
        lappend src "V_[node $p] [node $p] 0 PWL(0 0 1n 0)"
    }
    set loads {}
    foreach o [dict get $rec outputs] {
        dict set nodes $o [node $o]
        lappend loads "C_[node $o] [node $o] 0 1f"
    }
    set tags {}
    set ctl {}
    foreach p $probes {
        set t [dict get $p tag]
        if {$t in $tags || ![regexp {^[A-Za-z0-9_.-]+$} $t]} { error "probe deck $name: bad or repeated tag '$t'" }
        lappend tags $t
        lappend ctl [Control $p $shape $vdd]
    }
    dict set map NPROBES [llength $probes]
    dict set map TRTOL [yaqa::spec::get char.probe.trtol]
    dict set map WHAT $what
    dict set map SOURCES [join $src \n]
    dict set map LOADS [join $loads \n]
    dict set map PINS [yaqa::char::pool::pins $net $cell $nodes]
    dict set map PROBES [join $ctl \n]
    yaqa::util::spit [file join $dir $name.sp] [yaqa::char::pool::template probe.sp $map]
    return $name.sp
}

# results -- the measurements of each probe of a deck from its log: dict
# tag -> dict NAME -> value. Times are ns (a cross is the time from its
# AFTER, "" when the crossing did not happen), charges C, voltages V. A
# probe without its line, or a value that is not a number, is an error.
proc yaqa::char::probe::results {deck log probes} {
    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^PROBE\s+(\S+)\s*(.*)$} $line -> tag rest]} {
            dict set lines $tag [regexp -inline -all {\S+} $rest]
        }
    }
    set out {}
    foreach p $probes {
        set tag [dict get $p tag]
        if {![dict exists $lines $tag]} { error "$deck: no result for probe $tag" }
        set vals [dict get $lines $tag]
        set ms [dict get $p meas]
        if {[llength $vals] != [llength $ms]} {
            error "$deck: probe $tag has [llength $vals] values, expected [llength $ms]"
        }
        set r {}
        foreach m $ms v $vals {
            if {![string is double -strict $v]} { error "$deck: probe $tag measurement [lindex $m 1] is '$v'" }
            if {[lindex $m 0] eq "cross"} {
                set after [lindex $m 5]
                # a crossing that did not happen reads -1 - AFTER
                set v [expr {$v < -0.5e-9 * $after ? "" : $v * 1e9}]
            }
            dict set r [lindex $m 1] $v
        }
        dict set out $tag $r
    }
    return $out
}

# run -- write the PROBES (a list) into decks named PREFIX_k (a multiple of
# the pool's processes, the least such that none holds over
# char.probe.per_deck probes, and no more than the probes; the probes
# shared out by their Weight, each to the deck that has least so far of
# those not yet holding their share of the count, the heaviest first), run
# them (yaqa::char::pool::run, at most the pool's
# processes at a time) and return dict tag -> measurements (see results).
# Tags must be unique over the list.
proc yaqa::char::probe::run {dir prefix rec corner shape probes what} {
    set n [llength $probes]
    set per [yaqa::spec::num char.probe.per_deck]
    set np [expr {int([yaqa::char::pool::procs])}]
    set nd [expr {min($n, $np * ((($n + $per - 1) / $per + $np - 1) / $np))}]
    set share [Share $probes $nd]
    set decks {}
    set parts {}
    for {set d 0} {$d < $nd} {incr d} {
        set part [lmap i [lindex $share $d] {lindex $probes $i}]
        set f [deck $dir ${prefix}_$d $rec $corner $shape $part $what]
        lappend decks $f
        dict set parts $f $part
    }
    set logs [yaqa::char::pool::run $dir $decks]
    yaqa::char::pool::count transients $n
    set out {}
    foreach f $decks {
        set out [dict merge $out [results $f [dict get $logs $f] [dict get $parts $f]]]
    }
    return $out
}

# Share -- the PROBES shared out into ND decks: a list of ND lists of
# indices into PROBES (ascending), each deck holding at most its share of
# the count (the count over ND, rounded up); the heaviest probe (Weight)
# first, each to the deck with the least weight so far that has room.
proc yaqa::char::probe::Share {probes nd} {
    set n [llength $probes]
    set load [lrepeat $nd 0.0]
    set share [lrepeat $nd {}]
    set k -1
    set order [lsort -real -decreasing -index 0 [lmap p $probes {list [Weight $p] [incr k]}]]
    set cap [expr {($n + $nd - 1) / $nd}]
    foreach wk $order {
        lassign $wk w k
        set best ""
        for {set d 0} {$d < $nd} {incr d} {
            if {[llength [lindex $share $d]] >= $cap} continue
            if {$best eq "" || [lindex $load $d] < [lindex $load $best]} { set best $d }
        }
        lset load $best [expr {[lindex $load $best] + $w}]
        lset share $best end+1 $k
    }
    return [lmap part $share {lsort -integer $part}]
}

# Weight -- what a probe P is expected to cost, in ngspice time points:
# about 150 for each input edge it places (the circuit switches, and a
# measured edge's PWL points are breakpoints: sg13g2_dfrbp_1's setup probes
# of four edges took 540 to 680 points each, a deck of them at typ on
# 2026-12-18), and its length over its largest step for the quiet time.
proc yaqa::char::probe::Weight {p} {
    set edges 0
    dict for {pin s} [dict get $p sources] { incr edges [llength [lindex $s 1]] }
    return [expr {150.0 * $edges + [dict get $p stop] / [dict get $p step]}]
}
