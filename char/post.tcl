# post.tcl -- yaqa::char::post: the post-extraction checks of 'yaqa char
# check' on the extracted netlist with parasitics:
#   resim -- one arc re-simulated on an independent bench (char/resim.sp:
#            a real gate drives the input, a load off the grid, crossings
#            found here from wrdata waveforms) against the Liberty tables
#            interpolated at the measured slew and that load;
#   func  -- ngspice (char/func.sp) against the Verilog model under iverilog
#            (char/func_tb.v): the same stimulus (every input vector, every
#            one-input change both ways), the same sample times, every output.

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

# resim_deck -- write the re-simulation bench of a cell's first arc at one
# corner (the other inputs held as in the table bench); DRVNET is the netlist
# that holds the driving cell (char.resim.driver): the cell's own NETLIST,
# another yq cell's extracted netlist, or the kit's. Returns {deck wavefile
# times}; the files are named resim_CELL_CORNER.
proc yaqa::char::post::resim_deck {dir cell corner netlist drvnet} {
    lassign [lindex [yaqa::spec::get char.$cell.arcs] 0] in out
    set map [yaqa::char::bench::corner_map $cell $corner $netlist]
    set drv [yaqa::spec::get char.resim.driver]
    if {$drvnet eq $netlist} {
        set inc "* the driver is a $drv of the netlist above"
    } else {
        yaqa::util::need_file $drvnet "netlist of the driving cell $drv"
        set inc ".include $drvnet"
    }
    set vdd [dict get $corner vdd]
    set nodes [dict create $in in $out out VDD vdd VSS vss]
    set side {}
    set fn [dict get [yaqa::spec::get char.$cell.function] $out]
    dict for {p v} [yaqa::char::logic::side $fn $in [yaqa::spec::get char.$cell.inputs]] {
        dict set nodes $p side_$p
        lappend side "VSIDE_$p side_$p 0 [expr {$v ? $vdd : 0}]"
    }
    foreach o [yaqa::spec::get char.$cell.outputs] {
        if {$o ne $out} { dict set nodes $o open_$o }
    }
    set ramp [yaqa::spec::num char.resim.driver_ramp]
    set win [yaqa::spec::num char.resim.window]
    set t1 [yaqa::spec::num char.lead]
    set t3 [expr {$t1 + $win}]
    set f yaqa::char::bench::fmt
    set name resim_${cell}_[dict get $corner name]
    dict set map IN $in
    dict set map OUT $out
    dict set map DRIVER $drv
    dict set map DRVINCLUDE $inc
    dict set map SIDE [expr {[llength $side] ? [join $side \n] : "* no other input"}]
    dict set map RAMP $ramp
    dict set map CIN [yaqa::spec::get char.resim.driver_load]
    dict set map LOAD [yaqa::spec::get char.resim.load]
    dict set map T1 [$f $t1]
    dict set map T2 [$f [expr {$t1 + $ramp}]]
    dict set map T3 [$f $t3]
    dict set map T4 [$f [expr {$t3 + $ramp}]]
    dict set map STOP [$f [expr {$t3 + $win}]]
    dict set map STEP [yaqa::spec::get char.resim.step]
    dict set map WAVE $name.txt
    dict set map PINS [yaqa::char::bench::pins $netlist $cell $nodes]
    dict set map DRVPINS [yaqa::char::bench::pins $drvnet $drv [dict create A drv Y in VDD vdd VSS vss]]
    yaqa::util::spit [file join $dir $name.sp] [yaqa::char::bench::template resim.sp $map]
    return [list $name.sp $name.txt [list [expr {$t1 * 1e-9}] [expr {$t3 * 1e-9}] [expr {($t3 + $win) * 1e-9}]]]
}

# resim_compare -- the measured edges of the re-simulation against the
# Liberty tables of TREE: a list of {name ok measured table detail}, one
# for each delay and each transition of both edges.
proc yaqa::char::post::resim_compare {tree cell rows vdd times} {
    lassign [lindex [yaqa::spec::get char.$cell.arcs] 0] in out
    set load [yaqa::spec::num char.resim.load]
    set rel [yaqa::spec::num tol.resim_rel]
    set abs [expr {[yaqa::spec::num tol.resim_abs] * 1e9}]
    lassign $times t1 t3 stop
    set res {}
    foreach {from to} [list $t1 $t3 $t3 $stop] {
        set e [edge $rows $vdd $from $to]
        set od [dict get $e out_dir]
        set sense [expr {[dict get $e in_dir] eq $od ? "positive_unate" : "negative_unate"}]
        foreach {kind what} [list cell_$od delay ${od}_transition transition] {
            set tab [yaqa::char::liberty::table $tree $cell $in $out $kind]
            set name "$cell $in->$out $kind (input [dict get $e in_dir] slew [format %.4f [dict get $e slew]] ns, load $load pF)"
            if {[dict get $tab sense] ne $sense} {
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

# stimulus -- the input vectors and sample times of the function check for
# the inputs INS: the vectors of yaqa::char::logic::sequence, each held for
# char.func.hold periods and sampled once a period. A dict {ins vectors
# edges samples ramp}: vectors one list of bits a period, edges a dict
# pin -> list of {t v} (the period's start, the new value), samples the
# sample times; times in ns.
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
    return [dict create ins $ins vectors $vectors edges $edges samples $samples ramp $ramp]
}

# func_deck -- write the ngspice function bench of a cell at one corner
# (every input driven by the stimulus STIM, every output loaded); returns
# the deck's file name (func_CELL_CORNER.sp).
proc yaqa::char::post::func_deck {dir cell corner netlist stim} {
    set outs [yaqa::spec::get char.$cell.outputs]
    set vdd [dict get $corner vdd]
    set f yaqa::char::bench::fmt
    set ramp [dict get $stim ramp]
    set load [yaqa::spec::get char.func.load]
    set nodes [dict create VDD vdd VSS vss]
    set sources {}
    foreach pin [dict get $stim ins] v0 [lindex [dict get $stim vectors] 0] {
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
    set map [yaqa::char::bench::corner_map $cell $corner $netlist]
    dict set map INS [join [dict get $stim ins] {, }]
    dict set map OUTS [join $outs {, }]
    dict set map HOLD [yaqa::spec::get char.func.hold]
    dict set map PERIOD [yaqa::spec::get char.func.period]
    dict set map RAMP [$f $ramp]
    dict set map LOAD $load
    dict set map SOURCES [join $sources \n]
    dict set map LOADS [join $loads \n]
    dict set map STEP [$f [expr {$ramp / 10.0}]]
    dict set map STOP [$f [expr {[llength [dict get $stim vectors]] * [yaqa::spec::num char.func.period]}]]
    dict set map PINS [yaqa::char::bench::pins $netlist $cell $nodes]
    dict set map SAMPLES $samples
    set name func_${cell}_[dict get $corner name].sp
    yaqa::util::spit [file join $dir $name] [yaqa::char::bench::template func.sp $map]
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
    set f yaqa::char::bench::fmt
    set ins [dict get $stim ins]
    set ev {}
    lappend ev [list 0.0 [join [lmap pin $ins v [lindex [dict get $stim vectors] 0] {string cat "$pin = 1'b$v;"}] " "]]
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
    yaqa::util::spit $tb [yaqa::char::bench::template func_tb.v $map]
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
