# wave.tcl -- yaqa::char::wave: waveforms written by ngspice's wrdata, their
# crossings, and the characterizer's input edge.
#
# The table bench drives each input with a gate's edge rather than a linear
# ramp: the edge at one node of a chain of kit inverters (char/wave.sp), at
# the same corner, normalized (time from its 50 % point in units of its
# 20-80 % time, at the voltage levels of char.wave.levels) and stretched to
# each table slew. With linear ramps, a yq_inv_1 driven by a real gate came
# out 6-8 % slower than its table (see spec/char.spec, char.wave.*).

namespace eval yaqa::char::wave {}

# rows -- a wrdata file (one time column, then NCOLS vectors) as a list of
# rows {t v1 ...}; a short or ragged file is an error.
proc yaqa::char::wave::rows {path ncols} {
    set out {}
    foreach line [split [yaqa::util::slurp $path] \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![llength $w] || ![string is double -strict [lindex $w 0]]} continue
        if {[llength $w] != $ncols + 1} {
            error "$path: a row has [llength $w] columns, expected [expr {$ncols + 1}]"
        }
        lappend out $w
    }
    if {[llength $out] < 10} { error "$path: only [llength $out] rows" }
    return $out
}

# crossing -- the time at which column COL first crosses LEVEL at or after
# time FROM (linear interpolation between rows), or an error.
proc yaqa::char::wave::crossing {rows col level from} {
    set pt ""; set pv ""
    foreach r $rows {
        set t [lindex $r 0]
        set v [lindex $r $col]
        if {$pt ne "" && $pt >= $from && $pv != $v && ($pv - $level) * ($v - $level) <= 0} {
            return [expr {$pt + ($level - $pv) * ($t - $pt) / ($v - $pv)}]
        }
        set pt $t; set pv $v
    }
    error "no crossing of $level after [format %.4g $from] s"
}

# level -- the value of column COL at time T (linear interpolation).
proc yaqa::char::wave::level {rows col t} {
    set pt ""; set pv ""
    foreach r $rows {
        set rt [lindex $r 0]
        set v [lindex $r $col]
        if {$rt >= $t} {
            if {$pt eq "" || $rt == $pt} { return $v }
            return [expr {$pv + ($v - $pv) * ($t - $pt) / ($rt - $pt)}]
        }
        set pt $rt; set pv $v
    }
    return $pv
}

# deck -- write the chain bench of one corner; returns {deck wavefile
# window-times(s)}: the chain input rises at t1, falls at t3, ends at stop.
proc yaqa::char::wave::deck {dir corner} {
    set drv [yaqa::spec::get char.wave.driver]
    set net [file join [yaqa::spec::kit] [yaqa::spec::get char.kit_netlist]]
    yaqa::util::need_file $net "kit cell netlist"
    set map [yaqa::char::pool::corner_map $drv $corner $net]
    set n [yaqa::spec::num char.wave.stages]
    set node [yaqa::spec::num char.wave.node]
    if {$node < 1 || $node >= $n} { yaqa::util::fail "spec char.wave.node must lie inside the chain (1 .. [expr {$n - 1}])" }
    set load [yaqa::spec::get char.wave.load]
    set stages {}
    for {set k 0} {$k < $n} {incr k} {
        set pins [yaqa::char::pool::pins $net $drv [dict create A n$k Y n[expr {$k+1}] VDD vdd VSS vss]]
        lappend stages "X$k $pins" "C$k n[expr {$k+1}] 0 ${load}p"
    }
    set ramp [yaqa::spec::num char.wave.ramp]
    set win [yaqa::spec::num char.wave.window]
    set t1 [yaqa::spec::num char.lead]
    set t3 [expr {$t1 + $win}]
    set f yaqa::char::pool::fmt
    set name wave_[dict get $corner name]
    dict set map DRIVER $drv
    dict set map KITNETLIST $net
    dict set map STAGES_N $n
    dict set map STAGES [join $stages \n]
    dict set map NODE $node
    dict set map LOAD $load
    dict set map RAMP $ramp
    dict set map T1 [$f $t1]
    dict set map T2 [$f [expr {$t1 + $ramp}]]
    dict set map T3 [$f $t3]
    dict set map T4 [$f [expr {$t3 + $ramp}]]
    dict set map STOP [$f [expr {$t3 + $win}]]
    dict set map STEP [yaqa::spec::get char.wave.step]
    dict set map WAVE $name.txt
    yaqa::util::spit [file join $dir $name.sp] [yaqa::char::pool::template wave.sp $map]
    return [list $name.sp $name.txt [list [expr {$t1 * 1e-9}] [expr {$t3 * 1e-9}] [expr {($t3 + $win) * 1e-9}]]]
}

# shape -- the normalized rising and falling edges of column 1 of ROWS (a
# chain node) between the window times: dict rise|fall -> list of {tn f}:
# f the fraction of the way from the old rail to the new one (the levels of
# char.wave.levels), tn the time of that crossing from the 50 % point in
# units of the edge's 20-80 % time.
proc yaqa::char::wave::shape {rows vdd times} {
    lassign $times t1 t3 stop
    set levels [yaqa::spec::get char.wave.levels]
    set lo [yaqa::spec::num char.slew_lo]
    set hi [yaqa::spec::num char.slew_hi]
    set th [yaqa::spec::num char.delay_th]
    set out {}
    foreach {from to} [list $t1 $t3 $t3 $stop] {
        set a [level $rows 1 $from]
        set b [level $rows 1 $to]
        if {abs($b - $a) < 0.9 * $vdd} {
            error "wave bench: the chain node does not switch rail to rail ($a V -> $b V)"
        }
        set dir [expr {$b > $a ? "rise" : "fall"}]
        set t50 [crossing $rows 1 [expr {$dir eq "rise" ? $th * $vdd : (1 - $th) * $vdd}] $from]
        set tl [crossing $rows 1 [expr {$dir eq "rise" ? $lo * $vdd : (1 - $lo) * $vdd}] $from]
        set th8 [crossing $rows 1 [expr {$dir eq "rise" ? $hi * $vdd : (1 - $hi) * $vdd}] $from]
        set s [expr {$th8 - $tl}]
        if {$s <= 0} { error "wave bench: $dir edge has a 20-80 % time of $s s" }
        set pts {}
        set prev -Inf
        foreach f $levels {
            set lv [expr {$dir eq "rise" ? $f * $vdd : (1 - $f) * $vdd}]
            set t [crossing $rows 1 $lv $from]
            set tn [expr {($t - $t50) / $s}]
            if {$tn <= $prev} { error "wave bench: $dir edge is not monotonic at level $f" }
            lappend pts [list $tn $f]
            set prev $tn
        }
        dict set out $dir $pts
    }
    if {![dict exists $out rise] || ![dict exists $out fall]} {
        error "wave bench: the chain node did not give one rising and one falling edge"
    }
    return $out
}

# curve -- one edge as a list of {t f}: t in ns, f the fraction of the
# swing from the rail it leaves (0 .. 1); the normalized edge DIR of SHAPE
# stretched to SLEW with its 50 % point at T50; the first and last points
# sit on the rails.
proc yaqa::char::wave::curve {shape dir slew t50} {
    set pts [dict get $shape $dir]
    set n [llength $pts]
    set out {}
    set k 0
    foreach p $pts {
        lassign $p tn f
        if {$k == 0} { set f 0.0 }
        if {$k == $n - 1} { set f 1.0 }
        lappend out [list [expr {$t50 + $tn * $slew}] $f]
        incr k
    }
    return $out
}

# edge -- PWL points {t v ...} (times with the suffix n, volts) of one
# input edge of the table bench: 'curve' of edge DIR of SHAPE stretched to
# SLEW (ns), starting at time START (ns). Returns {points duration}.
proc yaqa::char::wave::edge {shape dir slew start vdd} {
    set tn0 [lindex [dict get $shape $dir] 0 0]
    set out {}
    foreach p [curve $shape $dir $slew [expr {$start - $tn0 * $slew}]] {
        lassign $p t f
        set v [expr {$dir eq "rise" ? $f * $vdd : (1.0 - $f) * $vdd}]
        lappend out [yaqa::char::pool::fmt $t]n [yaqa::char::pool::fmt $v]
    }
    return [list $out [expr {[span $shape $dir] * $slew}]]
}

# span -- the duration of a normalized edge in units of its 20-80 % time.
proc yaqa::char::wave::span {shape dir} {
    set pts [dict get $shape $dir]
    return [expr {[lindex $pts end 0] - [lindex $pts 0 0]}]
}

# at_level -- the normalized time (from the 50 % point, in 20-80 % times)
# at which edge DIR of SHAPE reaches the fraction F of its swing (linear
# between the sampled levels); F outside them is an error.
proc yaqa::char::wave::at_level {shape dir f} {
    set prev ""
    foreach p [dict get $shape $dir] {
        lassign $p tn pf
        if {$pf == $f} { return $tn }
        if {$prev ne "" && $pf > $f} {
            lassign $prev ta fa
            return [expr {$ta + ($tn - $ta) * ($f - $fa) / double($pf - $fa)}]
        }
        set prev $p
    }
    error "edge $dir does not reach $f of its swing"
}
