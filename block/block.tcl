# block.tcl -- 'yaqa block': the yaqa block (the source thesis's 31-stage
# inverter line, block/inv31.v, built from yq_inv_1 alone) through
# OpenROAD-flow-scripts (block/Makefile, platform ihp-sg13g2), then its
# sign-off gates, each read from report text:
#
#   constraints  block/constraint.sdc holds exactly the specification's SDC
#                values, derates and limits; each corner has an RC set
#                (block.rc.CORNER) that the kit's rules file holds; the
#                worst-case corner (block.rc.worst) shares its RC set with
#                no other corner
#   masters      the routed netlist (6_final.def) holds only the block's cell
#                and the kit fill cells, block.stages of the cell
#   drc          the kit's run_drc.py --no_density on the merged GDS, in mode
#                block.drc_mode, through yaqa::drc::kit_drc (checks/drc.tcl,
#                as 'yaqa drc' runs it): zero markers counted in the report
#                database (klayout.rdb), the log ended and free of exceptions
#   lvs          write_cdl -include_fillers from the final ODB, then the
#                kit's run_lvs.py in mode block.lvs_mode through
#                yaqa::lvs::kit_lvs (checks/lvs.tcl, as 'yaqa lvs' runs it):
#                "Congratulations! Netlists match." and Status PASS in its logs
#   sta.CORNER   OpenRCX with the corner's RC set, then OpenSTA with the
#                corner's Liberty and that SPEF: setup and hold slack >= 0,
#                no max transition, capacitance or fanout violation, every
#                net annotated
#   rc.order     the SPEFs of every corner read back: the worst-case corner's
#                (block.rc.worst) total net capacitance above every other
#                corner's, its total resistance not below (a swapped or a
#                shared corner-RC pair fails)
#
# Everything runs in the run folder runs/block/<design> (report.txt there).
# `yaqa block --constraints` runs the constraints gate alone (no flow).
# No step has a time limit: each is judged by its exit, its closing line and
# its report text; a step that crashes or ends without them fails.

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package require yaqa::drc
package require yaqa::lvs
package provide yaqa::block 0.1

namespace eval yaqa::block {
    variable rel 1e-9   ;# relative tolerance of "equal" between two numbers written out
    # relative tolerance between a SPEF net's total capacitance and the sum of
    # its *CAP lines: OpenROAD's write_spef prints 6 significant digits
    variable spef_rel 1e-4
}

# usage -- the help text.
proc yaqa::block::usage {} {
    puts "usage: yaqa block                 the block through OpenROAD, then its gates:"
    puts "                                  constraints, masters, DRC, LVS, STA at every corner,"
    puts "                                  RC order of the corners' extractions"
    puts "       yaqa block --constraints   only compare block/constraint.sdc and the"
    puts "                                  corner-RC pairs with the specification"
    puts "The block: [yaqa::spec::get block.stages] x [yaqa::spec::get block.cell] in series\
          (block/[yaqa::spec::get block.design].v); report: runs/block/[yaqa::spec::get block.design]/report.txt"
}

# main -- 'yaqa block ?--constraints?'; 0 when every gate passed.
proc yaqa::block::main {argv} {
    lassign [yaqa::util::parse_opts $argv {help flag constraints flag}] o words
    if {[dict get $o help]} {
        usage
        return 0
    }
    if {[llength $words]} {
        yaqa::util::fail "yaqa block takes no arguments (got: [join $words])"
    }
    if {[dict get $o constraints]} {
        return [constraints_only]
    }
    return [signoff]
}

# ---- inputs -------------------------------------------------------------------

# corner_lib -- the yq Liberty file of a corner: liberty/<prefix>_<lib>.lib.
proc yaqa::block::corner_lib {corner} {
    set c [yaqa::spec::corner $corner]
    return [yaqa::util::path liberty [yaqa::spec::get liberty.prefix]_[dict get $c lib].lib]
}

# rc_pair -- the RC set of a corner: {rules-file model-index} (rules file
# absolute, under the kit folder). Bad input if the value is garbled.
proc yaqa::block::rc_pair {corner} {
    set v [yaqa::spec::get block.rc.$corner]
    if {[llength $v] != 2 || ![string is integer -strict [lindex $v 1]]} {
        yaqa::util::fail "specification value block.rc.$corner is not {RULES-FILE MODEL-INDEX}: '$v'"
    }
    return [list [file join [yaqa::spec::kit] [lindex $v 0]] [lindex $v 1]]
}

# rc_worst -- the corner that block.rc.worst names (bad input if it is not
# one of corner.names).
proc yaqa::block::rc_worst {} {
    set w [yaqa::spec::get block.rc.worst]
    yaqa::spec::corner $w
    return $w
}

# inputs -- every file and tool the sign-off reads, checked up front (a
# missing one is bad input). Returns a dict.
proc yaqa::block::inputs {} {
    set in [dict create]
    foreach t {openroad sta yosys make klayout} {
        dict set in tool.$t [yaqa::util::need_tool $t]
    }
    dict set in python [yaqa::util::python]
    set flow [yaqa::util::need_env FLOW_HOME]
    dict set in flow_home $flow
    yaqa::util::need_file [file join $flow Makefile] "OpenROAD-flow-scripts Makefile (FLOW_HOME)"
    set kit [yaqa::spec::kit]
    set design [yaqa::spec::get block.design]
    set cell   [yaqa::spec::get block.cell]
    dict set in design $design
    dict set in cell $cell
    foreach {k f what} [list \
            netlist   [yaqa::util::path block $design.v]         "block netlist" \
            sdc       [yaqa::util::path block constraint.sdc]    "block constraints" \
            makefile  [yaqa::util::path block Makefile]          "block Makefile" \
            config    [yaqa::util::path block config.mk]         "block flow configuration" \
            lef       [yaqa::util::path cells $cell $cell.lef]   "LEF of $cell" \
            cdl       [yaqa::util::path cells $cell $cell.cdl]   "CDL of $cell" \
            kit_lef   [file join $kit [yaqa::spec::get kit.stdcell_lef]] "kit LEF" \
            kit_cdl   [file join $kit [yaqa::spec::get kit.stdcell_cdl]] "kit CDL"] {
        dict set in $k [yaqa::util::need_file $f $what]
    }
    dict set in run_drc [yaqa::drc::runner]
    dict set in run_lvs [yaqa::lvs::runner]
    foreach {k v} {drc_mode block.drc_mode lvs_mode block.lvs_mode} {
        dict set in $k [yaqa::spec::get $v]
        if {[dict get $in $k] ni {deep flat}} {
            yaqa::util::fail "specification value $v is neither deep nor flat: '[dict get $in $k]'"
        }
    }
    foreach corner [yaqa::spec::get corner.names] {
        dict set in lib.$corner [yaqa::util::need_file [corner_lib $corner] "Liberty of corner $corner"]
        lassign [rc_pair $corner] rules idx
        dict set in rc.$corner [list [yaqa::util::need_file $rules "RC rules of corner $corner"] $idx]
    }
    dict set in rc_worst [rc_worst]
    return $in
}

# lef_macros -- the MACRO names a LEF file defines (yaqa::lef::readfile).
proc yaqa::block::lef_macros {path} {
    package require yaqa::lef
    return [dict keys [dict get [yaqa::lef::readfile $path] macros]]
}

# netlist_masters -- the masters of a hand-written gate-level netlist
# (module DESIGN with PORTS). Bad input if it does not parse as such a
# netlist, or names a master that no LEF in KNOWN defines. Returns a dict
# master -> count.
proc yaqa::block::netlist_masters {path design ports known} {
    set text [regsub -all -line {//.*$} [yaqa::util::slurp $path] ""]
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $text - name plist body]} {
        yaqa::util::fail "garbled netlist [file tail $path]: no 'module ... endmodule'"
    }
    if {$name ne $design} {
        yaqa::util::fail "netlist [file tail $path] defines module '$name', not block.design '$design'"
    }
    set plist [lmap p [split $plist ,] {string trim $p}]
    if {$plist ne $ports} {
        yaqa::util::fail "netlist [file tail $path] has ports '[join $plist {, }]', not block.ports '[join $ports {, }]'"
    }
    set out [dict create]
    foreach stmt [split $body ";"] {
        set stmt [string trim [regsub -all {\s+} $stmt " "]]
        if {$stmt eq "" || [regexp {^(input|output|inout|wire) } $stmt]} continue
        if {![regexp {^(\w+) (\w+) ?\((.*)\)$} $stmt - master inst pins]} {
            yaqa::util::fail "garbled netlist [file tail $path]: cannot read '$stmt'"
        }
        if {$master ni $known} {
            yaqa::util::fail "netlist [file tail $path]: instance $inst names cell '$master', which no LEF of the flow defines"
        }
        dict incr out $master
    }
    if {![dict size $out]} {
        yaqa::util::fail "netlist [file tail $path] has no instance"
    }
    return $out
}

# ---- gate: constraints ----------------------------------------------------------

# same -- two numbers equal within the relative tolerance (both numeric).
proc yaqa::block::same {a b} {
    variable rel
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    return [expr {abs($a - $b) <= $rel * max(abs($a), abs($b))}]
}

# sdc_read -- evaluate an SDC file in a safe interpreter whose SDC commands
# only record their arguments. Returns the list of records {command args...}.
# An SDC command this reader does not know, or a Tcl error, raises an error
# (the caller fails the gate: an SDC that cannot be read is no pass).
proc yaqa::block::sdc_read {path} {
    set si [interp create -safe]
    $si eval {set ::yaqa_records {}}
    foreach c {current_design create_clock set_input_delay set_output_delay set_input_transition
               set_load set_timing_derate set_max_transition set_max_capacitance set_max_fanout} {
        $si alias $c yaqa::block::SdcRecord $si $c
    }
    foreach c {all_inputs all_outputs get_ports get_clocks} {
        $si alias $c yaqa::block::SdcObject $c
    }
    # commands of a safe interpreter that an SDC file has no business with
    foreach c {interp namespace source load package after vwait trace rename} {
        catch {$si hide $c}
    }
    try {
        $si eval [yaqa::util::slurp $path]
        set recs [$si eval {set ::yaqa_records}]
    } on error {msg} {
        interp delete $si
        error "cannot read [file tail $path]: $msg"
    }
    interp delete $si
    return $recs
}

# SdcRecord -- an SDC command in the reading interpreter: recorded. Without
# arguments, current_design returns the design object.
proc yaqa::block::SdcRecord {si cmd args} {
    if {$cmd eq "current_design" && ![llength $args]} {
        return "design:"
    }
    $si eval [list lappend ::yaqa_records [list $cmd {*}$args]]
    return ""
}

# SdcObject -- an object query in the reading interpreter: a tagged name.
proc yaqa::block::SdcObject {cmd args} {
    return [list $cmd {*}$args]
}

# Opt -- an option's value from a dict of options, or "".
proc yaqa::block::Opt {opts key} {
    return [expr {[dict exists $opts $key] ? [dict get $opts $key] : ""}]
}

# sdc_values -- the values the SDC records set, as a dict (name -> value or
# {value object...}); raises an error on a command form this reader does not
# know, or a value set twice.
proc yaqa::block::sdc_values {recs} {
    set v [dict create]
    foreach r $recs {
        set args [lassign $r cmd]
        set opts [dict create]
        set pos {}
        for {set i 0} {$i < [llength $args]} {incr i} {
            set a [lindex $args $i]
            if {[string match -* $a] && ![string is double -strict $a]} {
                if {$a in {-late -early}} {
                    dict set opts $a 1
                } else {
                    incr i
                    if {$i >= [llength $args]} { error "$cmd: option $a without a value" }
                    dict set opts $a [lindex $args $i]
                }
            } else {
                lappend pos $a
            }
        }
        set allowed [dict create current_design {} create_clock {-name -period} \
            set_input_delay {-clock} set_output_delay {-clock} set_input_transition {} set_load {} \
            set_timing_derate {-late -early} set_max_transition {} set_max_capacitance {} set_max_fanout {}]
        foreach k [dict keys $opts] {
            if {$k ni [dict get $allowed $cmd]} { error "$cmd: option $k is not read by yaqa" }
        }
        switch -- $cmd {
            current_design { set key design; set val $pos }
            create_clock {
                set key clock
                set val [list [Opt $opts -name] [Opt $opts -period] $pos]
            }
            set_input_delay - set_output_delay {
                set key [string range $cmd 4 end]
                set val [list [lindex $pos 0] [Opt $opts -clock] [lrange $pos 1 end]]
            }
            set_timing_derate {
                if {[dict size $opts] != 1} { error "set_timing_derate: give -late or -early alone" }
                set key derate[lindex [dict keys $opts] 0]
                set val $pos
            }
            default {
                set key [string range $cmd 4 end]
                set val [list [lindex $pos 0] [lrange $pos 1 end]]
            }
        }
        if {[dict exists $v $key]} { error "$cmd sets $key twice" }
        dict set v $key $val
    }
    return $v
}

# sdc_compare -- compare the SDC's values (from sdc_values) with the
# specification; returns a list of {ok name detail}, one per value.
proc yaqa::block::sdc_compare {v} {
    set out {}
    set need {design clock input_delay output_delay input_transition load derate-late derate-early
              max_transition max_capacitance max_fanout}
    foreach k $need {
        if {![dict exists $v $k]} {
            lappend out [list 0 $k "missing from the SDC"]
        }
    }
    set period [yaqa::spec::num block.sdc.period]
    set io [expr {$period * [yaqa::spec::num block.sdc.io_pct]}]
    set clk [yaqa::spec::get block.sdc.clock]
    if {[dict exists $v design]} {
        set d [dict get $v design]
        lappend out [list [expr {$d eq [list [yaqa::spec::get block.design]]}] current_design "'$d' (block.design [yaqa::spec::get block.design])"]
    }
    if {[dict exists $v clock]} {
        lassign [dict get $v clock] name per src
        lappend out [list [expr {$name eq $clk}] clock.name "'$name' (block.sdc.clock $clk)"]
        lappend out [list [same $per $period] clock.period "$per (block.sdc.period $period)"]
        lappend out [list [expr {$src eq ""}] clock.virtual [expr {$src eq "" ? "no source: virtual" : "source '$src': not virtual"}]]
    }
    foreach {k objs} {input_delay all_inputs output_delay all_outputs} {
        if {![dict exists $v $k]} continue
        lassign [dict get $v $k] val c o
        lappend out [list [expr {[same $val $io] && $c eq $clk && $o eq [list $objs]}] $k \
                         "$val -clock $c on $o (block.sdc.period x block.sdc.io_pct = $io, clock $clk, $objs)"]
    }
    foreach {k spec objs} {input_transition block.sdc.input_transition all_inputs
                           load block.sdc.output_load all_outputs} {
        if {![dict exists $v $k]} continue
        lassign [dict get $v $k] val o
        set want [yaqa::spec::num $spec]
        lappend out [list [expr {[same $val $want] && $o eq [list $objs]}] $k "$val on $o ($spec $want, $objs)"]
    }
    foreach {k spec} {derate-late block.derate.late derate-early block.derate.early} {
        if {![dict exists $v $k]} continue
        set val [dict get $v $k]
        set want [yaqa::spec::num $spec]
        lappend out [list [same $val $want] $k "$val ($spec $want)"]
    }
    foreach k {max_transition max_capacitance max_fanout} {
        if {![dict exists $v $k]} continue
        lassign [dict get $v $k] val o
        set want [yaqa::spec::num block.limit.$k]
        lappend out [list [expr {[same $val $want] && $o eq [list design:]}] $k "$val on [join $o] (block.limit.$k $want, current_design)"]
    }
    return $out
}

# derate_check -- the derates are 1 +/- tol.resim_rel, as their sources say.
proc yaqa::block::derate_check {} {
    set tol [yaqa::spec::num tol.resim_rel]
    set out {}
    foreach {k sign} {late 1 early -1} {
        set d [yaqa::spec::num block.derate.$k]
        set want [expr {1 + $sign * $tol}]
        lappend out [list [same $d $want] spec.derate.$k "block.derate.$k $d = 1 [expr {$sign > 0 ? "+" : "-"}] tol.resim_rel ($want)"]
    }
    return $out
}

# rc_check -- each corner has an RC set whose rules file holds its model
# index; the worst-case corner (block.rc.worst) shares its RC set (the same
# rules text and model index) with no other corner.
proc yaqa::block::rc_check {} {
    set out {}
    set sets {}
    foreach corner [yaqa::spec::get corner.names] {
        lassign [rc_pair $corner] rules idx
        yaqa::util::need_file $rules "RC rules of corner $corner (block.rc.$corner)"
        set text [yaqa::util::slurp $rules]
        set n [regexp -all -line {^\s*DensityModel\s+\d+} $text]
        lappend out [list [expr {$idx >= 0 && $idx < $n}] rc.$corner \
                         "[file tail $rules] model $idx ($n model[expr {$n == 1 ? "" : "s"}] in the file)"]
        dict set sets $corner [list $text $idx [file tail $rules]]
    }
    set worst [rc_worst]
    lassign [dict get $sets $worst] wtext widx wname
    set shared {}
    set others {}
    dict for {corner s} $sets {
        if {$corner eq $worst} continue
        lassign $s text idx name
        lappend others "$corner: $name model $idx"
        if {$text eq $wtext && $idx == $widx} { lappend shared $corner }
    }
    if {[llength $shared]} {
        set d "$worst shares $wname model $widx with [join $shared {, }]: no worst-case RC set"
    } else {
        set d "$worst: $wname model $widx, an RC set no other corner uses ([join $others {; }])"
    }
    lappend out [list [expr {![llength $shared]}] rc.worst $d]
    return $out
}

# constraints_gate -- the whole constraints gate on an SDC file; returns a
# dict {ok detail lines}.
proc yaqa::block::constraints_gate {sdc} {
    try {
        set res [concat [sdc_compare [sdc_values [sdc_read $sdc]]] [derate_check] [rc_check]]
    } trap {YAQA INPUT} {msg opts} {
        return -options $opts $msg
    } on error {msg} {
        return [dict create ok 0 detail "SDC not read: $msg" lines {}]
    }
    set bad {}
    set lines {}
    foreach r $res {
        lassign $r ok name detail
        lappend lines "  [expr {$ok ? "same" : "DIFFERS"}] $name: $detail"
        if {!$ok} { lappend bad $name }
    }
    if {[llength $bad]} {
        return [dict create ok 0 detail "differs from the specification: [join $bad {, }]" lines $lines]
    }
    return [dict create ok 1 detail "[llength $res] values equal the specification" lines $lines]
}

# constraints_only -- 'yaqa block --constraints'.
proc yaqa::block::constraints_only {} {
    set sdc [yaqa::util::need_file [yaqa::util::path block constraint.sdc] "block constraints"]
    set dir [yaqa::util::rundir block constraints]
    set rep [yaqa::util::report_open $dir "yaqa block --constraints"]
    set g [constraints_gate $sdc]
    set rep [yaqa::util::report_check $rep constraints [dict get $g ok] [dict get $g detail]]
    foreach l [dict get $g lines] { set rep [yaqa::util::report_note $rep $l] }
    if {![dict get $g ok]} {
        foreach l [dict get $g lines] { if {[string match "*DIFFERS*" $l]} { puts $l } }
    }
    return [yaqa::util::report_close $rep]
}

# ---- gate: masters ---------------------------------------------------------------

# masters_gate -- read the COMPONENTS of a DEF text: only CELL and FILLS,
# exactly STAGES of CELL. Returns a dict {ok detail counts}.
proc yaqa::block::masters_gate {deftext cell fills stages} {
    if {![regexp {\nCOMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $deftext - n body]} {
        return [dict create ok 0 detail "no COMPONENTS section in the routed DEF" counts {}]
    }
    set counts [dict create]
    set seen 0
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {$stmt eq ""} continue
        if {![regexp {^-\s+(\S+)\s+(\S+)} $stmt - inst master]} {
            return [dict create ok 0 detail "unread line in COMPONENTS: '[string range $stmt 0 60]'" counts $counts]
        }
        dict incr counts $master
        incr seen
    }
    set summary [join [lmap {m c} [lsort -stride 2 -index 0 $counts] {string cat "$c $m"}] ", "]
    if {$seen != $n} {
        return [dict create ok 0 detail "COMPONENTS declares $n, $seen read ($summary)" counts $counts]
    }
    set alien {}
    foreach m [dict keys $counts] {
        if {$m ne $cell && $m ni $fills} { lappend alien $m }
    }
    set ncell [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
    if {[llength $alien]} {
        return [dict create ok 0 detail "masters other than $cell and fill: [join $alien {, }] ($summary)" counts $counts]
    }
    if {$ncell != $stages} {
        return [dict create ok 0 detail "$ncell $cell, block.stages is $stages ($summary)" counts $counts]
    }
    return [dict create ok 1 detail $summary counts $counts]
}

# ---- gate: LVS -----------------------------------------------------------------

# write_cdl -- the block's CDL from the final ODB (write_cdl -include_fillers,
# masters from the kit's and the cell's CDL), with those subcircuits
# appended so that the LVS netlist is whole. Returns the netlist path, or
# raises an error with the log's message.
proc yaqa::block::write_cdl {in odb dir} {
    set top [file join $dir [dict get $in design].top.cdl]
    set masters [list [dict get $in kit_cdl] [dict get $in cdl]]
    yaqa::util::spit [file join $dir write_cdl.tcl] [join [list \
        [list read_db $odb] \
        [list write_cdl -include_fillers -masters $masters $top] \
        {puts "yaqa: write_cdl end"}] \n]\n
    set log [file join $dir write_cdl.log]
    set rc [yaqa::util::run $dir $log [dict get $in tool.openroad] -no_init -exit write_cdl.tcl]
    set text [yaqa::util::slurp $log]
    if {$rc != 0 || [regexp -line {^\[?ERROR|^Error} $text] || ![file exists $top]
        || ![regexp -line {^yaqa: write_cdl end$} $text]} {
        error "write_cdl failed (exit $rc, log $log)"
    }
    set net [file join $dir [dict get $in design].cdl]
    set parts [list [yaqa::util::slurp $top] [yaqa::util::slurp [dict get $in cdl]] [yaqa::util::slurp [dict get $in kit_cdl]]]
    yaqa::util::spit $net [join $parts \n]\n
    return $net
}

# lvs_gate -- the block's CDL written from ODB (write_cdl), then the kit's
# run_lvs.py on GDS against it in mode block.lvs_mode through
# yaqa::lvs::kit_lvs. Returns {ok detail}. (Deep mode needs VDD and VSS
# labels on the top cell: the flow's GDS has them, on the power grid's
# TopMetal pins.)
proc yaqa::block::lvs_gate {in odb gds top dir} {
    file delete -force $dir
    file mkdir $dir
    try {
        set net [write_cdl $in $odb $dir]
    } on error {msg} {
        return [dict create ok 0 detail $msg]
    }
    set v [yaqa::lvs::kit_lvs $gds $net $top [file join $dir run] [dict get $in lvs_mode]]
    dict set v detail "[dict get $in lvs_mode] mode, [file tail $net] from [file tail $odb]: [dict get $v detail]"
    return $v
}

# ---- gate: STA -----------------------------------------------------------------

# liberty_header -- problems of a corner's Liberty header against the
# specification: library name, units, nominal voltage and temperature.
proc yaqa::block::liberty_header {path corner} {
    set c [yaqa::spec::corner $corner]
    set text [yaqa::util::slurp $path]
    set out {}
    set want [yaqa::spec::get liberty.prefix]_[dict get $c lib]
    if {![regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $text - name] || $name ne $want} {
        lappend out "library name '[expr {[info exists name] ? $name : ""}]', want $want"
    }
    if {![regexp {time_unit\s*:\s*"?1ns"?\s*;} $text]} {
        lappend out "time_unit is not 1ns (the SDC values are in ns)"
    }
    if {![regexp -nocase {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
        lappend out "capacitive_load_unit is not (1,pf) (the SDC values are in pF)"
    }
    # without fanout_load OpenSTA counts every fanout as 0: no fanout check
    if {![regexp {(default_)?fanout_load\s*:\s*[0-9.]+\s*;} $text]} {
        lappend out "no default_fanout_load (nor a pin fanout_load): OpenSTA counts every fanout as 0, the max fanout check measures nothing"
    }
    foreach {k spec} {nom_voltage vdd nom_temperature temp} {
        if {![regexp "$k\\s*:\\s*(\[-0-9.eE+\]+)\\s*;" $text - x] || ![same $x [dict get $c $spec]]} {
            lappend out "$k [expr {[info exists x] ? $x : "missing"}], corner.$corner.$spec is [dict get $c $spec]"
        }
        unset -nocomplain x
    }
    return $out
}

# sta_gate -- one corner: OpenRCX on the final ODB with the corner's RC set,
# then OpenSTA with the corner's Liberty, the final netlist, SDC and that
# SPEF. Returns {ok detail setup hold spef} (spef "" when the extraction
# failed).
proc yaqa::block::sta_gate {in corner odb netlist sdc dir} {
    file mkdir $dir
    set lib [dict get $in lib.$corner]
    set res [dict create ok 0 setup "" hold "" detail "" spef ""]
    set problems [liberty_header $lib $corner]
    lassign [dict get $in rc.$corner] rules idx

    # extraction with the corner's RC set
    set spef [file join $dir $corner.spef]
    file delete -force $spef
    yaqa::util::spit [file join $dir extract_$corner.tcl] [join [list \
        [list read_db $odb] \
        [list define_process_corner -ext_model_index $idx $corner] \
        [list extract_parasitics -ext_model_file $rules] \
        [list write_spef $spef] \
        {puts "yaqa: extraction end"}] \n]\n
    set xlog [file join $dir extract_$corner.log]
    set rc [yaqa::util::run $dir $xlog [dict get $in tool.openroad] -no_init -exit extract_$corner.tcl]
    set xtext [yaqa::util::slurp $xlog]
    if {$rc != 0 || ![file exists $spef] || [regexp -line {^\[ERROR|^Error} $xtext]
        || ![regexp -line {^yaqa: extraction end$} $xtext]} {
        dict set res detail "extraction failed (exit $rc, log $xlog)"
        return $res
    }
    if {![regexp "Defined process_corner $corner with ext_model_index $idx\\M" $xtext] ||
        ![string match "*Reading extraction model file $rules *" $xtext] ||
        ![regexp {Extract (\d+) nets} $xtext - nnets]} {
        dict set res detail "the extraction log does not show model $idx of [file tail $rules] ($xlog)"
        return $res
    }
    dict set res spef $spef

    # timing
    set script [file join $dir sta_$corner.tcl]
    yaqa::util::spit $script [join [list \
        [list read_liberty $lib] \
        [list read_verilog $netlist] \
        [list link_design [dict get $in design]] \
        [list read_sdc $sdc] \
        [list read_spef $spef] \
        {puts "yaqa: libraries [lsort [lmap l [get_libs *] {get_name $l}]]"} \
        report_parasitic_annotation \
        {puts "yaqa: check_setup begin"} \
        {check_setup -verbose} \
        {puts "yaqa: check_setup end"} \
        {report_checks -path_delay max -digits 4 -fields {slew cap input_pins}} \
        {report_checks -path_delay min -digits 4} \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4} \
        {report_check_types -max_slew -max_capacitance -max_fanout -digits 4} \
        {puts "yaqa: violators begin"} \
        {report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4} \
        {puts "yaqa: violators end"}] \n]\n
    set slog [file join $dir sta_$corner.log]
    set rc [yaqa::util::run $dir $slog [dict get $in tool.sta] -no_init -exit $script]
    set t [yaqa::util::slurp $slog]
    if {$rc != 0} { lappend problems "sta exited $rc" }
    foreach l [split $t \n] {
        if {[regexp {^(Error|Warning)|^\[(ERROR|WARNING)} $l]} { lappend problems [string trim $l] }
    }
    set libname [yaqa::spec::get liberty.prefix]_[dict get [yaqa::spec::corner $corner] lib]
    if {![regexp -line {^yaqa: libraries (.*)$} $t - libs] || $libs ne $libname} {
        lappend problems "libraries read: '[expr {[info exists libs] ? $libs : ""}]', want $libname"
    }
    if {![regexp {Found (\d+) unannotated drivers\.} $t - un] || $un != 0 ||
        ![regexp {Found (\d+) partially unannotated drivers\.} $t - pun] || $pun != 0} {
        lappend problems "parasitics not annotated on every net"
    }
    if {![regexp {yaqa: check_setup begin\n(.*?)yaqa: check_setup end} $t - cs]} {
        lappend problems "no check_setup report"
    } elseif {[string trim $cs] ne ""} {
        lappend problems "check_setup: [string trim [lindex [split [string trim $cs] \n] 0]]"
    }
    foreach {k word} {setup max hold min} {
        if {[regexp -line "^worst slack $word (\\S+)\$" $t - s] && [string is double -strict $s]} {
            dict set res $k $s
            if {$s < 0} { lappend problems "$k slack $s ns < 0" }
        } else {
            lappend problems "no worst $k slack in the report"
        }
    }
    foreach sec {{max slew} {max capacitance} {max fanout}} {
        if {![regexp "(?n)^$sec\\n\\n.*\\n-+\\n(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+) \\((MET|VIOLATED)\\)" $t - pin lim val sl v]} {
            lappend problems "no '$sec' check in the report"
        } else {
            lappend dr "$sec [expr {$sec eq {max fanout} ? $val : [format %.4f $val]}]/$lim"
            # the worst pin of each check; -violators below leaves ports out
            if {$v ne "MET"} { lappend problems "$sec violated at $pin: $val, limit $lim" }
            # every net of the block has a load: a fanout of 0 is a count that did not run
            if {$sec eq {max fanout} && $val == 0} { lappend problems "max fanout counted 0 at $pin: no fanout_load in the Liberty" }
        }
    }
    if {![regexp {yaqa: violators begin\n(.*?)yaqa: violators end} $t - viol]} {
        lappend problems "no violator report"
    } elseif {[string trim $viol] ne ""} {
        lappend problems "violations: [join [lrange [split [string trim $viol] \n] 0 5] { | }]"
    }
    set d "setup slack [dict get $res setup] ns, hold slack [dict get $res hold] ns"
    if {[info exists dr]} { append d ", [join $dr {, }]" }
    append d "; Liberty $libname, RC [file tail $rules] model $idx ($nnets nets)"
    if {[llength $problems]} {
        append d "; [join [lrange $problems 0 5] {; }]"
    }
    dict set res ok [expr {[llength $problems] == 0}]
    dict set res detail $d
    return $res
}

# ---- gate: RC order of the corners ---------------------------------------------

# spef_totals -- the totals of a SPEF file as OpenRCX writes it: {ok detail
# nets c r}, c the sum of the *D_NET total capacitances in fF, r the sum of
# the *RES resistances in ohm. Each net's total must equal the sum of its
# *CAP lines; a missing or empty file, a line inside a net that is not read,
# a net without *END, a unit other than F/PF/FF and OHM/KOHM fail.
proc yaqa::block::spef_totals {path} {
    variable spef_rel
    set res [dict create ok 0 detail "" nets 0 c 0.0 r 0.0]
    if {![file isfile $path] || [file size $path] == 0} {
        dict set res detail "SPEF missing or empty: $path"
        return $res
    }
    set cu ""; set ru ""
    set net ""; set sec ""
    set nets 0; set c 0.0; set r 0.0
    set num {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}
    set n 0
    foreach line [split [yaqa::util::slurp $path] \n] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [lindex $w 0]
        if {$net eq ""} {
            if {$k eq "*C_UNIT" || $k eq "*R_UNIT"} {
                set scale [dict create *C_UNIT {F 1e15 PF 1e3 FF 1.0} *R_UNIT {OHM 1.0 KOHM 1e3}]
                set u [string toupper [lindex $w 2]]
                if {[llength $w] != 3 || ![regexp $num [lindex $w 1]] || ![dict exists $scale $k $u]} {
                    dict set res detail "[file tail $path] line $n: unit not read: '$line'"
                    return $res
                }
                set f [expr {[lindex $w 1] * [dict get $scale $k $u]}]
                if {$k eq "*C_UNIT"} { set cu $f } else { set ru $f }
            } elseif {$k eq "*D_NET"} {
                if {$cu eq "" || $ru eq ""} {
                    dict set res detail "[file tail $path] line $n: a net before *C_UNIT and *R_UNIT"
                    return $res
                }
                if {[llength $w] != 3 || ![regexp $num [lindex $w 2]]} {
                    dict set res detail "[file tail $path] line $n: unread net line '$line'"
                    return $res
                }
                set net [lindex $w 1]; set sec ""
                set ntot [expr {[lindex $w 2] * $cu}]
                set ncap 0.0
            }
            continue
        }
        if {$k in {*CONN *CAP *RES}} {
            set sec $k
        } elseif {$k eq "*END"} {
            if {abs($ntot - $ncap) > $spef_rel * max(abs($ntot), abs($ncap))} {
                dict set res detail "[file tail $path]: net $net total [format %.6g $ntot] fF, its *CAP lines [format %.6g $ncap] fF"
                return $res
            }
            incr nets
            set c [expr {$c + $ntot}]
            set net ""
        } elseif {$sec eq "*CONN" && $k in {*I *P} && [llength $w] >= 3} {
        } elseif {$sec eq "*CAP" && [llength $w] in {3 4} && [regexp $num [lindex $w end]]} {
            set ncap [expr {$ncap + [lindex $w end] * $cu}]
        } elseif {$sec eq "*RES" && [llength $w] == 4 && [regexp $num [lindex $w end]]} {
            set r [expr {$r + [lindex $w end] * $ru}]
        } else {
            dict set res detail "[file tail $path] line $n: unread line in net $net: '$line'"
            return $res
        }
    }
    if {$net ne ""} {
        dict set res detail "[file tail $path]: net $net has no *END"
        return $res
    }
    if {$nets == 0} {
        dict set res detail "[file tail $path]: no net (*D_NET)"
        return $res
    }
    return [dict create ok 1 detail "$nets nets, [format %.3f $c] fF, [format %.1f $r] ohm" nets $nets c $c r $r]
}

# rc_order_check -- the worst-case corner WORST against every other corner,
# from TOTALS (corner -> {nets N c FF r OHM name RULES}): the same nets,
# more total capacitance, no less total resistance. Returns {ok detail}.
proc yaqa::block::rc_order_check {worst totals} {
    if {![dict exists $totals $worst]} {
        return [dict create ok 0 detail "no extraction of the worst-case corner $worst"]
    }
    set w [dict get $totals $worst]
    set problems {}
    set parts [list [format "%s (%s) %.3f fF %.1f ohm" $worst [dict get $w name] [dict get $w c] [dict get $w r]]]
    dict for {corner t} $totals {
        if {$corner eq $worst} continue
        lappend parts [format "%s (%s) %.3f fF %.1f ohm" $corner [dict get $t name] [dict get $t c] [dict get $t r]]
        if {[dict get $t nets] != [dict get $w nets]} {
            lappend problems "$corner has [dict get $t nets] nets, $worst [dict get $w nets]"
        }
        if {!([dict get $w c] > [dict get $t c])} {
            lappend problems [format "%s capacitance %.6g fF is not above %s's %.6g fF" $worst [dict get $w c] $corner [dict get $t c]]
        }
        if {[dict get $w r] < [dict get $t r]} {
            lappend problems [format "%s resistance %.6g ohm is below %s's %.6g ohm" $worst [dict get $w r] $corner [dict get $t r]]
        }
    }
    if {[dict size $totals] < 2} {
        lappend problems "one corner extracted: nothing to order"
    }
    set d "[join $parts {; }] ([dict get $w nets] nets, block.rc.worst $worst)"
    if {[llength $problems]} {
        return [dict create ok 0 detail "$d; [join $problems {; }]"]
    }
    return [dict create ok 1 detail $d]
}

# rc_order_gate -- the SPEFs of every corner (SPEFS: corner -> path, from
# sta_gate) read back and ordered by rc_order_check. Returns {ok detail}.
proc yaqa::block::rc_order_gate {in spefs} {
    set totals {}
    foreach corner [yaqa::spec::get corner.names] {
        if {![dict exists $spefs $corner] || [dict get $spefs $corner] eq ""} {
            return [dict create ok 0 detail "no SPEF of corner $corner"]
        }
        set t [spef_totals [dict get $spefs $corner]]
        if {![dict get $t ok]} {
            return [dict create ok 0 detail "corner $corner: [dict get $t detail]"]
        }
        dict set t name [file tail [lindex [dict get $in rc.$corner] 0]]
        dict set totals $corner $t
    }
    return [rc_order_check [dict get $in rc_worst] $totals]
}

# ---- the flow ------------------------------------------------------------------

# flow_figures -- die, core, utilisation from the routed DEF and the flow's
# final report log; a list of note lines.
proc yaqa::block::flow_figures {deftext reportlog} {
    set out {}
    if {[regexp {UNITS DISTANCE MICRONS (\d+)} $deftext - dbu] &&
        [regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $deftext - x0 y0 x1 y1]} {
        lappend out [format "die: %.2f x %.2f um" [expr {($x1 - $x0) / double($dbu)}] [expr {($y1 - $y0) / double($dbu)}]]
    }
    if {[file exists $reportlog] && [regexp {Design area (\S+) um\^2 (\S+)% utilization} [yaqa::util::slurp $reportlog] - a u]} {
        lappend out "cell area: $a um^2, utilisation $u % of the core (flow's report_design_area)"
    }
    return $out
}

# flow -- block/Makefile with the cell's GDS into WORK; returns {ok detail
# results time}, the verdict from flow_verdict.
proc yaqa::block::flow {in gds work} {
    set log [file join [file dirname $work] flow.log]
    file delete -force $work
    file mkdir $work
    set t0 [clock seconds]
    set rc [yaqa::util::run [file dirname $work] $log \
                [dict get $in tool.make] -f [dict get $in makefile] YQ_GDS=$gds WORK_HOME=$work NUM_CORES=2 \
                OPENROAD_EXE=[dict get $in tool.openroad] OPENSTA_EXE=[dict get $in tool.sta] \
                YOSYS_EXE=[dict get $in tool.yosys]]
    set dt [expr {[clock seconds] - $t0}]
    set res [file join $work results ihp-sg13g2 [dict get $in design] base]
    set why [flow_verdict $rc [yaqa::util::slurp $log] $res]
    if {$why ne ""} {
        return [dict create ok 0 detail "the flow failed ($why; log $log)" results $res time $dt]
    }
    return [dict create ok 1 detail "6_final.gds in $dt s (log $log)" results $res time $dt]
}

# flow_verdict -- why a flow run (exit code RC, log TEXT, results folder
# RES) did not finish, or "" when it did: it exited 0, logged no error,
# wrote non-empty 6_final.odb, .gds, .def and .v, and closed with the flow's
# elapsed-time table reaching its last step (the '6_report' row).
proc yaqa::block::flow_verdict {rc text res} {
    set errs [regexp -all -inline -line {^.*(\[ERROR [A-Z]+-\d+\]|^Error:).*$} $text]
    set missing {}
    foreach f {6_final.odb 6_final.gds 6_final.def 6_final.v} {
        if {![file exists [file join $res $f]] || [file size [file join $res $f]] == 0} { lappend missing $f }
    }
    set closed [regexp -line {^6_report\s+\d+\s+\d+} $text]
    if {$rc == 0 && ![llength $missing] && ![llength $errs] && $closed} {
        return ""
    }
    set why "exit $rc"
    if {[llength $missing]} { append why ", no [join $missing {, }]" }
    if {!$closed} { append why ", no closing '6_report' step in the log" }
    if {[llength $errs]} { append why ": [string trim [lindex $errs 0]]" }
    return $why
}

# cell_gds -- the block cell's GDS from `yaqa build` (yaqa::build::run) into
# DIR; returns {ok detail gds}. Bad input from the build propagates.
proc yaqa::block::cell_gds {cell dir} {
    package require yaqa::build
    try {
        set b [yaqa::build::run $cell $dir]
    } trap {YAQA BUILD} {msg} {
        return [dict create ok 0 detail "yaqa build $cell: $msg" gds ""]
    }
    set gds [dict get $b gds]
    if {![file exists $gds] || [file size $gds] == 0} {
        return [dict create ok 0 detail "yaqa build $cell wrote no GDS" gds ""]
    }
    return [dict create ok 1 detail $gds gds $gds]
}

# signoff -- 'yaqa block': the flow, then every gate; 0 when all passed.
proc yaqa::block::signoff {} {
    # the netlist first: a cell that no LEF defines is bad input
    set design [yaqa::spec::get block.design]
    set cell [yaqa::spec::get block.cell]
    set known {}
    foreach lef [list [yaqa::util::need_file [yaqa::util::path cells $cell $cell.lef] LEF] [yaqa::spec::kit_file kit.stdcell_lef LEF]] {
        lappend known {*}[lef_macros $lef]
    }
    set netlist [yaqa::util::need_file [yaqa::util::path block $design.v] "block netlist"]
    set masters [netlist_masters $netlist $design [yaqa::spec::get block.ports] $known]
    set in [inputs]
    set fills [yaqa::spec::get block.fill_cells]

    set dir [yaqa::util::rundir block $design]
    set rep [yaqa::util::report_open $dir "yaqa block $design"]
    set t0 [clock seconds]
    set rep [yaqa::util::report_note $rep "netlist: block/$design.v, [join [lmap {m c} $masters {string cat "$c $m"}] {, }]"]

    yaqa::util::progress "block $design: constraints"
    set g [constraints_gate [dict get $in sdc]]
    set rep [yaqa::util::report_check $rep constraints [dict get $g ok] [dict get $g detail]]
    foreach l [dict get $g lines] { set rep [yaqa::util::report_note $rep $l] }

    yaqa::util::progress "block $design: yaqa build $cell"
    set b [cell_gds $cell [file join $dir build]]
    set gates {masters drc lvs}
    foreach c [yaqa::spec::get corner.names] { lappend gates sta.$c }
    lappend gates rc.order
    if {![dict get $b ok]} {
        set rep [yaqa::util::report_check $rep build 0 [dict get $b detail]]
        foreach gname $gates { set rep [yaqa::util::report_check $rep $gname 0 "not run: no GDS of $cell"] }
        return [yaqa::util::report_close $rep]
    }

    yaqa::util::progress "block $design: OpenROAD flow (block/Makefile, a few minutes)"
    set f [flow $in [dict get $b gds] [file join $dir flow]]
    set rep [yaqa::util::report_check $rep flow [dict get $f ok] [dict get $f detail]]
    if {![dict get $f ok]} {
        foreach gname $gates { set rep [yaqa::util::report_check $rep $gname 0 "not run: the flow failed"] }
        return [yaqa::util::report_close $rep]
    }
    set res [dict get $f results]
    set odb [file join $res 6_final.odb]
    set gds [file join $res 6_final.gds]
    set deftext [yaqa::util::slurp [file join $res 6_final.def]]
    set rep [yaqa::util::report_note $rep "flow time: [dict get $f time] s"]
    foreach l [flow_figures $deftext [file join $dir flow logs ihp-sg13g2 $design base 6_report.log]] {
        set rep [yaqa::util::report_note $rep $l]
    }

    set g [masters_gate $deftext $cell $fills [yaqa::spec::num block.stages]]
    set rep [yaqa::util::report_check $rep masters [dict get $g ok] [dict get $g detail]]

    yaqa::util::progress "block $design: kit DRC (yaqa::drc::kit_drc, run_drc.py [join [yaqa::spec::get drc.options]])"
    set g [yaqa::drc::kit_drc $gds $design [file join $dir drc] [dict get $in drc_mode]]
    set rep [yaqa::util::report_check $rep drc [dict get $g ok] [dict get $g detail]]

    yaqa::util::progress "block $design: kit LVS (yaqa::lvs::kit_lvs, run_lvs.py --run_mode=[dict get $in lvs_mode])"
    set g [lvs_gate $in $odb $gds $design [file join $dir lvs]]
    set rep [yaqa::util::report_check $rep lvs [dict get $g ok] [dict get $g detail]]

    set spefs {}
    foreach c [yaqa::spec::get corner.names] {
        yaqa::util::progress "block $design: OpenRCX and OpenSTA at corner $c"
        set g [sta_gate $in $c $odb [file join $res 6_final.v] [dict get $in sdc] [file join $dir sta]]
        set rep [yaqa::util::report_check $rep sta.$c [dict get $g ok] [dict get $g detail]]
        dict set spefs $c [dict get $g spef]
    }
    set g [rc_order_gate $in $spefs]
    set rep [yaqa::util::report_check $rep rc.order [dict get $g ok] [dict get $g detail]]
    set rep [yaqa::util::report_note $rep "total time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}
