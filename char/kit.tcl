# kit.tcl -- yaqa::char::kit: the kit's standard cells (sg13g2_stdcell) as
# the characterizer reads them, and the comparison of a characterized cell
# with the kit's own Liberty.
#
# liberty_path  the kit's Liberty file of a corner;
# describe      a kit cell's pins and logic, from the logic statements of the
#               kit's Liberty (direction, function, clock, ff) and the port
#               order of its CDL subcircuit; area is the one figure read;
# netlist       the cell's CDL subcircuit (the schematic, no parasitics)
#               written for ngspice: M devices become X instances of the
#               model subcircuits sg13_lv_nmos and sg13_lv_pmos;
# entries       every figure of a cell in a parsed Liberty tree, each with a
#               key that matches the same figure in another file ('when'
#               conditions by their sets of satisfying assignments);
# compare       two trees' figures of a cell matched by key: per entry type
#               the ratios ours/kit (or differences in ps), with the counts
#               of figures on one side only; merge pools the rows of
#               several cells;
# median / spread / table   the statistics and the plain-text table.
#
# Liberty trees come from yaqa::char::liberty (parse, readfile, group, attr);
# 'when' and function texts from yaqa::char::logic (parse, value, vars).

namespace eval yaqa::char::kit {
    namespace export liberty_path describe netlist entries compare median spread table
    # parsed kit files: path -> Liberty tree, path -> CDL subcircuits
    variable trees {}
    variable cdls {}
    # canonical 'when' keys by text, and containment results by pair
    variable whens {}
    variable within {}
    # the entry types in the order compare reports them, with the measure
    variable types {
        cell_rise ratio  cell_fall ratio  rise_transition ratio
        fall_transition ratio  clear ratio
        setup_rising diff_ps  hold_rising diff_ps  recovery_rising diff_ps
        removal_rising diff_ps  min_pulse_width diff_ps
        capacitance ratio  leakage ratio  rise_power ratio  fall_power ratio
    }
}

# ---- the kit's files ---------------------------------------------------------

# liberty_path -- the kit's Liberty file of CORNER (a corner record from
# yaqa::spec::corner, or a corner name): kit.stdcell_lib_dir/
# sg13g2_stdcell_<lib>.lib; bad input if it is missing.
proc yaqa::char::kit::liberty_path {corner} {
    if {[llength $corner] == 1} { set corner [yaqa::spec::corner $corner] }
    if {![dict exists $corner lib]} { yaqa::util::fail "not a corner record: $corner" }
    set dir [file join [yaqa::spec::kit] [yaqa::spec::get kit.stdcell_lib_dir]]
    set path [file join $dir sg13g2_stdcell_[dict get $corner lib].lib]
    return [yaqa::util::need_file $path "kit Liberty file of corner [dict get $corner name]"]
}

# cdl_path -- the kit's CDL netlist (kit.stdcell_cdl), checked to exist.
proc yaqa::char::kit::cdl_path {} {
    return [yaqa::spec::kit_file kit.stdcell_cdl "kit CDL netlist"]
}

# tree -- the parsed Liberty file PATH, parsed once a process.
proc yaqa::char::kit::tree {path} {
    variable trees
    if {![dict exists $trees $path]} {
        dict set trees $path [yaqa::char::liberty::readfile $path]
    }
    return [dict get $trees $path]
}

# cell_group -- the group of cell NAME in a parsed Liberty tree; bad input
# if the library has none. WHAT names the file in the message.
proc yaqa::char::kit::cell_group {tree name what} {
    set g [yaqa::char::liberty::group [dict get $tree body] cell $name]
    if {$g eq ""} { yaqa::util::fail "unknown cell '$name': $what has no cell group of that name" }
    return $g
}

# lines -- the logical lines of SPICE text: continuation lines ('+ ...')
# joined to the line before them; a continuation with no line before it is
# garbled input.
proc yaqa::char::kit::lines {text what} {
    set out {}
    set n 0
    foreach line [split [string map [list \r ""] $text] \n] {
        incr n
        if {[string index $line 0] eq "+"} {
            if {![llength $out] || [string index [lindex $out end] 0] eq "*"} {
                yaqa::util::fail "garbled netlist $what line $n: a continuation line follows no device or subcircuit line"
            }
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend out $line
    }
    return $out
}

# subckts -- the subcircuits of the kit's CDL, read once a process: a dict
# NAME -> {ports {..} lines {..}} with the logical lines between .SUBCKT and
# .ENDS (the names as the CDL spells them; looked up case-insensitively).
proc yaqa::char::kit::subckts {} {
    variable cdls
    set path [cdl_path]
    if {[dict exists $cdls $path]} { return [dict get $cdls $path] }
    set out {}
    set cur ""
    foreach line [lines [yaqa::util::slurp $path] $path] {
        set w [regexp -inline -all {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            if {$cur ne ""} { yaqa::util::fail "garbled netlist $path: .SUBCKT $cur has no .ENDS" }
            set cur [lindex $w 1]
            if {$cur eq ""} { yaqa::util::fail "garbled netlist $path: .SUBCKT without a name" }
            if {[dict exists $out $cur]} { yaqa::util::fail "garbled netlist $path: subcircuit $cur given twice" }
            set ports [lmap p [lrange $w 2 end] {
                if {[string match *=* $p]} break
                set p
            }]
            set body {}
        } elseif {$head eq ".ends"} {
            if {$cur eq ""} { yaqa::util::fail "garbled netlist $path: .ENDS outside a subcircuit" }
            dict set out $cur [dict create ports $ports lines $body]
            set cur ""
        } elseif {$cur ne ""} {
            lappend body $line
        }
    }
    if {$cur ne ""} { yaqa::util::fail "garbled netlist $path: .SUBCKT $cur has no .ENDS" }
    dict set cdls $path $out
    return $out
}

# subckt -- the subcircuit NAME of the kit's CDL as {name ports lines};
# bad input if there is none.
proc yaqa::char::kit::subckt {name} {
    dict for {n d} [subckts] {
        if {[string equal -nocase $n $name]} { return [dict replace $d name $n] }
    }
    yaqa::util::fail "unknown cell '$name': the kit's CDL [file tail [cdl_path]] has no subcircuit of that name"
}

# ---- describe ------------------------------------------------------------------

# describe -- the logic of kit cell NAME at CORNER (record or name), read
# from the logic statements of the kit's Liberty and the port order of its
# CDL: a dict name, source, inputs, outputs, ports, functions, clocks, ff,
# latch, footprint, area (see the keys below). A scan cell's test_cell group
# is not read (see CheckGroups). Cells with a latch, a statetable,
# three-state or bidirectional pins or a group this reader does not know are
# bad input (not supported yet), as is an unknown cell.
proc yaqa::char::kit::describe {name corner} {
    set lib [liberty_path $corner]
    set cell [cell_group [tree $lib] $name $lib]
    set sub [subckt $name]
    set body [dict get $cell body]
    CheckGroups $name $body
    set pins [Pins $name $body]
    set ports [dict get $sub ports]
    foreach p [dict keys $pins] {
        if {$p ni $ports} { yaqa::util::fail "cell $name: Liberty pin $p is not a port of the CDL subcircuit ($ports)" }
    }
    CheckPininfo $name [dict get $sub lines] $pins
    set inputs {}
    set outputs {}
    set functions {}
    set clocks {}
    foreach p $ports {
        if {![dict exists $pins $p]} continue
        switch -- [dict get $pins $p direction] {
            input {
                lappend inputs $p
                if {[dict get $pins $p clock] eq "true"} { lappend clocks $p }
            }
            output {
                lappend outputs $p
                dict set functions $p [dict get $pins $p function]
            }
        }
    }
    if {![llength $outputs]} { yaqa::util::fail "cell $name has no output pin: not a logic cell" }
    set ff [FF $name $body]
    set state [expr {[llength $ff] ? [dict get $ff state] : {}}]
    dict for {out fn} $functions {
        CheckVars $name "function of $out" $fn [concat $inputs $state]
    }
    if {[llength $ff]} {
        foreach k {clocked_on next_state clear preset} {
            set t [dict get $ff $k]
            if {$t ne ""} { CheckVars $name "ff $k" $t [concat $inputs $state] }
        }
    }
    set area [yaqa::char::liberty::attr $body area]
    if {![string is double -strict $area] || $area <= 0} {
        yaqa::util::fail "cell $name in $lib: area '$area' is not a positive number"
    }
    set footprint [yaqa::char::liberty::attr $body cell_footprint]
    if {$footprint eq ""} { yaqa::util::fail "cell $name in $lib has no cell_footprint" }
    return [dict create name $name \
        source "[file tail $lib] (logic statements), [file tail [cdl_path]] (netlist: the schematic, no parasitics)" \
        inputs $inputs outputs $outputs ports $ports functions $functions \
        clocks $clocks ff $ff latch {} footprint $footprint area $area]
}

# CheckGroups -- bad input if the cell group's body holds a group that
# describe cannot read (latch, statetable, bus, bundle ...). A scan cell's
# test_cell group is passed over: it describes the cell in test mode for
# scan-chain tools (sg13g2_sdfrbp_1's: next_state D alone), while the cell's
# own ff group holds its whole function (next_state (SCE*SCD)+(!SCE*D)),
# which is what is characterized.
proc yaqa::char::kit::CheckGroups {name body} {
    foreach st $body {
        if {[dict get $st type] ne "group"} continue
        set g [dict get $st name]
        switch -- $g {
            pin - ff - leakage_power - test_cell { }
            latch - statetable {
                yaqa::util::fail "cell $name has a $g group: latches and state tables are not supported yet"
            }
            default {
                yaqa::util::fail "cell $name has a '$g' group that this reader does not know (multi-bit cells are not supported yet)"
            }
        }
    }
    set ffs [lmap st $body {
        if {[dict get $st type] ne "group" || [dict get $st name] ne "ff"} continue
        set st
    }]
    if {[llength $ffs] > 1} {
        yaqa::util::fail "cell $name has [llength $ffs] ff groups: multi-bit cells are not supported yet"
    }
}

# Pins -- the cell's pins as a dict PIN -> {direction clock function},
# from the pin groups' logic statements; three-state and inout pins, and
# outputs without a function, are bad input.
proc yaqa::char::kit::Pins {name body} {
    set out {}
    foreach st $body {
        if {[dict get $st type] ne "group" || [dict get $st name] ne "pin"} continue
        set pb [dict get $st body]
        foreach p [dict get $st args] {
            set dir [yaqa::char::liberty::attr $pb direction]
            if {$dir ni {input output}} {
                yaqa::util::fail "cell $name pin $p: direction '$dir' is not supported (input or output)"
            }
            if {[yaqa::char::liberty::attr $pb three_state] ne ""} {
                yaqa::util::fail "cell $name pin $p is three-state: three-state outputs are not supported yet"
            }
            foreach k {internal_node state_function} {
                if {[yaqa::char::liberty::attr $pb $k] ne ""} {
                    yaqa::util::fail "cell $name pin $p has '$k': cells with internal nodes are not supported yet"
                }
            }
            set fn [yaqa::char::liberty::attr $pb function]
            if {$dir eq "output" && $fn eq ""} {
                yaqa::util::fail "cell $name: output pin $p has no function"
            }
            set clock [yaqa::char::liberty::attr $pb clock]
            if {$clock ni {"" true false}} {
                yaqa::util::fail "cell $name pin $p: clock '$clock' is neither true nor false"
            }
            if {[dict exists $out $p]} { yaqa::util::fail "cell $name: pin $p given twice" }
            dict set out $p [dict create direction $dir clock $clock function $fn]
        }
    }
    if {![dict size $out]} { yaqa::util::fail "cell $name has no pin groups" }
    return $out
}

# CheckPininfo -- the CDL's *.PININFO directions (I, O) against the
# Liberty's pins, when the subcircuit has that comment; a difference is bad input.
proc yaqa::char::kit::CheckPininfo {name lines pins} {
    foreach line $lines {
        if {![regexp -nocase {^\*\.PININFO\s+(.*)$} $line -> rest]} continue
        foreach item [regexp -inline -all {\S+} $rest] {
            lassign [split $item :] p d
            if {![dict exists $pins $p]} {
                if {$d ne "B"} { yaqa::util::fail "cell $name: CDL pin $p ($d) has no Liberty pin group" }
                continue
            }
            set want [dict get {input I output O} [dict get $pins $p direction]]
            if {$d ne $want} {
                yaqa::util::fail "cell $name pin $p: CDL PININFO says $d, the Liberty says [dict get $pins $p direction]"
            }
        }
    }
}

# FF -- the cell's ff group as a dict state {IQ IQN}, clocked_on,
# next_state, clear, preset, clear_preset_var1, clear_preset_var2 ("" where
# the group has none); {} for a cell without one.
proc yaqa::char::kit::FF {name body} {
    set g [yaqa::char::liberty::group $body ff]
    if {$g eq ""} { return {} }
    set state [dict get $g args]
    if {[llength $state] != 2} {
        yaqa::util::fail "cell $name: ff group has [llength $state] names ($state), expected two"
    }
    set out [dict create state $state]
    foreach k {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
        dict set out $k [yaqa::char::liberty::attr [dict get $g body] $k]
    }
    foreach k {clocked_on next_state} {
        if {[dict get $out $k] eq ""} { yaqa::util::fail "cell $name: ff group has no $k" }
    }
    foreach st [dict get $g body] {
        if {[dict get $st type] ne "attr" || [dict get $st name] ni [dict keys $out]} {
            yaqa::util::fail "cell $name: ff statement '[dict get $st name]' is not one this reader knows"
        }
    }
    foreach k {clear_preset_var1 clear_preset_var2} {
        if {[dict get $out $k] ni {"" L H N T X}} {
            yaqa::util::fail "cell $name: ff $k '[dict get $out $k]' is not one of L H N T X"
        }
    }
    return $out
}

# CheckVars -- parse a function text (bad input if garbled) and check that
# it reads only the names in ALLOWED.
proc yaqa::char::kit::CheckVars {name what text allowed} {
    foreach v [yaqa::char::logic::vars [yaqa::char::logic::parse $text]] {
        if {$v ni $allowed} {
            yaqa::util::fail "cell $name: $what '$text' reads '$v', which is neither an input pin nor a state name ([join $allowed {, }])"
        }
    }
}

# ---- netlist -------------------------------------------------------------------

# netlist -- write DIR/NAME.sp, the kit's CDL subcircuit NAME for ngspice:
# each M device becomes an X instance of its model subcircuit (sg13_lv_nmos,
# sg13_lv_pmos) with its parameters as the CDL gives them (m=1 kept),
# continuation lines joined, comments (PININFO) kept. Any other device is
# bad input. Returns the path.
proc yaqa::char::kit::netlist {name dir} {
    set sub [subckt $name]
    set cdl [cdl_path]
    set L {}
    lappend L "* [dict get $sub name]: the kit's schematic netlist ([file tail $cdl]), no parasitics"
    lappend L "* M devices written as X instances of the ngspice model subcircuits sg13_lv_nmos / sg13_lv_pmos"
    lappend L ".SUBCKT [dict get $sub name] [join [dict get $sub ports]]"
    foreach line [dict get $sub lines] {
        lappend L [Device $name $line]
    }
    lappend L ".ENDS [dict get $sub name]"
    file mkdir $dir
    set path [file join $dir $name.sp]
    yaqa::util::spit $path "[join $L \n]\n"
    return $path
}

# Device -- one logical line of a CDL subcircuit for ngspice: comments and
# blank lines as they are, an M device as an X instance (nodes d g s b,
# then the model, then its parameters). Anything else is bad input.
proc yaqa::char::kit::Device {name line} {
    set t [string trim $line]
    if {$t eq "" || [string index $t 0] eq "*"} { return $line }
    set w [regexp -inline -all {\S+} $t]
    if {[string toupper [string index $t 0]] ne "M"} {
        yaqa::util::fail "cell $name: CDL line '$t' is not an M device; only MOS devices are converted"
    }
    set nodes [lrange $w 1 4]
    set model [lindex $w 5]
    set params [lrange $w 6 end]
    if {[llength $nodes] != 4 || [string match *=* [join $nodes]]} {
        yaqa::util::fail "cell $name: CDL device line '$t' does not have four nodes"
    }
    if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
        yaqa::util::fail "cell $name: device [lindex $w 0] has model '$model'; only sg13_lv_nmos and sg13_lv_pmos are converted"
    }
    foreach p $params {
        if {![regexp {^[A-Za-z_]\w*=\S+$} $p]} {
            yaqa::util::fail "cell $name: device [lindex $w 0] parameter '$p' is not NAME=VALUE"
        }
    }
    return [join [list X[lindex $w 0] {*}$nodes $model {*}$params]]
}

# ---- entries -------------------------------------------------------------------

# entries -- every figure of CELL in a parsed Liberty TREE as a list of
# records {type key value}: type is one of the entry types (see 'types'),
# key a list that names the figure in any file: pin, related pin, timing
# type, table kind, the 'when' (as 'Whenkey' writes it) and the index
# values of the point. Timing types other than those of the entry types,
# unknown groups and garbled tables are bad input; limits (max_transition,
# max_capacitance ...) and capacitance ranges are not figures here.
proc yaqa::char::kit::entries {tree cell} {
    set what "library [join [dict get $tree args]]"
    set body [dict get [cell_group $tree $cell $what] body]
    set tpl [Templates $tree]
    set out {}
    foreach st $body {
        set n [dict get $st name]
        switch -- [dict get $st type],$n {
            attr,cell_leakage_power {
                lappend out [list leakage cell_leakage_power [Number $st $what]]
            }
            group,leakage_power {
                set b [dict get $st body]
                set w [Whenkey [yaqa::char::liberty::attr $b when] "$what cell $cell"]
                set v [yaqa::char::liberty::attr $b value]
                if {![string is double -strict $v]} {
                    yaqa::util::fail "garbled Liberty $what: cell $cell leakage_power value '$v'"
                }
                lappend out [list leakage [concat leakage_power $w] $v]
            }
            group,pin {
                foreach p [dict get $st args] {
                    lappend out {*}[PinEntries $p [dict get $st body] $tpl "$what cell $cell"]
                }
            }
            group,ff - group,latch - group,statetable - group,test_cell { }
            group,* {
                yaqa::util::fail "Liberty $what: cell $cell has a '$n' group that this reader does not know"
            }
        }
    }
    return $out
}

# Templates -- the library's table templates: dict NAME -> {index_1 ..
# index_2 ..} (lu_table_template and power_lut_template groups).
proc yaqa::char::kit::Templates {tree} {
    set what "library [join [dict get $tree args]]"
    set out {}
    foreach st [dict get $tree body] {
        if {[dict get $st type] ne "group" || [dict get $st name] ni {lu_table_template power_lut_template}} continue
        set d {index_1 {} index_2 {}}
        foreach s [dict get $st body] {
            if {[dict get $s type] eq "complex" && [dict get $s name] in {index_1 index_2}} {
                dict set d [dict get $s name] [yaqa::char::liberty::numbers [join [dict get $s args] ,] $what]
            }
        }
        dict set out [join [dict get $st args] ,] $d
    }
    return $out
}

# Number -- the numeric value of a simple attribute statement; garbled
# input otherwise.
proc yaqa::char::kit::Number {st what} {
    set v [dict get $st value]
    if {![string is double -strict $v]} {
        yaqa::util::fail "garbled Liberty $what line [dict get $st line]: [dict get $st name] '$v' is not a number"
    }
    return $v
}

# PinEntries -- the entries of one pin: its capacitances, its timing
# groups' tables and its internal_power groups' tables.
proc yaqa::char::kit::PinEntries {pin body tpl what} {
    set out {}
    foreach st $body {
        set n [dict get $st name]
        switch -- [dict get $st type],$n {
            attr,capacitance - attr,rise_capacitance - attr,fall_capacitance {
                lappend out [list capacitance [list $pin $n] [Number $st $what]]
            }
            group,timing {
                lappend out {*}[TimingEntries $pin [dict get $st body] $tpl "$what pin $pin"]
            }
            group,internal_power {
                lappend out {*}[PowerEntries $pin [dict get $st body] $tpl "$what pin $pin"]
            }
            group,* {
                yaqa::util::fail "Liberty $what pin $pin: group '$n' is not one this reader knows"
            }
        }
    }
    return $out
}

# TimingType -- the entry type of table KIND in a timing group of TTYPE, or
# bad input when the pair is not one of the entry types.
proc yaqa::char::kit::TimingType {ttype kind what} {
    set delay {cell_rise cell_fall rise_transition fall_transition}
    set cons {rise_constraint fall_constraint}
    switch -- $ttype {
        combinational - rising_edge - falling_edge {
            if {$kind in $delay} { return $kind }
        }
        clear - preset {
            if {$kind in $delay} { return clear }
        }
        setup_rising - hold_rising - recovery_rising - removal_rising - min_pulse_width {
            if {$kind in $cons} { return $ttype }
        }
        default {
            yaqa::util::fail "Liberty $what: timing_type '$ttype' is not supported yet"
        }
    }
    yaqa::util::fail "Liberty $what: a '$kind' table in a timing group of timing_type $ttype"
}

# TimingEntries -- the entries of one timing group. No timing_type is
# combinational.
proc yaqa::char::kit::TimingEntries {pin body tpl what} {
    set rel [yaqa::char::liberty::attr $body related_pin]
    if {$rel eq ""} { yaqa::util::fail "Liberty $what: a timing group without related_pin" }
    set ttype [yaqa::char::liberty::attr $body timing_type]
    if {$ttype eq ""} { set ttype combinational }
    set w [Whenkey [yaqa::char::liberty::attr $body when] $what]
    set out {}
    foreach st $body {
        if {[dict get $st type] ne "group"} continue
        set kind [dict get $st name]
        set type [TimingType $ttype $kind "$what timing $rel $ttype"]
        foreach {idx v} [Points $st $tpl "$what timing $rel $ttype $kind"] {
            lappend out [list $type [concat [list $pin $rel $ttype $kind] $w $idx] $v]
        }
    }
    return $out
}

# PowerEntries -- the entries of one internal_power group (rise_power and
# fall_power tables); a group without related_pin has '-' in its key.
proc yaqa::char::kit::PowerEntries {pin body tpl what} {
    set rel [yaqa::char::liberty::attr $body related_pin]
    if {$rel eq ""} { set rel - }
    set w [Whenkey [yaqa::char::liberty::attr $body when] $what]
    set out {}
    foreach st $body {
        if {[dict get $st type] ne "group"} continue
        set kind [dict get $st name]
        if {$kind ni {rise_power fall_power}} {
            yaqa::util::fail "Liberty $what: internal_power group '$kind' is not one this reader knows"
        }
        foreach {idx v} [Points $st $tpl "$what internal_power $rel $kind"] {
            lappend out [list $kind [concat [list $pin $rel $kind] $w $idx] $v]
        }
    }
    return $out
}

# Points -- the points of one table group as a flat list {index value ...},
# index the list of the point's index values (%.6g): two for a 2-D table,
# one for a 1-D table, none for a scalar one (template 'scalar', one
# value). Index values come from the group or else from its template; a
# table whose values do not fit its index is garbled.
proc yaqa::char::kit::Points {st tpl what} {
    set name [join [dict get $st args] ,]
    set vals {}
    set have 0
    set idx {index_1 {} index_2 {}}
    if {$name ne "scalar"} {
        if {![dict exists $tpl $name]} { yaqa::util::fail "Liberty $what: table template '$name' is not defined" }
        set idx [dict get $tpl $name]
    }
    foreach s [dict get $st body] {
        set n [dict get $s name]
        if {[dict get $s type] ne "complex"} {
            yaqa::util::fail "Liberty $what: table statement '$n' is not one this reader knows"
        }
        switch -- $n {
            index_1 - index_2 {
                dict set idx $n [yaqa::char::liberty::numbers [join [dict get $s args] ,] $what]
            }
            values {
                set have 1
                set vals [lmap r [dict get $s args] {yaqa::char::liberty::numbers $r $what}]
            }
            default { yaqa::util::fail "Liberty $what: table statement '$n' is not one this reader knows" }
        }
    }
    if {!$have} { yaqa::util::fail "Liberty $what: table has no values" }
    set i1 [lmap x [dict get $idx index_1] {format %.6g $x}]
    set i2 [lmap x [dict get $idx index_2] {format %.6g $x}]
    set out {}
    if {$name eq "scalar"} {
        if {[llength $vals] != 1 || [llength [lindex $vals 0]] != 1} {
            yaqa::util::fail "Liberty $what: a scalar table holds [llength [join $vals]] values"
        }
        return [list {} [lindex $vals 0 0]]
    }
    if {![llength $i1]} { yaqa::util::fail "Liberty $what: table has no index_1" }
    if {![llength $i2]} {
        if {[llength $vals] != 1 || [llength [lindex $vals 0]] != [llength $i1]} {
            yaqa::util::fail "Liberty $what: [llength [join $vals]] values for [llength $i1] index_1 values"
        }
        foreach x $i1 v [lindex $vals 0] { lappend out [list $x] $v }
        return $out
    }
    if {[llength $vals] != [llength $i1]} {
        yaqa::util::fail "Liberty $what: [llength $vals] rows for [llength $i1] index_1 values"
    }
    foreach x $i1 row $vals {
        if {[llength $row] != [llength $i2]} {
            yaqa::util::fail "Liberty $what: [llength $row] values in a row for [llength $i2] index_2 values"
        }
        foreach y $i2 v $row { lappend out [list $x $y] $v }
    }
    return $out
}

# ---- when conditions -----------------------------------------------------------

# Whenkey -- the key words of a 'when' text: {} for none, else one word
# when:V1,V2,..=M1,M2,.. with the variables it depends on (sorted) and the
# assignments that satisfy it (bit strings over those variables, sorted),
# so that texts of the same condition give the same word ("A&!B",
# "(A * !B)", "!B*A"). A constant true is 'when:='; a condition that no
# assignment satisfies is bad input.
proc yaqa::char::kit::Whenkey {text what} {
    variable whens
    if {[string trim $text] eq ""} { return {} }
    if {[dict exists $whens $text]} { return [dict get $whens $text] }
    set tree [yaqa::char::logic::parse $text]
    set vars [yaqa::char::logic::vars $tree]
    if {[llength $vars] > 16} { yaqa::util::fail "Liberty $what: when '$text' has [llength $vars] variables" }
    set sat [Minterms $tree $vars]
    if {![llength $sat]} { yaqa::util::fail "Liberty $what: when '$text' is never true" }
    # keep only the variables the condition depends on
    set keep {}
    foreach v $vars {
        set k [lsearch -exact $vars $v]
        foreach m $sat {
            set f [string replace $m $k $k [expr {![string index $m $k]}]]
            if {$f ni $sat} { lappend keep $v; break }
        }
    }
    set sat [Minterms $tree $keep [lmap v $vars {if {$v in $keep} continue; set v}]]
    set word "when:[join $keep ,]=[join [lsort -unique $sat] ,]"
    dict set whens $text [list $word]
    return [list $word]
}

# Minterms -- the assignments (bit strings over VARS, first variable first)
# for which TREE is 1; the names in HELD (if any) are held at 0.
proc yaqa::char::kit::Minterms {tree vars {held {}}} {
    set out {}
    set n [llength $vars]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set vals [yaqa::char::logic::vector $vars $k]
        foreach f $held { dict set vals $f 0 }
        if {[yaqa::char::logic::value $tree $vals]} {
            lappend out [join [dict values [yaqa::char::logic::vector $vars $k]] ""]
        }
    }
    return $out
}

# WhenSplit -- a key as {base when}: the key without its when: word, and that
# word ("" if the key has none).
proc yaqa::char::kit::WhenSplit {key} {
    set i [lsearch -glob $key when:*]
    if {$i < 0} { return [list $key ""] }
    return [list [lreplace $key $i $i] [lindex $key $i]]
}

# WhenParse -- a when: word as {vars minterms}; the constant true
# ('when:=') has no variables and the one empty assignment.
proc yaqa::char::kit::WhenParse {word} {
    if {![regexp {^when:([^=]*)=(.*)$} $word -> v m]} { error "not a when: word: $word" }
    if {$v eq ""} { return [list {} [list ""]] }
    return [list [split $v ,] [split $m ,]]
}

# Holds -- is every assignment that satisfies SUB (a when: word) also one
# that satisfies SUPER, over the union of their variables? Only the
# assignments that FNS allows count (see 'Allowed').
proc yaqa::char::kit::Holds {sub super fns} {
    variable within
    set k [list $sub $super $fns]
    if {[dict exists $within $k]} { return [dict get $within $k] }
    lassign [WhenParse $sub] va ma
    lassign [WhenParse $super] vb mb
    set ok 1
    foreach vals [Allowed [concat $va $vb] $fns] {
        set a [join [lmap v $va {dict get $vals $v}] ""]
        if {$a ni $ma} continue
        set b [join [lmap v $vb {dict get $vals $v}] ""]
        if {$b ni $mb} { set ok 0; break }
    }
    dict set within $k $ok
    return $ok
}

# Allowed -- the assignments (dicts name -> 0/1) of the names VARS and of
# the inputs that the functions in FNS (a dict output pin -> function tree
# over input pins) read for the outputs among VARS, in which each such
# output has its function's value: a 'when' that names an output of a
# combinational function ("!A&Y" of an inverter) holds where the inputs
# alone ("!A") do. Other names (the state pins Q, Q_N) are free.
proc yaqa::char::kit::Allowed {vars fns} {
    set outs [lmap v $vars {if {![dict exists $fns $v]} continue; set v}]
    set all $vars
    foreach o $outs { lappend all {*}[yaqa::char::logic::vars [dict get $fns $o]] }
    set all [lsort -unique $all]
    set out {}
    for {set i 0} {$i < (1 << [llength $all])} {incr i} {
        set vals [yaqa::char::logic::vector $all $i]
        set ok 1
        foreach o $outs {
            if {[dict get $vals $o] != [yaqa::char::logic::value [dict get $fns $o] $vals]} { set ok 0; break }
        }
        if {$ok} { lappend out $vals }
    }
    return $out
}

# Share -- the share of the allowed assignments (see 'Allowed') that
# satisfy a when: word: its size, comparable between words over different
# variables.
proc yaqa::char::kit::Share {word fns} {
    lassign [WhenParse $word] v m
    set all [Allowed $v $fns]
    if {![llength $all]} { return 0.0 }
    set n 0
    foreach vals $all {
        if {[join [lmap x $v {dict get $vals $x}] ""] in $m} { incr n }
    }
    return [expr {$n / double([llength $all])}]
}

# Functions -- the combinational outputs of CELL in a parsed tree: a dict
# output pin -> function tree, for each output whose function reads input
# pins only (not the state names of an ff).
proc yaqa::char::kit::Functions {tree cell} {
    set what "library [join [dict get $tree args]]"
    set pins [Pins $cell [dict get [cell_group $tree $cell $what] body]]
    set ins [dict keys [dict filter $pins script {p a} {expr {[dict get $a direction] eq "input"}}]]
    set fns {}
    dict for {p a} $pins {
        if {[dict get $a direction] ne "output"} continue
        set t [yaqa::char::logic::parse [dict get $a function]]
        set comb 1
        foreach v [yaqa::char::logic::vars $t] {
            if {$v ni $ins} { set comb 0; break }
        }
        if {$comb} { dict set fns $p $t }
    }
    return $fns
}

# ---- compare -------------------------------------------------------------------

# compare -- the figures of CELL in two parsed Liberty trees, OURS and KIT,
# matched by key (see 'entries' and 'Match'): a list of dicts, one per entry
# type in the order of 'types', each with type, measure (ratio: ours/kit;
# diff_ps: ours - kit in ps), n (pairs compared), least, median, greatest
# ("-" when n is 0), missing (kit entries no entry of ours matched), extra
# (entries of ours that match none of the kit's), zero (pairs with 0 on
# one side only, left out) and bothzero (pairs of two zeros, left out).
# The two files must have the same units.
proc yaqa::char::kit::compare {ours kit cell} {
    variable types
    set ps [TimeUnit $ours $kit]
    set mine [Index [entries $ours $cell] "ours, cell $cell"]
    set theirs [Index [entries $kit $cell] "the kit's, cell $cell"]
    set pairs [Match $mine $theirs [Functions $kit $cell]]
    set rows {}
    foreach {type measure} $types {
        set vals {}
        set zero 0
        set both 0
        set used {}
        set extra 0
        foreach {key rec} $mine {
            if {[lindex $rec 0] ne $type} continue
            if {![dict exists $pairs $key]} { incr extra; continue }
            set kk [dict get $pairs $key]
            dict set used $kk 1
            set a [lindex $rec 1]
            set b [lindex [dict get $theirs $kk] 1]
            if {$measure eq "diff_ps"} {
                lappend vals [expr {($a - $b) * $ps}]
            } elseif {$a == 0 && $b == 0} {
                incr both
            } elseif {$a == 0 || $b == 0} {
                incr zero
            } else {
                lappend vals [expr {double($a) / $b}]
            }
        }
        set missing 0
        foreach {key rec} $theirs {
            if {[lindex $rec 0] eq $type && ![dict exists $used $key]} { incr missing }
        }
        if {[llength $vals]} {
            lassign [spread $vals] lo med hi
        } else {
            lassign {- - -} lo med hi
        }
        lappend rows [dict create type $type measure $measure n [llength $vals] \
            least $lo median $med greatest $hi missing $missing extra $extra \
            zero $zero bothzero $both values $vals]
    }
    return $rows
}

# Index -- entries as a dict key -> {type value}; a key given twice cannot
# be matched and is bad input.
proc yaqa::char::kit::Index {entries what} {
    set out {}
    foreach e $entries {
        lassign $e type key value
        if {[dict exists $out $key]} { yaqa::util::fail "Liberty $what: the figure '$key' is given twice" }
        dict set out $key [list $type $value]
    }
    return $out
}

# Match -- the kit entry each of our entries matches, as a dict our key ->
# kit key (unmatched entries absent). A key matches the same key; an entry
# with a when that no kit key has matches the kit entry of the same base
# (the key without its when) whose when holds whenever ours does (over the
# assignments that the kit cell's combinational functions FNS allow, see
# 'Allowed') and is the smallest such; else, for a passive internal_power
# group (no related pin: a flip-flop input's, whose states name Q), the
# kit's entry of that base without a when. A state group of a timing arc
# or of an arc's internal power that the kit does not write is matched by
# none (group by group: never by the kit's default group, which holds
# another state's tables).
proc yaqa::char::kit::Match {mine theirs fns} {
    set bybase {}
    foreach key [dict keys $theirs] {
        lassign [WhenSplit $key] base w
        if {$w ne ""} { dict lappend bybase $base $w }
    }
    set out {}
    foreach key [dict keys $mine] {
        if {[dict exists $theirs $key]} { dict set out $key $key; continue }
        lassign [WhenSplit $key] base w
        if {$w eq ""} continue
        set best ""
        if {[dict exists $bybase $base]} {
            foreach kw [dict get $bybase $base] {
                if {![Holds $w $kw $fns]} continue
                if {$best eq "" || [Share $kw $fns] < [Share $best $fns]} { set best $kw }
            }
        }
        if {$best ne ""} {
            set i [lsearch -exact $key $w]
            dict set out $key [lreplace $key $i $i $best]
        } elseif {[dict exists $theirs $base] && [lindex $key 1] eq "-"
                  && [lindex [dict get $mine $key] 0] in {rise_power fall_power}} {
            dict set out $key $base
        }
    }
    return $out
}

# TimeUnit -- the time unit of both trees in ps (time_unit 1ns is 1000);
# bad input if the trees differ in time, capacitance or leakage units or the
# unit is not one of 1ps, 10ps, 100ps, 1ns.
proc yaqa::char::kit::TimeUnit {ours kit} {
    foreach n {time_unit leakage_power_unit capacitive_load_unit} {
        set a [Unit $ours $n]
        set b [Unit $kit $n]
        if {$a ne $b} { yaqa::util::fail "the two Liberty files differ in $n ('$a' and '$b')" }
    }
    set u [Unit $ours time_unit]
    if {![dict exists {1ps 1 10ps 10 100ps 100 1ns 1000} $u]} {
        yaqa::util::fail "Liberty time_unit '$u' is not one of 1ps, 10ps, 100ps, 1ns"
    }
    return [dict get {1ps 1 10ps 10 100ps 100 1ns 1000} $u]
}

# Unit -- a unit statement of a library (simple or complex), as text.
proc yaqa::char::kit::Unit {tree name} {
    foreach st [dict get $tree body] {
        if {[dict get $st name] ne $name} continue
        if {[dict get $st type] eq "attr"} { return [dict get $st value] }
        if {[dict get $st type] eq "complex"} { return [string tolower [join [dict get $st args] ,]] }
    }
    yaqa::util::fail "Liberty library [join [dict get $tree args]] has no $name"
}

# ---- statistics and the table --------------------------------------------------

# median -- the median of a list of numbers (of an even count the mean of
# the middle two); an empty list is an error.
proc yaqa::char::kit::median {values} {
    set n [llength $values]
    if {!$n} { error "median of no values" }
    set s [lsort -real $values]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# spread -- {least median greatest} of a list of numbers (compared as numbers).
proc yaqa::char::kit::spread {values} {
    set s [lsort -real $values]
    return [list [lindex $s 0] [median $s] [lindex $s end]]
}

# merge -- compare's rows of several cells (a list of row lists) pooled
# per entry type: the values joined, the counts summed, the spread taken
# again over the pooled values.
proc yaqa::char::kit::merge {rowsets} {
    variable types
    set out {}
    foreach {type measure} $types {
        set vals {}
        set sums {n 0 missing 0 extra 0 zero 0 bothzero 0}
        foreach rows $rowsets {
            foreach r $rows {
                if {[dict get $r type] ne $type} continue
                lappend vals {*}[dict get $r values]
                foreach k {missing extra zero bothzero} { dict incr sums $k [dict get $r $k] }
            }
        }
        if {[llength $vals]} {
            lassign [spread $vals] lo med hi
        } else {
            lassign {- - -} lo med hi
        }
        lappend out [dict create type $type measure $measure n [llength $vals] \
            least $lo median $med greatest $hi missing [dict get $sums missing] extra [dict get $sums extra] \
            zero [dict get $sums zero] bothzero [dict get $sums bothzero] values $vals]
    }
    return $out
}

# table -- compare's rows as a plain-text table, one line a type: type,
# measure, n, least, median, greatest (4 significant digits), missing,
# extra, zero (on one side only); columns aligned.
proc yaqa::char::kit::table {rows} {
    set head {type measure n least median greatest missing extra zero}
    set lines [list $head]
    foreach r $rows {
        set line {}
        foreach k $head {
            set v [dict get $r $k]
            if {$k in {least median greatest} && $v ne "-"} { set v [format %.4g $v] }
            lappend line $v
        }
        lappend lines $line
    }
    set width {}
    foreach k $head {
        set i [llength $width]
        lappend width [tcl::mathfunc::max {*}[lmap l $lines {string length [lindex $l $i]}]]
    }
    # type and measure left-aligned, the counts and figures right-aligned
    set fmt [lmap w $width k $head {expr {$k in {type measure} ? "%-${w}s" : "%${w}s"}}]
    set out {}
    foreach l $lines {
        lappend out [string trimright [join [lmap f $fmt v $l {format $f $v}] "  "]]
    }
    return [join $out \n]
}
