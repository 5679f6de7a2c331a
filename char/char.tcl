# char.tcl -- yaqa::char: characterization of the yq cells with ngspice.
#
#   yaqa char liberty [--corner typ|slow|all]   ngspice -> liberty/*.lib
#   yaqa char verilog                           typ Liberty -> cells/*/*.v
#   yaqa char check [--reuse DIR]               the CI gate (see cmd_check)
#
# The cells, their pins, functions and arcs are data (spec/char.spec,
# char.cells and char.CELL.*): a new cell is a few spec values. Every run
# characterizes the extracted netlist with parasitics that yaqa::build makes
# from the cell's layout (key pex), with the cell's area from the LEF that
# the same build writes. The benches are templates in char/ (wave.sp,
# table.sp, table_load.sp, leakage.sp, resim.sp, func.sp, func_tb.v), and
# every file a run writes carries the cell's name. The parts:
# char/logic.tcl (the cells' functions), char/bench.tcl (the
# characterizer's benches), char/wave.tcl (waveforms and the input edge),
# char/liberty.tcl (Liberty text: writing, yaqa's one reader, comparing),
# char/verilog.tcl (the Verilog models) and char/post.tcl (re-simulation and
# function checks).

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package provide yaqa::char 0.1

namespace eval yaqa::char {
    variable here [file dirname [file normalize [info script]]]
}
foreach f {logic bench wave liberty verilog post} {
    source [file join $yaqa::char::here $f.tcl]
}

# usage -- the help text.
proc yaqa::char::usage {} {
    puts "usage: yaqa char liberty \[--corner typ|slow|all\]"
    puts "           ngspice on each cell's extracted netlist -> liberty/<prefix>_<corner>.lib"
    puts "       yaqa char verilog"
    puts "           each cell's Verilog model from the typ Liberty -> cells/<cell>/<cell>.v"
    puts "       yaqa char check \[--reuse DIR\]"
    puts "           regenerate the Liberty files and compare every committed figure"
    puts "           (1 % or 0.5 ps), OpenSTA reads each file, the Verilog delays equal the"
    puts "           Liberty's, one arc a cell re-simulated on an independent bench (5 % or"
    puts "           2 ps), ngspice on each extracted netlist gives the Verilog model's"
    puts "           outputs for every input vector (typ, slow)."
    puts "           --reuse DIR: keep the regenerated Liberty files in DIR under the"
    puts "           fingerprint of their inputs (every cell's extracted netlist and LEF,"
    puts "           the specification, char/, the kit, ngspice), and read them from there"
    puts "           when a later check has the same inputs (the report says so). Without"
    puts "           it every check regenerates."
    puts "cells: [join [yaqa::spec::get char.cells] {, }]; corners: [join [yaqa::spec::get corner.names] {, }]"
}

# main -- 'yaqa char SUBCOMMAND ...'; returns 0 (all passed) or 1.
proc yaqa::char::main {argv} {
    if {![llength $argv]} {
        usage
        yaqa::util::fail "missing subcommand (liberty, verilog, check)"
    }
    if {[lindex $argv 0] in {-h --help help}} {
        usage
        return 0
    }
    set sub [lindex $argv 0]
    set rest [lrange $argv 1 end]
    if {"--help" in $rest} {
        usage
        return 0
    }
    switch -- $sub {
        liberty { return [cmd_liberty $rest] }
        verilog { return [cmd_verilog $rest] }
        check   { return [cmd_check $rest] }
        default { yaqa::util::fail "unknown char subcommand '$sub' (liberty, verilog, check)" }
    }
}

# corners -- the corner records named by --corner (a name or 'all').
proc yaqa::char::corners {name} {
    if {$name eq "all"} {
        return [lmap c [yaqa::spec::get corner.names] {yaqa::spec::corner $c}]
    }
    return [list [yaqa::spec::corner $name]]
}

# model_path -- the committed Verilog model of a cell.
proc yaqa::char::model_path {cell} {
    return [file join [yaqa::util::cell_dir $cell] $cell.v]
}

# cells -- the characterized cells (spec char.cells), each a known cell
# with its pins, function and arcs in the specification.
proc yaqa::char::cells {} {
    set out [yaqa::spec::get char.cells]
    foreach c $out {
        yaqa::util::cell_dir $c
        foreach k {inputs outputs function footprint arcs} { yaqa::spec::get char.$c.$k }
    }
    return $out
}

# views -- a cell's built views (yaqa::build::views: built at most once a
# run, into runs/build/CELL); returns its dict, with the keys pex (extracted
# netlist with parasitics) and lef checked.
proc yaqa::char::views {cell} {
    if {[catch {package require yaqa::build} msg]} {
        yaqa::util::fail "yaqa::build is not available to build $cell: $msg"
    }
    set d [yaqa::build::views $cell]
    foreach k {pex lef} {
        if {![dict exists $d $k]} { yaqa::util::fail "yaqa::build gave no '$k' view of $cell" }
        yaqa::util::need_file [dict get $d $k] "$k view of $cell"
    }
    return $d
}

# area -- W*H (um2) of MACRO CELL's SIZE in a LEF file (yaqa::lef::readfile).
proc yaqa::char::area {lef cell} {
    package require yaqa::lef
    lassign [dict get [yaqa::lef::macro [yaqa::lef::readfile $lef] $cell $lef] size] w h
    return [expr {$w * $h}]
}

# characterize -- ngspice on each cell at each corner, in run folder DIR:
# for every arc of every cell one table deck a slew, and one leakage deck a
# cell. VIEWS is a dict cell -> build dict. Returns a dict corner name ->
# library dict for yaqa::char::liberty::write.
proc yaqa::char::characterize {cells corners views dir} {
    bench::setup $dir
    set shapes [shapes $corners $dir]
    set jobs {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set shape [dict get $shapes $cn]
        foreach cell $cells {
            set net [dict get $views $cell pex]
            foreach arc [yaqa::spec::get char.$cell.arcs] {
                lassign $arc in out
                foreach slew [yaqa::spec::get char.slews] {
                    dict set jobs [list table $cn $cell $in $out $slew] \
                        [bench::table_deck $dir $cell $corner $net $in $out $slew $shape]
                }
            }
            dict set jobs [list leakage $cn $cell] [bench::leakage_deck $dir $cell $corner $net]
        }
    }
    set decks [dict values $jobs]
    yaqa::util::progress "characterizing [join $cells {, }] at [join [lmap c $corners {dict get $c name}] {, }]: [llength $decks] ngspice runs, [yaqa::spec::get char.nprocs] at a time"
    set logs [bench::run $dir $decks]
    set out {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set name [yaqa::spec::liberty_name $cn]
        set lib [dict create name $name corner $corner \
                     comment "$name: yq cells at [dict get $corner model], [dict get $corner vdd] V, [dict get $corner temp] C; written by 'yaqa char liberty'" \
                     cells {}]
        foreach cell $cells {
            dict set lib cells $cell [cell_data $cell $corner [dict get $views $cell] $jobs $logs]
        }
        dict set out $cn $lib
    }
    return $out
}

# shapes -- the normalized input edges of the table bench at each corner
# (yaqa::char::wave): dict corner name -> shape.
proc yaqa::char::shapes {corners dir} {
    set decks {}
    set info {}
    foreach corner $corners {
        lassign [wave::deck $dir $corner] deck file times
        lappend decks $deck
        dict set info $deck [list $corner $file $times]
    }
    yaqa::util::progress "input edges: a chain of [yaqa::spec::get char.wave.driver] at each corner"
    set logs [bench::run $dir $decks]
    set out {}
    foreach deck $decks {
        lassign [dict get $info $deck] corner file times
        if {![string match *WAVE-WRITTEN* [dict get $logs $deck]]} {
            error "$deck: ngspice did not write its waveforms"
        }
        set rows [wave::rows [file join $dir $file] 1]
        dict set out [dict get $corner name] [wave::shape $rows [dict get $corner vdd] $times]
    }
    return $out
}

# point -- the indices {i j} of the stated table point (char.point.slew,
# char.point.load) in the grid.
proc yaqa::char::point {} {
    set i [lsearch -real [yaqa::spec::get char.slews] [yaqa::spec::num char.point.slew]]
    set j [lsearch -real [yaqa::spec::get char.loads] [yaqa::spec::num char.point.load]]
    if {$i < 0 || $j < 0} { yaqa::util::fail "spec char.point.slew/load is not a point of the grid" }
    return [list $i $j]
}

# input_pin -- the Liberty attributes of an input pin from its rise and
# fall capacitance at the stated point (RISE, FALL) and over the whole grid
# (RALL, FALL_ALL): capacitance is the one value char.lib.pin_cap_rule makes
# of RISE and FALL; each range is {least greatest} of its grid.
proc yaqa::char::input_pin {rise fall rall fall_all} {
    return [dict create direction input \
                max_transition [yaqa::spec::get char.lib.max_transition] \
                capacitance [yaqa::char::liberty::pick [yaqa::spec::get char.lib.pin_cap_rule] [list $rise $fall]] \
                rise_capacitance $rise \
                rise_capacitance_range [yaqa::char::liberty::range $rall] \
                fall_capacitance $fall \
                fall_capacitance_range [yaqa::char::liberty::range $fall_all]]
}

# cell_leakage -- cell_leakage_power: the one value char.lib.leakage_rule
# makes of the per-state leakage values LEAK (dict when -> pW).
proc yaqa::char::cell_leakage {leak} {
    return [yaqa::char::liberty::pick [yaqa::spec::get char.lib.leakage_rule] [dict values $leak]]
}

# cell_data -- one cell's Liberty data at one corner from the ngspice logs:
# a table set and the measured timing_sense for each arc, each input's
# capacitance (from the first arc it starts), the leakage of every input
# state with its 'when', each checked against the function.
proc yaqa::char::cell_data {cell corner views jobs logs} {
    set cn [dict get $corner name]
    set vdd [dict get $corner vdd]
    set ins [yaqa::spec::get char.$cell.inputs]
    set outs [yaqa::spec::get char.$cell.outputs]
    set fn [yaqa::spec::get char.$cell.function]
    lassign [point] pi pj
    set arcs {}
    set caps {}
    foreach arc [yaqa::spec::get char.$cell.arcs] {
        lassign $arc in out
        if {$in ni $ins || $out ni $outs} { yaqa::util::fail "spec char.$cell.arcs: $in->$out is not an input->output arc of $cell" }
        set tables [dict create cell_rise {} rise_transition {} cell_fall {} fall_transition {}]
        set senses {}
        set rc {}; set fc {}
        set i 0
        foreach slew [yaqa::spec::get char.slews] {
            set deck [dict get $jobs [list table $cn $cell $in $out $slew]]
            set rows [bench::table_results $deck [dict get $logs $deck] $vdd]
            foreach k [dict keys $tables] {
                dict lappend tables $k [lmap r $rows {dict get $r $k}]
            }
            set j 0
            foreach r $rows {
                lappend senses [dict get $r sense]
                dict set rc $i,$j [dict get $r rise_cap]
                dict set fc $i,$j [dict get $r fall_cap]
                incr j
            }
            incr i
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] != 1} {
            error "$cell $in->$out at $cn: the sense differs over the table ([join $senses {, }])"
        }
        lappend arcs [dict create from $in to $out sense [lindex $senses 0] tables $tables]
        if {![dict exists $caps $in]} {
            dict set caps $in [list [dict get $rc $pi,$pj] [dict get $fc $pi,$pj] [dict values $rc] [dict values $fc]]
        }
    }
    # leakage: one value a state, each state's outputs as the function says
    set deck [dict get $jobs [list leakage $cn $cell]]
    set states [bench::leakage_results $deck [dict get $logs $deck] $ins $outs $vdd]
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
        dict set pins $p [input_pin {*}[dict get $caps $p]]
    }
    return [dict create area [area [dict get $views lef] $cell] footprint [yaqa::spec::get char.$cell.footprint] \
                leakage $leak cell_leakage [cell_leakage $leak] pins $pins arcs $arcs]
}

# regenerate -- build every cell and characterize it at CORNERS in DIR;
# writes DIR/liberty/<lib>.lib; returns {views libs paths} (paths: corner
# name -> file).
proc yaqa::char::regenerate {cells corners dir} {
    set views {}
    foreach cell $cells {
        dict set views $cell [views $cell]
    }
    set libs [characterize $cells $corners $views $dir]
    set paths {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set p [file join $dir liberty [yaqa::spec::liberty_name $cn].lib]
        yaqa::util::spit $p [yaqa::char::liberty::write [dict get $libs $cn]]
        dict set paths $cn $p
    }
    return [list $views $libs $paths]
}

# cmd_liberty -- 'yaqa char liberty [--corner typ|slow|all]'.
proc yaqa::char::cmd_liberty {argv} {
    lassign [yaqa::util::parse_opts $argv {corner all}] o w
    if {[llength $w]} { yaqa::util::fail "unexpected argument(s): [join $w]" }
    set corners [corners [dict get $o corner]]
    set cells [cells]
    yaqa::util::need_tool ngspice
    set t0 [clock seconds]
    set dir [yaqa::util::rundir char liberty]
    set rep [yaqa::util::report_open $dir "yaqa char liberty"]
    lassign [regenerate $cells $corners $dir] views libs paths
    foreach corner $corners {
        set cn [dict get $corner name]
        set dst [yaqa::spec::liberty_file $cn]
        file mkdir [file dirname $dst]
        file copy -force [dict get $paths $cn] $dst
        set rep [yaqa::util::report_check $rep "$cn Liberty" 1 "wrote [file join liberty [file tail $dst]]"]
        set rep [yaqa::util::report_note $rep [summary [dict get $libs $cn]]]
    }
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# summary -- each cell's figures at the stated point, for the report.
proc yaqa::char::summary {lib} {
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    lassign [point] i j
    set L {}
    dict for {cell d} [dict get $lib cells] {
        lappend L "[dict get $lib name] $cell: area [format %.6g [dict get $d area]] um2, cell_leakage_power [format %.6g [dict get $d cell_leakage]] pW ([dict get $lib corner vdd] V; [join [lmap {w p} [dict get $d leakage] {format "%s %.6g" $w $p}] {, }])"
        foreach arc [dict get $d arcs] {
            set t [dict get $arc tables]
            lappend L [format "  %s->%s %s at slew %s ns, load %s pF: cell_rise %.6g ns, cell_fall %.6g ns, rise_transition %.6g ns, fall_transition %.6g ns" \
                           [dict get $arc from] [dict get $arc to] [dict get $arc sense] [lindex $slews $i] [lindex $loads $j] \
                           [lindex [dict get $t cell_rise] $i $j] [lindex [dict get $t cell_fall] $i $j] \
                           [lindex [dict get $t rise_transition] $i $j] [lindex [dict get $t fall_transition] $i $j]]
        }
        dict for {p a} [dict get $d pins] {
            if {[dict get $a direction] eq "input"} {
                lappend L [format "  pin %s: capacitance %.6g pF (rise %.6g, fall %.6g)" $p \
                               [dict get $a capacitance] [dict get $a rise_capacitance] [dict get $a fall_capacitance]]
            }
        }
    }
    return [join $L \n]
}

# cmd_verilog -- 'yaqa char verilog': each cell's model from the typ Liberty.
proc yaqa::char::cmd_verilog {argv} {
    if {[llength $argv]} { yaqa::util::fail "unexpected argument(s): [join $argv]" }
    set cn [yaqa::spec::get char.verilog_corner]
    set libfile [yaqa::spec::liberty_file $cn]
    set tree [yaqa::char::liberty::readfile $libfile]
    set cells [cells]
    set dir [yaqa::util::rundir char verilog]
    set rep [yaqa::util::report_open $dir "yaqa char verilog"]
    foreach cell $cells {
        set text [yaqa::char::verilog::write $tree $cell [file join liberty [file tail $libfile]]]
        yaqa::util::spit [model_path $cell] $text
        set rep [yaqa::util::report_check $rep "$cell model" 1 "wrote [file join cells $cell $cell.v]"]
    }
    return [yaqa::util::report_close $rep]
}

# ---- the CI gate ------------------------------------------------------------------

# cmd_check -- 'yaqa char check [--reuse DIR]': see usage. Bad inputs (a
# missing or garbled committed file, a missing tool) are found before any
# simulation.
proc yaqa::char::cmd_check {argv} {
    lassign [yaqa::util::parse_opts $argv {reuse ""}] o w
    if {[llength $w]} { yaqa::util::fail "unexpected argument(s): [join $w]" }
    set t0 [clock seconds]
    set cells [cells]
    set corners [corners all]
    # committed files first: each must exist and parse
    set committed {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set tree [yaqa::char::liberty::readfile [yaqa::spec::liberty_file $cn]]
        dict set committed $cn [dict create tree $tree figures [yaqa::char::liberty::figures $tree]]
    }
    set models {}
    foreach cell $cells {
        dict set models $cell [yaqa::char::verilog::specify [model_path $cell] $cell]
    }
    foreach tool {ngspice sta iverilog vvp} { yaqa::util::need_tool $tool }
    set dir [yaqa::util::rundir char check]
    set rep [yaqa::util::report_open $dir "yaqa char check"]

    # 1. the Verilog delays come from the committed typ Liberty
    set vc [yaqa::spec::get char.verilog_corner]
    foreach cell $cells {
        set rep [check_verilog $rep $cell [dict get $committed $vc tree] [dict get $models $cell]]
    }
    # 2. OpenSTA reads each committed Liberty file without error or warning
    foreach corner $corners {
        set cn [dict get $corner name]
        set rep [check_sta $rep $dir $corner [yaqa::spec::liberty_file $cn] $cells]
    }
    # 3. regenerate (or read a regeneration of the same inputs) and compare every figure
    if {[dict get $o reuse] ne ""} {
        lassign [reused $cells $corners $dir [dict get $o reuse]] views paths note
        set rep [yaqa::util::report_note $rep $note]
    } else {
        lassign [regenerate $cells $corners $dir] views libs paths
    }
    foreach corner $corners {
        set cn [dict get $corner name]
        set regen [yaqa::char::liberty::figures [yaqa::char::liberty::readfile [dict get $paths $cn]]]
        set rep [check_figures $rep $cn [dict get $committed $cn figures] $regen]
    }
    # 4. one arc a cell re-simulated on an independent bench; 5. function vs Verilog
    set rep [check_post $rep $dir $cells $corners $views $committed]
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# fingerprint -- the SHA-256 (hex) of everything a regeneration of the
# Liberty files reads: the kit's folder, the ngspice program (path, size,
# time), the specification values it reads (char.*, corner.*, liberty.*
# and the kit values of its benches: kit.name, kit.spiceinit, kit.mos_lib),
# every file of char/, and each cell's extracted netlist (its canonical
# form: see canonical) and LEF (VIEWS: cell -> build dict). A bench that
# reads another kit value adds it here.
proc yaqa::char::fingerprint {cells views} {
    if {[catch {package require sha256} msg]} {
        yaqa::util::fail "tcllib's sha256 package is needed for --reuse: $msg"
    }
    set ng [yaqa::util::need_tool ngspice]
    set parts [list [yaqa::spec::kit] $ng [file size $ng] [file mtime $ng]]
    foreach n [concat [yaqa::spec::names char.*] [yaqa::spec::names corner.*] [yaqa::spec::names liberty.*] \
                   {kit.name kit.spiceinit kit.mos_lib}] {
        lappend parts $n [yaqa::spec::get $n]
    }
    foreach f [lsort [glob -nocomplain -type f -directory [yaqa::util::path char] *]] {
        lappend parts [file tail $f] [yaqa::util::slurp $f]
    }
    foreach cell $cells {
        lappend parts $cell [canonical [yaqa::util::slurp [dict get $views $cell pex]]] [yaqa::util::slurp [dict get $views $cell lef]]
    }
    return [sha2::sha256 -hex [encoding convertto utf-8 [join $parts \x00]]]
}

# canonical -- a SPICE netlist's text in a form that does not depend on the
# order or the names of its elements: continuation lines joined, comments
# dropped, each element's name cut to its first letter (the element kind),
# the two nodes of each capacitor and resistor sorted, the lines sorted.
# Magic writes the same extraction with its capacitors in another order, and
# their nodes the other way round, from one run to the next.
proc yaqa::char::canonical {text} {
    regsub -all {\n\+} $text " " text
    set out {}
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set kind [string index [lindex $w 0] 0]
        if {[string is alpha $kind]} {
            lset w 0 $kind
            if {[string toupper $kind] in {C R} && [llength $w] >= 4} {
                set w [list $kind {*}[lsort [lrange $w 1 2]] {*}[lrange $w 3 end]]
            }
        }
        lappend out [join $w " "]
    }
    return [join [lsort $out] \n]
}

# reused -- the regenerated Liberty files for 'check --reuse CACHE': read
# from CACHE/<fingerprint> when an earlier check with the same inputs left
# them there complete, else regenerated in DIR and left there. Returns
# {views paths note}.
proc yaqa::char::reused {cells corners dir cache} {
    set views {}
    foreach cell $cells {
        dict set views $cell [views $cell]
    }
    set fp [fingerprint $cells $views]
    set keep [file join [file normalize $cache] $fp]
    set names [lmap c $corners {string cat [yaqa::spec::liberty_name [dict get $c name]] .lib}]
    if {[file exists [file join $keep complete]]} {
        set note "regenerated Liberty files read from $keep: an earlier check regenerated them from the same inputs (fingerprint $fp)"
    } else {
        lassign [regenerate $cells $corners $dir] views libs paths
        file delete -force $keep
        file mkdir $keep
        dict for {cn p} $paths { file copy $p $keep }
        yaqa::util::spit [file join $keep complete] "$fp\n"
        set note "Liberty files regenerated and kept in $keep (fingerprint $fp)"
    }
    set paths {}
    foreach c $corners n $names {
        dict set paths [dict get $c name] [yaqa::util::need_file [file join $keep $n] "regenerated Liberty file"]
    }
    return [list $views $paths $note]
}

# check_verilog -- each specify path's (rise, fall) equals the Liberty's
# cell_rise, cell_fall at the stated point.
proc yaqa::char::check_verilog {rep cell tree paths} {
    foreach arc [yaqa::spec::get char.$cell.arcs] {
        lassign $arc from to
        set d [yaqa::char::verilog::delays $tree $cell $from $to]
        set seen 0
        foreach p $paths {
            lassign $p edge pf pt r f
            if {$pf ne $from || $pt ne $to} continue
            incr seen
            set ok [expr {$r == [dict get $d rise] && $f == [dict get $d fall]}]
            set rep [yaqa::util::report_check $rep "$cell Verilog ($edge $from => $to) delays" $ok \
                         "($r, $f) ns; Liberty cell_rise, cell_fall at slew [dict get $d slew] ns, load [dict get $d load] pF: ([dict get $d rise], [dict get $d fall]) ns"]
        }
        set rep [yaqa::util::report_check $rep "$cell Verilog paths $from => $to" [expr {$seen == 2}] \
                     "$seen specify paths (posedge and negedge expected)"]
    }
    return $rep
}

# check_sta -- OpenSTA reads a Liberty file: its output must hold no error
# or warning, and it must find each cell.
proc yaqa::char::check_sta {rep dir corner lib cells} {
    set sta [yaqa::util::need_tool sta]
    set cn [dict get $corner name]
    set script [file join $dir sta_$cn.tcl]
    set lines [list "read_liberty [list $lib]"]
    foreach cell $cells {
        lappend lines "puts \"YAQA-CELL $cell \[llength \[get_lib_cells -quiet */$cell\]\]\""
    }
    lappend lines "puts YAQA-END" exit
    yaqa::util::spit $script "[join $lines \n]\n"
    set rc [yaqa::util::run $dir sta_$cn.out $sta -no_init -no_splash -exit $script]
    set out [yaqa::util::slurp [file join $dir sta_$cn.out]]
    set bad [regexp -all -inline -line -nocase {^.*\m(error|warning)\M.*$} $out]
    set found {}
    foreach cell $cells {
        if {[regexp "YAQA-CELL $cell (\\d+)" $out -> n] && $n == 1} { lappend found $cell }
    }
    set ok [expr {$rc == 0 && ![llength $bad] && [string match *YAQA-END* $out] && [llength $found] == [llength $cells]}]
    set detail "sta read [file tail $lib]: exit $rc, [llength $bad] error/warning lines, cells found: [join $found {, }]"
    if {[llength $bad]} { append detail "; [join [lrange $bad 0 4] { | }]" }
    return [yaqa::util::report_check $rep "$cn OpenSTA reads the Liberty file" $ok $detail]
}

# check_figures -- every committed figure of one corner against the
# regenerated one; one check line per failing figure, one per table kind.
proc yaqa::char::check_figures {rep cn committed regen} {
    set rel [yaqa::spec::num tol.liberty_rel]
    set abs [expr {[yaqa::spec::num tol.liberty_abs] * 1e9}]
    set rows [yaqa::char::liberty::compare $committed $regen $rel $abs]
    set groups {}
    foreach r $rows {
        lassign $r name ok c v err
        set rep [yaqa::util::report_note $rep [format "  %s %-4s %s: committed %s, regenerated %s (%s)" \
                                                   $cn [expr {$ok ? "ok" : "MISS"}] $name $c $v $err]]
        if {!$ok} {
            set rep [yaqa::util::report_check $rep "$cn Liberty figure $name" 0 "committed $c, regenerated $v ($err)"]
        }
        regsub {\[[^\]]*\]$} $name {} g
        regsub {^cell\(([^)]*)\)/pin\(([^)]*)\)/timing\(related_pin=([^)]*)\)/([a-z_]+)\(.*$} $g {\1 \3->\2 \4 table} g
        dict lappend groups $g $r
    }
    set tabs 0
    dict for {g rs} $groups {
        if {![string match {* table} $g]} continue
        incr tabs
        set w [yaqa::char::liberty::worst $rs]
        set nok [llength [lsearch -all -index 1 $rs 1]]
        set rep [yaqa::util::report_check $rep "$cn $g" [expr {$nok == [llength $rs]}] \
                     "[llength $rs] figures, $nok within [expr {100 * $rel}] % or [expr {1000 * $abs}] ps; worst [lindex $w 0]: committed [lindex $w 2], regenerated [lindex $w 3] ([lindex $w 4])"]
    }
    set nok [llength [lsearch -all -index 1 $rows 1]]
    set w [yaqa::char::liberty::worst $rows]
    set ok [expr {$tabs > 0 && $nok == [llength $rows]}]
    return [yaqa::util::report_check $rep "$cn Liberty, every figure" $ok \
                "[llength $rows] figures ($tabs tables), $nok agree; worst [lindex $w 0] ([lindex $w 4])"]
}

# check_post -- each cell's re-simulated arc and its function check, at
# each corner.
proc yaqa::char::check_post {rep dir cells corners views committed} {
    bench::setup $dir
    set drv [yaqa::spec::get char.resim.driver]
    if {[string match yq_* $drv] && ![dict exists $views $drv]} {
        dict set views $drv [views $drv]
    }
    set decks {}
    set info {}
    set stims {}
    foreach cell $cells {
        dict set stims $cell [yaqa::char::post::stimulus [yaqa::spec::get char.$cell.inputs]]
    }
    foreach corner $corners {
        foreach cell $cells {
            set net [dict get $views $cell pex]
            set drvnet [expr {[dict exists $views $drv] ? [dict get $views $drv pex]
                              : [file join [yaqa::spec::kit] [yaqa::spec::get char.kit_netlist]]}]
            lassign [yaqa::char::post::resim_deck $dir $cell $corner $net $drvnet] deck wave times
            lappend decks $deck
            dict set info $deck [list resim $corner $cell $wave $times]
            set deck [yaqa::char::post::func_deck $dir $cell $corner $net [dict get $stims $cell]]
            lappend decks $deck
            dict set info $deck [list func $corner $cell]
        }
    }
    yaqa::util::progress "re-simulation and function checks: [llength $decks] ngspice runs"
    set logs [yaqa::char::bench::run $dir $decks]
    set vsamples {}
    foreach cell $cells {
        dict set vsamples $cell [yaqa::char::post::verilog_samples $dir $cell [model_path $cell] \
                                     [dict get $stims $cell] [yaqa::spec::get char.$cell.outputs]]
    }
    foreach deck $decks {
        lassign [dict get $info $deck] kind corner cell wave times
        set cn [dict get $corner name]
        set vdd [dict get $corner vdd]
        if {$kind eq "resim"} {
            if {![string match *WAVE-WRITTEN* [dict get $logs $deck]]} {
                error "$deck: ngspice did not write its waveforms"
            }
            set rows [yaqa::char::wave::rows [file join $dir $wave] 2]
            set tree [dict get $committed $cn tree]
            foreach r [yaqa::char::post::resim_compare $tree $cell $rows $vdd $times] {
                lassign $r name ok m tv detail
                set rep [yaqa::util::report_check $rep "$cn re-simulated $name" $ok $detail]
            }
        } else {
            set stim [dict get $stims $cell]
            set s [yaqa::char::post::spice_samples $deck [dict get $logs $deck] $vdd \
                       [llength [dict get $stim samples]] [yaqa::spec::get char.$cell.outputs]]
            lassign [yaqa::char::post::func_compare $s [dict get $vsamples $cell] $stim] ok detail
            set rep [yaqa::util::report_check $rep "$cn $cell extracted netlist vs Verilog model" $ok $detail]
        }
    }
    return $rep
}
