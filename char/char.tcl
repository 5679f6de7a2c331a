# char.tcl -- yaqa::char: characterization of the yq cells with ngspice.
#
#   yaqa char liberty [--corner typ|slow|all]   ngspice -> liberty/*.lib
#   yaqa char verilog                           typ Liberty -> cells/*/*.v
#   yaqa char check                             the CI gate (see check)
#
# Every run characterizes the extracted netlist with parasitics that
# yaqa::build makes from the cell's layout (key pex), with the cell's area
# from the LEF that the same build writes. The benches are templates in
# char/ (wave.sp, table.sp, table_load.sp, leakage.sp, resim.sp, func.sp,
# func_tb.v);
# the helpers are char/bench.tcl (the characterizer's benches),
# char/wave.tcl (waveforms and the input edge), char/liberty.tcl (Liberty
# text), char/verilog.tcl (the Verilog models) and char/post.tcl
# (re-simulation and function checks).

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package provide yaqa::char 0.1

namespace eval yaqa::char {
    variable here [file dirname [file normalize [info script]]]
}
foreach f {bench wave liberty verilog post} {
    source [file join $yaqa::char::here $f.tcl]
}

# usage -- the help text.
proc yaqa::char::usage {} {
    puts "usage: yaqa char liberty \[--corner typ|slow|all\]"
    puts "           ngspice on each cell's extracted netlist -> liberty/<prefix>_<corner>.lib"
    puts "       yaqa char verilog"
    puts "           each cell's Verilog model from the typ Liberty -> cells/<cell>/<cell>.v"
    puts "       yaqa char check"
    puts "           regenerate the Liberty files and compare every committed figure"
    puts "           (1 % or 0.5 ps), OpenSTA reads each file, the Verilog delays equal the"
    puts "           Liberty's, one arc re-simulated on an independent bench (5 % or 2 ps),"
    puts "           ngspice on the extracted netlist matches the Verilog model (typ, slow)"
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

# lib_name -- the library name of a corner: <liberty.prefix>_<corner lib>.
proc yaqa::char::lib_name {corner} {
    return [yaqa::spec::get liberty.prefix]_[dict get $corner lib]
}

# lib_path -- the committed Liberty file of a corner.
proc yaqa::char::lib_path {corner} {
    return [yaqa::util::path liberty [lib_name $corner].lib]
}

# model_path -- the committed Verilog model of a cell.
proc yaqa::char::model_path {cell} {
    return [file join [yaqa::util::cell_dir $cell] $cell.v]
}

# cells -- the characterized cells (spec char.cells), each a known cell.
proc yaqa::char::cells {} {
    set out [yaqa::spec::get char.cells]
    foreach c $out { yaqa::util::cell_dir $c }
    return $out
}

# views -- build a cell from its layout in DIR/build_<cell> with yaqa::build;
# returns its dict (pex: extracted netlist with parasitics, lef).
proc yaqa::char::views {cell dir} {
    if {[catch {package require yaqa::build} msg]} {
        yaqa::util::fail "yaqa::build is not available to build $cell: $msg"
    }
    yaqa::util::progress "building $cell from its layout (yaqa::build)"
    set d [yaqa::build::run $cell [file join $dir build_$cell]]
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

# characterize -- ngspice on each cell at each corner, in run folder DIR.
# VIEWS is a dict cell -> build dict. Returns a dict corner name -> library
# dict for yaqa::char::liberty::write.
proc yaqa::char::characterize {cells corners views dir} {
    bench::setup $dir
    set shapes [shapes $corners $dir]
    set jobs {}
    set decks {}
    foreach corner $corners {
        set shape [dict get $shapes [dict get $corner name]]
        foreach cell $cells {
            set net [dict get $views $cell pex]
            foreach arc [yaqa::spec::get char.$cell.arcs] {
                lassign $arc in out
                foreach slew [yaqa::spec::get char.slews] {
                    set d [bench::table_deck $dir $cell $corner $net $in $out $slew $shape]
                    lappend decks $d
                    dict set jobs $d [list table [dict get $corner name] $cell $in $out $slew]
                }
            }
            set d [bench::leakage_deck $dir $cell $corner $net]
            lappend decks $d
            dict set jobs $d [list leakage [dict get $corner name] $cell]
        }
    }
    yaqa::util::progress "characterizing [join $cells {, }] at [join [lmap c $corners {dict get $c name}] {, }]: [llength $decks] ngspice runs, [yaqa::spec::get char.nprocs] at a time"
    set logs [bench::run $dir $decks]
    set out {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set lib [dict create name [lib_name $corner] corner $corner \
                     comment "[lib_name $corner]: yq cells at [dict get $corner model], [dict get $corner vdd] V, [dict get $corner temp] C; written by 'yaqa char liberty'" \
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

# cell_data -- one cell's Liberty data at one corner from the ngspice logs.
proc yaqa::char::cell_data {cell corner views jobs logs} {
    set cn [dict get $corner name]
    set vdd [dict get $corner vdd]
    set ins [yaqa::spec::get char.$cell.inputs]
    set outs [yaqa::spec::get char.$cell.outputs]
    set fn [yaqa::spec::get char.$cell.function]
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    set pi [lsearch -real $slews [yaqa::spec::num char.point.slew]]
    set pj [lsearch -real $loads [yaqa::spec::num char.point.load]]
    if {$pi < 0 || $pj < 0} { yaqa::util::fail "spec char.point.slew/load is not a point of the grid" }
    # arcs: tables from the table decks
    set arcs {}
    set caps {}
    foreach arc [yaqa::spec::get char.$cell.arcs] {
        lassign $arc in out
        set tables [dict create cell_rise {} rise_transition {} cell_fall {} fall_transition {}]
        set senses {}
        set rc {}; set fc {}
        set i 0
        foreach slew $slews {
            set deck ""
            dict for {d j} $jobs {
                if {$j eq [list table $cn $cell $in $out $slew]} { set deck $d }
            }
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
        dict lappend caps $in [list [dict get $rc $pi,$pj] [dict get $fc $pi,$pj] [dict values $rc] [dict values $fc]]
    }
    # leakage: one value a state
    set deck ""
    dict for {d j} $jobs {
        if {$j eq [list leakage $cn $cell]} { set deck $d }
    }
    set states [bench::leakage_results $deck [dict get $logs $deck] $ins $outs $vdd]
    set leak {}
    dict for {bits st} $states {
        set values {}
        foreach p $ins b [split $bits {}] { dict set values $p $b }
        set obits ""
        foreach o $outs {
            set want [yaqa::char::liberty::eval_function [dict get $fn $o] $values]
            set v [dict get $st levels $o]
            set got [expr {$v > $vdd / 2.0 ? 1 : 0}]
            if {$got != $want} {
                error "$cell at $cn: with inputs $bits the netlist holds $o at $v V, the function [dict get $fn $o] says $want"
            }
            append obits $want
        }
        dict set leak [yaqa::char::liberty::when $ins $bits $outs $obits] [dict get $st power]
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
        set c [lindex [dict get $caps $p] 0]
        lassign $c rise fall rall fall_all
        dict set pins $p [dict create direction input \
                              max_transition [yaqa::spec::get char.lib.max_transition] \
                              capacitance [yaqa::char::liberty::pick [yaqa::spec::get char.lib.pin_cap_rule] [list $rise $fall]] \
                              rise_capacitance $rise \
                              rise_capacitance_range [yaqa::char::liberty::range $rall] \
                              fall_capacitance $fall \
                              fall_capacitance_range [yaqa::char::liberty::range $fall_all]]
    }
    return [dict create area [area [dict get $views lef] $cell] footprint [yaqa::spec::get char.$cell.footprint] leakage $leak \
                cell_leakage [yaqa::char::liberty::pick [yaqa::spec::get char.lib.leakage_rule] [dict values $leak]] \
                pins $pins arcs $arcs]
}

# regenerate -- build every cell and characterize it at CORNERS in DIR;
# writes DIR/liberty/<lib>.lib; returns {views libs paths} (paths: corner
# name -> file).
proc yaqa::char::regenerate {cells corners dir} {
    set views {}
    foreach cell $cells {
        dict set views $cell [views $cell $dir]
    }
    set libs [characterize $cells $corners $views $dir]
    set paths {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set p [file join $dir liberty [lib_name $corner].lib]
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
        set dst [lib_path $corner]
        file mkdir [file dirname $dst]
        file copy -force [dict get $paths $cn] $dst
        set rep [yaqa::util::report_check $rep "$cn Liberty" 1 "wrote [file join liberty [file tail $dst]]"]
        set rep [yaqa::util::report_note $rep [summary [dict get $libs $cn]]]
    }
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# summary -- a few figures of a library dict, for the report.
proc yaqa::char::summary {lib} {
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    set i [lsearch -real $slews [yaqa::spec::num char.point.slew]]
    set j [lsearch -real $loads [yaqa::spec::num char.point.load]]
    set L {}
    dict for {cell d} [dict get $lib cells] {
        lappend L "[dict get $lib name] $cell: area [dict get $d area] um2, cell_leakage_power [format %.4g [dict get $d cell_leakage]] pW"
        foreach arc [dict get $d arcs] {
            set t [dict get $arc tables]
            lappend L [format "  %s->%s %s at slew %s ns, load %s pF: cell_rise %.4f ns, cell_fall %.4f ns, rise_transition %.4f ns, fall_transition %.4f ns" \
                           [dict get $arc from] [dict get $arc to] [dict get $arc sense] [lindex $slews $i] [lindex $loads $j] \
                           [lindex [dict get $t cell_rise] $i $j] [lindex [dict get $t cell_fall] $i $j] \
                           [lindex [dict get $t rise_transition] $i $j] [lindex [dict get $t fall_transition] $i $j]]
        }
        dict for {p a} [dict get $d pins] {
            if {[dict get $a direction] eq "input"} {
                lappend L [format "  pin %s: capacitance %.5f pF (rise %.5f, fall %.5f)" $p \
                               [dict get $a capacitance] [dict get $a rise_capacitance] [dict get $a fall_capacitance]]
            }
        }
    }
    return [join $L \n]
}

# cmd_verilog -- 'yaqa char verilog': each cell's model from the typ Liberty.
proc yaqa::char::cmd_verilog {argv} {
    if {[llength $argv]} { yaqa::util::fail "unexpected argument(s): [join $argv]" }
    set corner [yaqa::spec::corner [yaqa::spec::get char.verilog_corner]]
    set libfile [lib_path $corner]
    set tree [yaqa::char::liberty::readfile $libfile]
    set dir [yaqa::util::rundir char verilog]
    set rep [yaqa::util::report_open $dir "yaqa char verilog"]
    foreach cell [cells] {
        set text [yaqa::char::verilog::write $tree $cell [file join liberty [file tail $libfile]]]
        yaqa::util::spit [model_path $cell] $text
        set rep [yaqa::util::report_check $rep "$cell model" 1 "wrote [file join cells $cell $cell.v]"]
    }
    return [yaqa::util::report_close $rep]
}

# ---- the CI gate ------------------------------------------------------------------

# cmd_check -- 'yaqa char check': see usage. Bad inputs (a missing or
# garbled committed file, a missing tool) are found before any simulation.
proc yaqa::char::cmd_check {argv} {
    if {[llength $argv]} { yaqa::util::fail "unexpected argument(s): [join $argv]" }
    set t0 [clock seconds]
    set cells [cells]
    set corners [corners all]
    # committed files first: each must exist and parse
    set committed {}
    foreach corner $corners {
        set tree [yaqa::char::liberty::readfile [lib_path $corner]]
        dict set committed [dict get $corner name] [dict create tree $tree figures [yaqa::char::liberty::figures $tree]]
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
        set rep [check_sta $rep $dir $corner [lib_path $corner] $cells]
    }
    # 3. regenerate and compare every figure
    lassign [regenerate $cells $corners $dir] views libs paths
    foreach corner $corners {
        set cn [dict get $corner name]
        set regen [yaqa::char::liberty::figures [yaqa::char::liberty::readfile [dict get $paths $cn]]]
        set rep [check_figures $rep $cn [dict get $committed $cn figures] $regen]
    }
    # 4. one arc re-simulated on an independent bench; 5. function vs Verilog
    set rep [check_post $rep $dir $cells $corners $views $committed]
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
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

# check_post -- the re-simulated arc and the function check, each corner.
proc yaqa::char::check_post {rep dir cells corners views committed} {
    set decks {}
    set info {}
    set stim [yaqa::char::post::stimulus]
    foreach corner $corners {
        foreach cell $cells {
            set net [dict get $views $cell pex]
            lassign [yaqa::char::post::resim_deck $dir $cell $corner $net] deck wave times
            lappend decks $deck
            dict set info $deck [list resim $corner $cell $wave $times]
            set deck [yaqa::char::post::func_deck $dir $cell $corner $net $stim]
            lappend decks $deck
            dict set info $deck [list func $corner $cell]
        }
    }
    yaqa::util::progress "re-simulation and function checks: [llength $decks] ngspice runs"
    set logs [yaqa::char::bench::run $dir $decks]
    set vsamples {}
    foreach cell $cells {
        dict set vsamples $cell [yaqa::char::post::verilog_samples $dir $cell [model_path $cell] $stim]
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
            set s [yaqa::char::post::spice_samples $deck [dict get $logs $deck] $vdd [llength [dict get $stim samples]]]
            lassign [yaqa::char::post::func_compare $s [dict get $vsamples $cell] $stim] ok detail
            set rep [yaqa::util::report_check $rep "$cn $cell extracted netlist vs Verilog model" $ok $detail]
        }
    }
    return $rep
}
