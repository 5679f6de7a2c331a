# liberty.tcl -- yaqa::char::liberty: writing, reading and comparing Liberty.
# Its reader is yaqa's one Liberty parser: every stage that reads a Liberty
# file (the characterization gate, the Verilog writer, the kit comparison,
# the block's sign-off) calls readfile (or parse) and reads the tree it
# gives with the procedures below; the kit's figures are keyed for the
# comparison by char/kit.tcl, which goes through the tree itself.
#
# write     a library dict (from the characterizer) -> Liberty text, laid out
#           like sg13g2_stdcell's Liberty files;
# parse     Liberty text -> a tree of statements (garbled text is bad input);
# readfile  parse a file;
# groups / group / attr   the groups or a simple attribute of a statement
#           body;
# pingroups every group of a kind (timing, internal_power) of a cell's pins:
#           the one walk from a cell to its arcs, under timings and table;
# Table     the one reader of a table group (index_1, index_2, values), under
#           table, gtable and figures;
# figures   the tree -> every figure as a flat dict NAME -> {value kind}, kind
#           one of time (ns), number or text; every number of every table;
# table / gtable / interp / at   one table of a cell's arc or of a timing
#           group, bilinear interpolation in it, its value at a grid point;
# compare / within / worst   committed figures against regenerated ones.

namespace eval yaqa::char::liberty {}

# num -- a figure written with char.lib.digits significant digits.
proc yaqa::char::liberty::num {x} {
    return [format %.[yaqa::spec::num char.lib.digits]g $x]
}

# pick -- the one value that RULE (max, min or mean) makes of a list of
# numbers; the rules named in spec/char.spec (char.lib.*_rule).
proc yaqa::char::liberty::pick {rule values} {
    if {![llength $values]} { error "pick $rule: no values" }
    switch -- $rule {
        max  { return [tcl::mathfunc::max {*}$values] }
        min  { return [tcl::mathfunc::min {*}$values] }
        mean { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }
        default { yaqa::util::fail "unknown rule '$rule' (max, min or mean)" }
    }
}

# range -- {least greatest} of a list of numbers.
proc yaqa::char::liberty::range {values} {
    return [list [pick min $values] [pick max $values]]
}

# when -- the Liberty 'when' string of an input state, over the inputs
# only, as the kit writes it for sg13g2_nand2_1 ("!A&!B"): BITS is one 0/1
# per input of INS, in order.
proc yaqa::char::liberty::when {ins bits} {
    if {[llength $ins] != [string length $bits]} {
        error "when: [string length $bits] bits for inputs [join $ins {, }]"
    }
    set terms {}
    foreach p $ins b [split $bits {}] {
        lappend terms [expr {$b ? $p : "!$p"}]
    }
    return [join $terms &]
}

# sdf_cond -- the Liberty 'sdf_cond' string of the state BITS of the inputs
# INS (as 'when' takes them), as the kit writes it for sg13g2_o21ai_1's
# state group: "(A1 == 1'b0 && A2 == 1'b1)".
proc yaqa::char::liberty::sdf_cond {ins bits} {
    if {[llength $ins] != [string length $bits]} {
        error "sdf_cond: [string length $bits] bits for inputs [join $ins {, }]"
    }
    set terms {}
    foreach p $ins b [split $bits {}] {
        lappend terms "$p == 1'b$b"
    }
    return "([join $terms { && }])"
}

# ---- writing -----------------------------------------------------------------

# write -- Liberty text of one library. LIB is a dict:
#   name, corner (dict name model vdd temp), comment,
#   cells: dict cell -> {area footprint leakage {when power ...}
#          cell_leakage pins {pin {attr value ...}} arcs {timing ...}
#          power {internal power ...} ff {...}}
#   a timing is {from to type sense tables ?when? ?sdf_cond?}: the group
#   of pin TO with related_pin FROM and timing_type TYPE (sense "" writes
#   none; when and sdf_cond, where given and not "", the state of the other
#   inputs the group holds for, in the kit's order of statements); its
#   tables a dict kind -> table; a table is {template index_1 index_2
#   values} (values a list of rows; a 1-D table has no index_2, the
#   template 'scalar' one value and no index);
#   an internal power is {pin related when tables} (related or when ""
#   writes none) with tables rise_power and fall_power;
#   ff is {} or {state {IQ IQN} clocked_on .. next_state .. clear ..
#   preset ..}. Pin attributes are written in the order given.
proc yaqa::char::liberty::write {lib} {
    set name [dict get $lib name]
    set c [dict get $lib corner]
    set L {}
    lappend L "/* [dict get $lib comment] */" ""
    lappend L "library ($name) \{"
    lappend L "  comment : \"yaqa char: ngspice on each cell's netlist; input edges shaped like a kit inverter chain's\";"
    lappend L "  delay_model : table_lookup;"
    lappend L "  capacitive_load_unit ([join [yaqa::spec::get char.lib.cap_unit] ,]);"
    lappend L "  current_unit : \"[yaqa::spec::get char.lib.current_unit]\";"
    lappend L "  leakage_power_unit : \"[yaqa::spec::get char.lib.leakage_unit]\";"
    lappend L "  pulling_resistance_unit : \"[yaqa::spec::get char.lib.resistance_unit]\";"
    lappend L "  time_unit : \"[yaqa::spec::get char.lib.time_unit]\";"
    lappend L "  voltage_unit : \"[yaqa::spec::get char.lib.voltage_unit]\";"
    lappend L "  default_cell_leakage_power : 0;"
    lappend L "  default_fanout_load : [yaqa::spec::get char.lib.fanout_load];"
    lappend L "  default_max_capacitance : [yaqa::spec::get char.lib.max_capacitance];"
    lappend L "  default_max_transition : [yaqa::spec::get char.lib.max_transition];"
    set th [expr {round(100 * [yaqa::spec::num char.delay_th])}]
    set lo [expr {round(100 * [yaqa::spec::num char.slew_lo])}]
    set hi [expr {round(100 * [yaqa::spec::num char.slew_hi])}]
    foreach k {input_threshold_pct_fall input_threshold_pct_rise} { lappend L "  $k : $th;" }
    lappend L "  nom_process : [yaqa::spec::get char.lib.nom_process];"
    lappend L "  nom_temperature : [dict get $c temp];"
    lappend L "  nom_voltage : [dict get $c vdd];"
    foreach k {output_threshold_pct_fall output_threshold_pct_rise} { lappend L "  $k : $th;" }
    lappend L "  slew_derate_from_library : 1;"
    lappend L "  slew_lower_threshold_pct_fall : $lo;" "  slew_lower_threshold_pct_rise : $lo;"
    lappend L "  slew_upper_threshold_pct_fall : $hi;" "  slew_upper_threshold_pct_rise : $hi;"
    lappend L "  operating_conditions ($name) \{"
    lappend L "    process : [yaqa::spec::get char.lib.nom_process];"
    lappend L "    temperature : [dict get $c temp];" "    voltage : [dict get $c vdd];" "  \}"
    lappend L "  default_operating_conditions : $name;"
    lappend L {*}[templates]
    dict for {cell d} [dict get $lib cells] {
        lappend L {*}[cell_text $cell $d]
    }
    lappend L "\}"
    return "[join $L \n]\n"
}

# templates -- the lu_table_template and power_lut_template groups, the
# kit's (spec char.template, char.constraint_template, char.mpw_template,
# char.power_template, char.passive_template).
proc yaqa::char::liberty::templates {} {
    set sl [join [yaqa::spec::get char.slews] ", "]
    set ld [join [yaqa::spec::get char.loads] ", "]
    set cs [join [yaqa::spec::get char.seq.constraint_slews] ", "]
    set L {}
    foreach {group key vars idx} [list \
        lu_table_template char.constraint_template {constrained_pin_transition related_pin_transition} [list $cs $cs] \
        power_lut_template char.power_template {input_transition_time total_output_net_capacitance} [list $sl $ld] \
        lu_table_template char.template {input_net_transition total_output_net_capacitance} [list $sl $ld] \
        lu_table_template char.mpw_template {constrained_pin_transition} [list $cs] \
        power_lut_template char.passive_template {input_transition_time} [list $sl]] {
        lappend L "  $group ([yaqa::spec::get $key]) \{"
        set k 1
        foreach v $vars { lappend L "    variable_$k : $v;"; incr k }
        set k 1
        foreach i $idx { lappend L "    index_$k (\"$i\");"; incr k }
        lappend L "  \}"
    }
    return $L
}

# table_text -- the lines of one table group KIND (see write), indented by IND.
proc yaqa::char::liberty::table_text {kind tab ind} {
    set L {}
    set tpl [dict get $tab template]
    lappend L "$ind$kind ($tpl) \{"
    foreach k {index_1 index_2} {
        if {[dict exists $tab $k] && [llength [dict get $tab $k]]} {
            lappend L "$ind  $k (\"[join [dict get $tab $k] {, }]\");"
        }
    }
    set rows [lmap row [dict get $tab values] {
        string cat {"} [join [lmap x $row {num $x}] ", "] {"}
    }]
    lappend L "$ind  values ( \\"
    lappend L "$ind    [join $rows ", \\\n$ind    "] \\"
    lappend L "$ind  );" "$ind\}"
    return $L
}

# scalar -- a scalar table of value X (the kit writes 'rise_power (scalar)'
# with value 0 for an edge whose energy another group holds).
proc yaqa::char::liberty::scalar {x} {
    return [dict create template scalar values [list [list $x]]]
}

# cell_text -- the lines of one cell group.
proc yaqa::char::liberty::cell_text {cell d} {
    set L {}
    lappend L "  cell ($cell) \{"
    lappend L "    area : [num [dict get $d area]];"
    lappend L "    cell_footprint : \"[dict get $d footprint]\";"
    lappend L "    cell_leakage_power : [num [dict get $d cell_leakage]];"
    dict for {w p} [dict get $d leakage] {
        lappend L "    leakage_power () \{" "      value : [num $p];" "      when : \"$w\";" "    \}"
    }
    dict for {pin attrs} [dict get $d pins] {
        lappend L "    pin ($pin) \{"
        dict for {k v} $attrs {
            if {$k in {direction function nextstate_type}} {
                lappend L "      $k : \"$v\";"
            } elseif {$k eq "clock"} {
                lappend L "      $k : $v;"
            } elseif {[string match *_range $k]} {
                lappend L "      $k ([num [lindex $v 0]], [num [lindex $v 1]]);"
            } else {
                lappend L "      $k : [num $v];"
            }
        }
        foreach arc [dict get $d arcs] {
            if {[dict get $arc to] ne $pin} continue
            lappend L "      timing () \{"
            lappend L "        related_pin : \"[dict get $arc from]\";"
            if {[dict exists $arc sdf_cond] && [dict get $arc sdf_cond] ne ""} {
                lappend L "        sdf_cond : \"[dict get $arc sdf_cond]\";"
            }
            if {[dict get $arc sense] ne ""} { lappend L "        timing_sense : [dict get $arc sense];" }
            lappend L "        timing_type : [dict get $arc type];"
            if {[dict exists $arc when] && [dict get $arc when] ne ""} {
                lappend L "        when : \"[dict get $arc when]\";"
            }
            dict for {kind tab} [dict get $arc tables] {
                lappend L {*}[table_text $kind $tab "        "]
            }
            lappend L "      \}"
        }
        if {[dict exists $d power]} {
            foreach pw [dict get $d power] {
                if {[dict get $pw pin] ne $pin} continue
                lappend L "      internal_power () \{"
                if {[dict get $pw related] ne ""} { lappend L "        related_pin : \"[dict get $pw related]\";" }
                if {[dict get $pw when] ne ""} { lappend L "        when : \"[dict get $pw when]\";" }
                dict for {kind tab} [dict get $pw tables] {
                    lappend L {*}[table_text $kind $tab "        "]
                }
                lappend L "      \}"
            }
        }
        lappend L "    \}"
    }
    if {[dict exists $d ff] && [dict size [dict get $d ff]]} {
        set ff [dict get $d ff]
        lappend L "    ff ([join [dict get $ff state] ,]) \{"
        foreach k {clear clear_preset_var1 clear_preset_var2 clocked_on next_state preset} {
            if {[dict exists $ff $k] && [dict get $ff $k] ne ""} {
                lappend L "      $k : \"[dict get $ff $k]\";"
            }
        }
        lappend L "    \}"
    }
    lappend L "  \}"
    return $L
}

# ---- reading -----------------------------------------------------------------

# tokens -- Liberty text as a list of {type text line}; type is one of
# word, string, or the punctuation character itself. Comments and
# backslash-newlines are dropped. An unterminated string or comment is bad input.
proc yaqa::char::liberty::tokens {text what} {
    set out {}
    set i 0
    set n [string length $text]
    set line 1
    while {$i < $n} {
        set ch [string index $text $i]
        if {$ch eq "\n"} { incr line; incr i; continue }
        if {[string is space $ch]} { incr i; continue }
        if {$ch eq "\\" && [string index $text [expr {$i+1}]] in [list "\n" "\r"]} {
            incr i; continue
        }
        if {[string range $text $i [expr {$i+1}]] eq "/*"} {
            set e [string first "*/" $text [expr {$i+2}]]
            if {$e < 0} { yaqa::util::fail "garbled Liberty $what line $line: unterminated comment" }
            incr line [regexp -all {\n} [string range $text $i $e]]
            set i [expr {$e + 2}]
            continue
        }
        if {$ch eq "\""} {
            set e [string first "\"" $text [expr {$i+1}]]
            if {$e < 0} { yaqa::util::fail "garbled Liberty $what line $line: unterminated string" }
            set s [string range $text [expr {$i+1}] [expr {$e-1}]]
            regsub -all {\\\n} $s "" s
            lappend out [list string $s $line]
            incr line [regexp -all {\n} [string range $text $i $e]]
            set i [expr {$e + 1}]
            continue
        }
        if {$ch in {( ) \{ \} : ; ,}} {
            lappend out [list $ch $ch $line]
            incr i
            continue
        }
        if {[regexp -start $i {\A[A-Za-z0-9_.+\-!&|\[\]'*^]+} $text w]} {
            lappend out [list word $w $line]
            incr i [string length $w]
            continue
        }
        yaqa::util::fail "garbled Liberty $what line $line: unexpected character '$ch'"
    }
    return $out
}

# parse -- Liberty text -> its library group (the tree), a statement; a
# statement is a dict, one of
#   {type attr name N value V line L}              name : value ;
#   {type complex name N args {..} line L}         name (a, b) ;
#   {type group name N args {..} body {..} line L} name (args) { ... }
# where body is the group's list of statements. The text must hold exactly
# one library group; garbled text is bad input (WHAT names it in messages).
proc yaqa::char::liberty::parse {text {what text}} {
    set toks [tokens $text $what]
    set pos 0
    set body [Statements $toks pos $what 0]
    if {[llength $body] != 1 || [dict get [lindex $body 0] type] ne "group"
        || [dict get [lindex $body 0] name] ne "library"} {
        yaqa::util::fail "garbled Liberty $what: expected one library group"
    }
    return [lindex $body 0]
}

# Statements -- parse statements up to '}' (nested) or the end (top level).
proc yaqa::char::liberty::Statements {toks posVar what nested} {
    upvar 1 $posVar pos
    set out {}
    while 1 {
        if {$pos >= [llength $toks]} {
            if {$nested} { yaqa::util::fail "garbled Liberty $what: missing '\}' at the end" }
            return $out
        }
        lassign [lindex $toks $pos] type txt line
        if {$type eq "\}"} {
            if {!$nested} { yaqa::util::fail "garbled Liberty $what line $line: unexpected '\}'" }
            incr pos
            return $out
        }
        if {$type ne "word"} { yaqa::util::fail "garbled Liberty $what line $line: expected a name, got '$txt'" }
        set name $txt
        incr pos
        lassign [lindex $toks $pos] type txt
        if {$type eq ":"} {
            incr pos
            lassign [lindex $toks $pos] vt value vline
            if {$vt ni {word string}} { yaqa::util::fail "garbled Liberty $what line $line: no value for '$name'" }
            incr pos
            lassign [lindex $toks $pos] type
            if {$type ne ";"} { yaqa::util::fail "garbled Liberty $what line $line: missing ';' after '$name'" }
            incr pos
            lappend out [dict create type attr name $name value $value line $line]
        } elseif {$type eq "("} {
            incr pos
            set args {}
            while 1 {
                lassign [lindex $toks $pos] type txt aline
                if {$type eq ")"} { incr pos; break }
                if {$type eq ","} { incr pos; continue }
                if {$type ni {word string}} { yaqa::util::fail "garbled Liberty $what line $line: bad argument list of '$name'" }
                lappend args $txt
                incr pos
            }
            lassign [lindex $toks $pos] type
            if {$type eq "\{"} {
                incr pos
                set b [Statements $toks pos $what 1]
                lappend out [dict create type group name $name args $args body $b line $line]
            } elseif {$type eq ";"} {
                incr pos
                lappend out [dict create type complex name $name args $args line $line]
            } else {
                yaqa::util::fail "garbled Liberty $what line $line: '$name (...)' is followed by neither '\{' nor ';'"
            }
        } else {
            yaqa::util::fail "garbled Liberty $what line $line: '$name' is followed by '$txt'"
        }
    }
}

# readfile -- parse a Liberty file (bad input if missing, empty or garbled).
proc yaqa::char::liberty::readfile {path} {
    return [parse [yaqa::util::slurp [yaqa::util::need_file $path "Liberty file"]] $path]
}

# numbers -- the numbers of a comma-separated string; bad input otherwise.
proc yaqa::char::liberty::numbers {s what} {
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} {
            yaqa::util::fail "garbled Liberty $what: '$x' is not a number"
        }
        lappend out $x
    }
    return $out
}

# Key -- the name of a statement within its parent: groups and complex
# attributes with their arguments; a group without arguments (timing,
# internal_power, leakage_power) by its related_pin, timing_type and when.
proc yaqa::char::liberty::Key {st} {
    set name [dict get $st name]
    if {[dict get $st type] eq "attr"} { return $name }
    set args [join [dict get $st args] ,]
    if {[dict get $st type] eq "group" && $args eq ""} {
        set parts {}
        foreach k {related_pin timing_type when} {
            foreach s [dict get $st body] {
                if {[dict get $s type] eq "attr" && [dict get $s name] eq $k} {
                    lappend parts "$k=[dict get $s value]"
                }
            }
        }
        return "$name\([join $parts ,])"
    }
    return "$name\($args)"
}

# figures -- every value of a parsed library as a dict NAME -> {value kind};
# NAME is the statement path (cell(yq_inv_1)/pin(Y)/timing(related_pin=A)/
# cell_rise/values[slew=0.0966,load=0.0234]). kind: 'time' for ns figures
# (the tables, max_transition), 'number' for other numbers, 'text' else.
proc yaqa::char::liberty::figures {tree} {
    set out {}
    Walk [dict get $tree body] "" out "library"
    return $out
}

# Walk -- collect the figures below one group (see figures): its simple
# attributes, its index and range values, each value of its table (Table),
# and those of the groups in it.
proc yaqa::char::liberty::Walk {body prefix outVar what} {
    upvar 1 $outVar out
    set timekind [regexp {/(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint)\([^/]*\)$} $prefix]
    set constraint [regexp {/(rise_constraint|fall_constraint)\([^/]*\)$} $prefix]
    lassign [expr {$constraint ? {constrained related} : {slew load}}] n1 n2
    foreach st $body {
        set key [Key $st]
        set path [expr {$prefix eq "" ? $key : "$prefix/$key"}]
        if {[dict exists $out $path]} {
            yaqa::util::fail "garbled Liberty $what line [dict get $st line]: '$path' given twice"
        }
        switch -- [dict get $st type] {
            group {
                Walk [dict get $st body] $path out $what
            }
            attr {
                set v [dict get $st value]
                if {[string is double -strict $v]} {
                    set kind [expr {[dict get $st name] in {max_transition default_max_transition} ? "time" : "number"}]
                    dict set out $path [list $v $kind]
                } else {
                    dict set out $path [list $v text]
                }
            }
            complex {
                set name [dict get $st name]
                if {$name eq "values"} {
                    set vk [expr {$timekind ? "time" : "number"}]
                    set tab [Table $body $what]
                    set i1 [dict get $tab index_1]
                    set i2 [dict get $tab index_2]
                    if {![llength $i1]} {
                        # a scalar table: one value
                        dict set out "$prefix/values" [list [lindex [dict get $tab values] 0 0] $vk]
                    } elseif {![llength $i2]} {
                        # a 1-D table: one row over index_1
                        foreach v [lindex [dict get $tab values] 0] s $i1 {
                            dict set out "$prefix/values\[$n1=$s\]" [list $v $vk]
                        }
                    } else {
                        foreach row [dict get $tab values] s $i1 {
                            foreach v $row c $i2 {
                                dict set out "$prefix/values\[$n1=$s,$n2=$c\]" [list $v $vk]
                            }
                        }
                    }
                } elseif {$name in {index_1 index_2} || [string match *_range $name]} {
                    set k 0
                    foreach v [numbers [join [dict get $st args] ,] $what] {
                        dict set out "$prefix/$name\[$k\]" [list $v number]
                        incr k
                    }
                } else {
                    dict set out $path [list [join [dict get $st args] ,] text]
                }
            }
        }
    }
}

# Table -- the table held by the statements BODY of a table group
# (cell_rise, rise_constraint, rise_power ...): a dict index_1, index_2
# (each {} where the group has none) and values, a list of rows of numbers:
# for a scalar table (no index_1) one row of one value, for a one-index
# table one row over index_1, else one row a value of index_1 over index_2.
# A number that is not one, a count of rows or values that does not match
# its index, or no values at all is bad input; WHAT names the library.
proc yaqa::char::liberty::Table {body what} {
    set out [dict create index_1 {} index_2 {}]
    set vst ""
    foreach st $body {
        if {[dict get $st type] ne "complex"} continue
        set n [dict get $st name]
        if {$n in {index_1 index_2}} {
            dict set out $n [numbers [join [dict get $st args] ,] $what]
        } elseif {$n eq "values"} {
            set vst $st
        }
    }
    if {$vst eq ""} { yaqa::util::fail "garbled Liberty $what: a table without values" }
    set line [dict get $vst line]
    set args [dict get $vst args]
    set i1 [dict get $out index_1]
    set i2 [dict get $out index_2]
    if {![llength $i1]} {
        set vals [numbers [join $args ,] $what]
        if {[llength $vals] != 1} {
            yaqa::util::fail "garbled Liberty $what line $line: [llength $vals] values in a table without index"
        }
        dict set out values [list $vals]
    } elseif {![llength $i2]} {
        set vals [numbers [join $args ,] $what]
        if {[llength $args] != 1 || [llength $vals] != [llength $i1]} {
            yaqa::util::fail "garbled Liberty $what line $line: [llength $vals] values for [llength $i1] index_1 values"
        }
        dict set out values [list $vals]
    } else {
        if {[llength $args] != [llength $i1]} {
            yaqa::util::fail "garbled Liberty $what line $line: [llength $args] rows for [llength $i1] index_1 values"
        }
        set rows {}
        foreach row $args {
            set vals [numbers $row $what]
            if {[llength $vals] != [llength $i2]} {
                yaqa::util::fail "garbled Liberty $what line $line: [llength $vals] values for [llength $i2] index_2 values"
            }
            lappend rows $vals
        }
        dict set out values $rows
    }
    return $out
}

# groups -- every group NAME(args) in BODY (a statement list: a group's
# body, e.g. [dict get $tree body]) whose arguments, joined with commas,
# match the glob PATTERN, in the file's order.
proc yaqa::char::liberty::groups {body name {pattern *}} {
    set out {}
    foreach st $body {
        if {[dict get $st type] eq "group" && [dict get $st name] eq $name
            && [string match $pattern [join [dict get $st args] ,]]} {
            lappend out $st
        }
    }
    return $out
}

# group -- the first of groups: the group's statement, or "" if there is
# none.
proc yaqa::char::liberty::group {body name {pattern *}} {
    return [lindex [groups $body $name $pattern] 0]
}

# attr -- the value of the first simple attribute NAME in BODY (a statement
# list), quotes removed; "" if there is none.
proc yaqa::char::liberty::attr {body name} {
    foreach st $body {
        if {[dict get $st type] eq "attr" && [dict get $st name] eq $name} {
            return [dict get $st value]
        }
    }
    return ""
}

# pingroups -- every group GNAME (timing, internal_power ...) of every pin
# of CELL in a parsed library, in the file's order: a list of {pin group}
# (the pin's name and the group's statement); bad input if the library
# lacks the cell. The one walk from a cell to its arcs.
proc yaqa::char::liberty::pingroups {tree cell gname} {
    set c [group [dict get $tree body] cell $cell]
    if {$c eq ""} { yaqa::util::fail "Liberty library [join [dict get $tree args]] has no cell $cell" }
    set out {}
    foreach p [groups [dict get $c body] pin] {
        foreach g [groups [dict get $p body] $gname] {
            lappend out [list [lindex [dict get $p args] 0] $g]
        }
    }
    return $out
}

# table -- one NLDM table of a parsed library: dict {sense index_1 index_2
# values} (values a list of rows). KIND is cell_rise, cell_fall,
# rise_transition or fall_transition of the GROUP timing (or rise_power or
# fall_power of the group internal_power) of pin TO related to pin FROM:
# the default group's (the one without 'when'), else the first state
# group's that has one; bad input if the library lacks it or it has not
# two indices.
proc yaqa::char::liberty::table {tree cell from to kind {gname timing}} {
    set what "library [join [dict get $tree args]]"
    set c [group [dict get $tree body] cell $cell]
    if {$c eq ""} { yaqa::util::fail "Liberty $what has no cell $cell" }
    if {[group [dict get $c body] pin $to] eq ""} { yaqa::util::fail "Liberty $what: cell $cell has no pin $to" }
    # the default group (no when) first, then the state groups in order
    set cands {}
    set states {}
    foreach pg [pingroups $tree $cell $gname] {
        lassign $pg pin t
        if {$pin ne $to || [attr [dict get $t body] related_pin] ne $from} continue
        if {[attr [dict get $t body] when] eq ""} { lappend cands $t } else { lappend states $t }
    }
    foreach t [concat $cands $states] {
        set tab [gtable [dict get $t body] $kind $what]
        if {$tab eq ""} continue
        foreach k {index_1 index_2} {
            if {![llength [dict get $tab $k]]} { yaqa::util::fail "Liberty $what: $cell $from->$to $kind has no $k" }
        }
        return [dict merge [dict create sense [attr [dict get $t body] timing_sense]] $tab]
    }
    yaqa::util::fail "Liberty $what: cell $cell has no $kind table for $from->$to"
}

# timings -- every timing group of CELL in a parsed library, in the
# file's order: a list of dicts {pin related type sense body}, type
# "combinational" where the group names none; bad input if the library
# lacks the cell.
proc yaqa::char::liberty::timings {tree cell} {
    set out {}
    foreach pg [pingroups $tree $cell timing] {
        lassign $pg pin t
        set b [dict get $t body]
        set type [attr $b timing_type]
        if {$type eq ""} { set type combinational }
        lappend out [dict create pin $pin related [attr $b related_pin] type $type sense [attr $b timing_sense] body $b]
    }
    return $out
}

# gtable -- the table KIND (cell_rise, rise_constraint ...) of one timing
# group's BODY (from timings or pingroups) as Table gives it: a dict
# {index_1 index_2 values}, index_2 {} for a one-index table; "" when the
# group has no such table. A table without index_1 is bad input. WHAT
# names the group in messages.
proc yaqa::char::liberty::gtable {body kind what} {
    set g [group $body $kind]
    if {$g eq ""} { return "" }
    set out [Table [dict get $g body] $what]
    if {![llength [dict get $out index_1]]} { yaqa::util::fail "Liberty $what: $kind has no index_1" }
    return $out
}

# Bracket -- the index i such that axis[i] <= x <= axis[i+1], and the
# fraction of the way; outside the axis is an error (no extrapolation).
proc yaqa::char::liberty::Bracket {axis x} {
    set n [llength $axis]
    if {$x < [lindex $axis 0] || $x > [lindex $axis end]} {
        error "value $x lies outside the table axis [lindex $axis 0] .. [lindex $axis end]"
    }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $axis [expr {$i+1}]]} break
    }
    set a [lindex $axis $i]
    set b [lindex $axis [expr {$i+1}]]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}

# interp -- bilinear interpolation of a table (from 'table') at slew, load.
proc yaqa::char::liberty::interp {tab slew load} {
    lassign [Bracket [dict get $tab index_1] $slew] i u
    lassign [Bracket [dict get $tab index_2] $load] j v
    set V [dict get $tab values]
    set a [lindex $V $i $j]
    set b [lindex $V $i [expr {$j+1}]]
    set c [lindex $V [expr {$i+1}] $j]
    set d [lindex $V [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$u)*(1-$v)*$a + (1-$u)*$v*$b + $u*(1-$v)*$c + $u*$v*$d}]
}

# at -- the table value at a grid point (exact index values), or an error;
# a one-index table (index_2 empty) is read at SLEW alone.
proc yaqa::char::liberty::at {tab slew load} {
    set i [lsearch -real [dict get $tab index_1] $slew]
    if {![dict exists $tab index_2] || ![llength [dict get $tab index_2]]} {
        if {$i < 0} { error "$slew is not a point of the table's index_1" }
        return [lindex [dict get $tab values] 0 $i]
    }
    set j [lsearch -real [dict get $tab index_2] $load]
    if {$i < 0 || $j < 0} { error "slew $slew, load $load is not a table point" }
    return [lindex [dict get $tab values] $i $j]
}

# compare -- committed figures against regenerated ones (both from
# 'figures'). Numbers pass within REL of the regenerated value, times also
# within ABS (ns); text must be equal; a figure on one side only fails.
# Returns a list of {name ok committed regenerated error-text} and the worst
# relative error as {name error}.
proc yaqa::char::liberty::compare {committed regen rel abs} {
    set rows {}
    set names [lsort -unique [concat [dict keys $committed] [dict keys $regen]]]
    foreach n $names {
        if {![dict exists $committed $n]} {
            lappend rows [list $n 0 - [lindex [dict get $regen $n] 0] "missing from the committed file"]
            continue
        }
        if {![dict exists $regen $n]} {
            lappend rows [list $n 0 [lindex [dict get $committed $n] 0] - "not in the regenerated file"]
            continue
        }
        lassign [dict get $committed $n] cv ck
        lassign [dict get $regen $n] rv rk
        if {$ck eq "text" || $rk eq "text"} {
            set ok [expr {$cv eq $rv}]
            lappend rows [list $n $ok $cv $rv [expr {$ok ? "equal" : "differs"}]]
            continue
        }
        lassign [within $cv $rv $rel [expr {$ck eq "time" ? $abs : 0}] $ck] ok err
        lappend rows [list $n $ok $cv $rv $err]
    }
    return $rows
}

# within -- {ok text}: is committed C within REL (relative to the
# regenerated R) or ABS (ns) of R? KIND time reports the difference in ps.
proc yaqa::char::liberty::within {c r rel abs {kind time}} {
    set d [expr {abs($c - $r)}]
    set relerr [expr {$r == 0 ? ($d == 0 ? 0.0 : Inf) : $d / abs($r)}]
    set ok [expr {$d <= $abs || $relerr <= $rel}]
    if {$kind eq "time"} {
        return [list $ok [format "%.3g %%, %.3g ps" [expr {100 * $relerr}] [expr {1000 * $d}]]]
    }
    return [list $ok [format "%.3g %%" [expr {100 * $relerr}]]]
}

# worst -- of compare's rows, the one with the greatest relative error
# (a failing row before any passing one).
proc yaqa::char::liberty::worst {rows} {
    set best ""
    set bestkey {-1 -1}
    foreach r $rows {
        lassign $r n ok c v
        if {[string is double -strict $c] && [string is double -strict $v]} {
            set e [expr {$v == 0 ? ($c == 0 ? 0.0 : 1e300) : abs($c - $v) / abs($v)}]
        } else {
            set e [expr {$ok ? 0.0 : 1e300}]
        }
        set key [list [expr {!$ok}] $e]
        if {[lindex $key 0] > [lindex $bestkey 0]
            || ([lindex $key 0] == [lindex $bestkey 0] && $e > [lindex $bestkey 1])} {
            set best $r
            set bestkey $key
        }
    }
    return $best
}
