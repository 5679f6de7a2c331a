# verilog.tcl -- yaqa::char::verilog: each cell's Verilog model, in the
# kit's style (sg13g2_stdcell.v: gate primitives and a specify block with
# edge-sensitive paths and timing checks), written from the cell's
# description (yaqa::char::describe: its function, or its ff group) and
# one Liberty file; and the reading of a model's specify block back for
# the check.
#
#   expected  the specify statements a Liberty file gives a cell: one path
#             an edge of each timing group's related pin as its timing_type
#             says (combinational: posedge and negedge; rising_edge: posedge;
#             clear, preset: the asserting edge), with its delays at the
#             stated point; $setuphold, $recrem and $width from its
#             constraint groups, with their limits at the timing checks' point
#   write     the model text: the function as gate primitives, or the ff
#             group as an always block on the clock edge (and the
#             asynchronous pins), then the specify block of 'expected'
#   specify   a model file's specify block, read back as statements
#
# Both Icarus Verilog and Yosys's read_verilog read the models (see
# README, "Characterization notes"): a negative path polarity is written
# as none (":"), because Yosys's read_verilog without -specify takes "-:"
# for an indexed part-select; and the timing checks carry a notifier and
# no delayed signals (empty arguments stop Yosys's read_verilog).

namespace eval yaqa::char::verilog {
    # the number pattern of a specify value
    variable num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

# delays -- the specify delays of a cell's combinational arc from a parsed
# Liberty library at the stated point: dict {rise R fall F slew S load C
# sense X}, R and F written exactly as the Liberty writes them.
proc yaqa::char::verilog::delays {tree cell from to} {
    set slew [yaqa::spec::num char.point.slew]
    set load [yaqa::spec::num char.point.load]
    set out [dict create slew $slew load $load]
    foreach {k kind} {rise cell_rise fall cell_fall} {
        set tab [yaqa::char::liberty::table $tree $cell $from $to $kind]
        if {[catch {yaqa::char::liberty::at $tab $slew $load} v]} {
            yaqa::util::fail "Liberty table $cell $from->$to $kind: $v"
        }
        dict set out $k $v
        dict set out sense [dict get $tab sense]
    }
    return $out
}

# Value -- the value of table KIND of a timing group G (from
# yaqa::char::liberty::timings) of CELL at index values X1 and X2 (X2
# unused for a one-index table): {value found}, found 0 when the group has
# no such table. A table without that point is bad input.
proc yaqa::char::verilog::Value {cell g kind x1 x2} {
    set what "$cell pin [dict get $g pin] [dict get $g type] ([dict get $g related])"
    set tab [yaqa::char::liberty::gtable [dict get $g body] $kind $what]
    if {$tab eq ""} { return {"" 0} }
    if {[catch {yaqa::char::liberty::at $tab $x1 $x2} v]} {
        yaqa::util::fail "Liberty table $what $kind: $v"
    }
    return [list $v 1]
}

# Stmt -- one expected specify statement: a dict {key name text values
# from}: KEY identifies it (kind, edges, pins), NAME is its name in the
# check's report, TEXT its Verilog line, VALUES its numbers in order, FROM
# the Liberty figures they were read from.
proc yaqa::char::verilog::Stmt {key name text values from} {
    return [dict create key $key name $name text $text values $values from $from]
}

# Edge -- posedge or negedge for a rise or fall.
proc yaqa::char::verilog::Edge {dir} {
    return [dict get {rise posedge fall negedge} $dir]
}

# Pathtext -- the text of a path from EDGE FROM to TO with data source
# SRC and polarity POL (+ or ""), delays VALUES (one or two).
proc yaqa::char::verilog::Pathtext {edge from to pol src values} {
    return "($edge $from => ($to $pol: $src)) = ([join $values {, }]);"
}

# Polarity -- the path polarity ("+" or "") of output O of flip-flop roles R
# clocked from its data pin P: positive when the output follows P (a
# negative one is written as none, see the file's head).
proc yaqa::char::verilog::Polarity {desc r o p} {
    set side [yaqa::char::logic::side [dict get $desc ff next_state] $p [dict get $r data]]
    set lo [yaqa::char::logic::value [dict get $r next] [dict replace $side $p 0]]
    set hi [yaqa::char::logic::value [dict get $r next] [dict replace $side $p 1]]
    set follows [expr {($hi > $lo) == [dict get $r outs $o]}]
    return [expr {$follows ? "+" : ""}]
}

# expected -- the specify statements of cell DESC (yaqa::char::cells::describe,
# or a kit cell's description) from the parsed Liberty TREE, in the
# order of the file's timing groups: see the file's head. Delays are
# cell_rise and cell_fall at char.point.slew and char.point.load; a
# timing check's limits are its constraint tables at
# char.point.constraint_slew for both pins. A timing type this writer does
# not know, or a setup (recovery) without its hold (removal), is bad input.
proc yaqa::char::verilog::expected {tree desc} {
    set cell [dict get $desc name]
    set slew [yaqa::spec::num char.point.slew]
    set load [yaqa::spec::num char.point.load]
    set cs [yaqa::spec::num char.point.constraint_slew]
    set ff [dict get $desc ff]
    set r {}
    if {[dict size $ff]} { set r [yaqa::char::seq::roles $desc] }
    set out {}
    set pairs {}
    foreach g [yaqa::char::liberty::timings $tree $cell] {
        dict with g {}
        set where "$cell pin $pin [dict get $g type] (related $related)"
        switch -glob -- $type {
            combinational - rising_edge - falling_edge {
                set vals {}
                set from {}
                foreach kind {cell_rise cell_fall} {
                    lassign [Value $cell $g $kind $slew $load] v found
                    if {!$found} { yaqa::util::fail "Liberty $where has no $kind" }
                    lappend vals $v
                    lappend from "$kind at slew $slew ns, load $load pF"
                }
                if {$type eq "combinational"} {
                    set edges {posedge negedge}
                    set pol ""
                    set src $related
                } else {
                    if {![dict size $ff]} { yaqa::util::fail "Liberty $where: an edge arc of a cell without an ff group" }
                    set edges [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    set src [lindex [dict get $r data] 0]
                    set pol [Polarity $desc $r $pin $src]
                }
                foreach edge $edges {
                    lappend out [Stmt [list path $edge $related $pin] "($edge $related => $pin)" \
                                     [Pathtext $edge $related $pin $pol $src $vals] $vals [join $from {; }]]
                }
            }
            clear - preset {
                if {![dict size $ff] || ![dict exists $r async $related]} {
                    yaqa::util::fail "Liberty $where: $related is not an asynchronous pin of the ff group"
                }
                set edge [expr {[dict get $r async $related assert] ? "posedge" : "negedge"}]
                set to [yaqa::char::seq::outval $r $pin [dict get $r async $related to]]
                set kind [expr {$to ? "cell_rise" : "cell_fall"}]
                lassign [Value $cell $g $kind $slew $load] v found
                if {!$found} { yaqa::util::fail "Liberty $where has no $kind" }
                lappend out [Stmt [list path $edge $related $pin] "($edge $related => $pin)" \
                                 [Pathtext $edge $related $pin "" "1'b$to" [list $v]] [list $v] \
                                 "$kind at slew $slew ns, load $load pF"]
            }
            setup_* - hold_* - recovery_* - removal_* {
                regexp {^([a-z]+)_(rising|falling)$} $type -> kind cedge
                dict set pairs [list $pin $related $cedge] $kind $g
            }
            min_pulse_width {
                foreach dir {rise fall} {
                    lassign [Value $cell $g ${dir}_constraint $cs $cs] v found
                    if {!$found} continue
                    set edge [Edge $dir]
                    lappend out [Stmt [list width $edge $pin] "\$width($edge $pin)" \
                                     "\$width ($edge $pin, $v, 0, notifier);" [list $v] \
                                     "min_pulse_width ${dir}_constraint at slew $cs ns"]
                }
            }
            default {
                yaqa::util::fail "Liberty $where: timing_type $type is not one the Verilog writer knows"
            }
        }
    }
    # the constraint pairs: setup with hold, recovery with removal
    dict for {k kinds} $pairs {
        lassign $k pin related cedge
        set redge [expr {$cedge eq "rising" ? "posedge" : "negedge"}]
        set found 0
        foreach {a b task} {setup hold setuphold recovery removal recrem} {
            if {![dict exists $kinds $a] && ![dict exists $kinds $b]} continue
            if {![dict exists $kinds $a] || ![dict exists $kinds $b]} {
                yaqa::util::fail "Liberty $cell pin $pin: ${a}_$cedge and ${b}_$cedge (related $related) come in pairs for \$$task; one is missing"
            }
            foreach dir {rise fall} {
                lassign [Value $cell [dict get $kinds $a] ${dir}_constraint $cs $cs] va fa
                lassign [Value $cell [dict get $kinds $b] ${dir}_constraint $cs $cs] vb fb
                if {!$fa && !$fb} continue
                if {!$fa || !$fb} {
                    yaqa::util::fail "Liberty $cell pin $pin: ${a}_$cedge and ${b}_$cedge (related $related) differ in their ${dir}_constraint tables"
                }
                set pedge [Edge $dir]
                if {$task eq "setuphold"} {
                    set args "$redge $related, $pedge $pin"
                    set key [list setuphold $redge $related $pedge $pin]
                } else {
                    set args "$pedge $pin, $redge $related"
                    set key [list recrem $pedge $pin $redge $related]
                }
                lappend out [Stmt $key "\$$task\($args\)" "\$$task ($args, $va, $vb, notifier);" [list $va $vb] \
                                 "${a}_$cedge and ${b}_$cedge ${dir}_constraint at slews $cs, $cs ns"]
            }
        }
    }
    return $out
}

# write -- the Verilog model text of cell DESC (yaqa::char::cells::describe) from
# a parsed Liberty library TREE (LIBFILE names it in the header comment):
# the function as gate primitives (yaqa::char::logic::primitives), or
# the ff group (Function), then the specify block of 'expected'.
proc yaqa::char::verilog::write {tree desc libfile} {
    set cell [dict get $desc name]
    set ins [dict get $desc inputs]
    set outs [dict get $desc outputs]
    set slew [yaqa::spec::num char.point.slew]
    set load [yaqa::spec::num char.point.load]
    set stmts [expected $tree $desc]
    set checks [llength [lsearch -all -inline -regexp [lmap s $stmts {lindex [dict get $s key] 0}] {^(setuphold|recrem|width)$}]]
    set L {}
    lappend L "// $cell -- Verilog model of a yaqa cell (function and timing)."
    lappend L "// Written by 'yaqa char verilog' from $libfile: each specify"
    lappend L "// path's (rise, fall) delays are cell_rise and cell_fall of its Liberty arc"
    lappend L "// at input slew $slew ns, load $load pF (spec values char.point.slew, char.point.load)."
    if {$checks} {
        set cs [yaqa::spec::get char.point.constraint_slew]
        lappend L "// Each timing check's limits are its Liberty constraint tables at constrained"
        lappend L "// and related pin slew $cs ns (spec char.point.constraint_slew); a violation"
        lappend L "// toggles the notifier, which makes the state unknown."
    }
    lappend L "// Do not edit: 'yaqa char check' compares these delays with the Liberty file."
    lappend L "`timescale 1ns/1ps" "`celldefine"
    lappend L "module $cell ([join [concat $outs $ins] {, }]);" ""
    lappend L "\toutput [join $outs {, }];" "\tinput [join $ins {, }];" ""
    if {$checks} { lappend L "\treg notifier;" "" }
    lappend L "\t// Function" ""
    if {[dict size [dict get $desc ff]]} {
        lappend L {*}[Function $desc $checks]
    } else {
        set wires {}
        set gates {}
        foreach o $outs {
            # each output's internal wires numbered on from the last output's
            lassign [yaqa::char::logic::primitives [dict get $desc functions $o] $o [llength $wires]] w g
            lappend wires {*}$w
            lappend gates {*}$g
        }
        if {[llength $wires]} {
            lappend L "\twire [join $wires {, }];" ""
        }
        foreach g $gates { lappend L "\t$g" }
    }
    lappend L "" "\t// Timing" "" "\tspecify"
    foreach s $stmts { lappend L "\t\t[dict get $s text]" }
    lappend L "\tendspecify" "" "endmodule" "`endcelldefine"
    return "[join $L \n]\n"
}

# Function -- the lines of a flip-flop's function from its ff group: the
# state IQ a reg that takes next_state on the clock's edge (clear and
# preset, when the group has them, first, on their asserting edges), IQN
# its inverse, each output its function of the two; with NOTIFIER, a
# timing violation makes IQ unknown.
proc yaqa::char::verilog::Function {desc notifier} {
    set ff [dict get $desc ff]
    set r [yaqa::char::seq::roles $desc]
    lassign [dict get $ff state] iq iqn
    set ck [dict get $r clock]
    set ev [list "[expr {[dict get $r edge] eq "rise" ? "posedge" : "negedge"}] $ck"]
    set body {}
    foreach kind {clear preset} {
        dict for {p a} [dict get $r async] {
            if {[dict get $a kind] ne $kind} continue
            lappend ev "[expr {[dict get $a assert] ? "posedge" : "negedge"}] $p"
            lappend body "if ([yaqa::char::logic::verilog_expr [dict get $ff $kind]]) $iq <= 1'b[dict get $a to];"
        }
    }
    lappend body "$iq <= [yaqa::char::logic::verilog_expr [dict get $ff next_state]];"
    set L {}
    set attrs [lmap k {clocked_on next_state clear preset} {
        if {![dict exists $ff $k] || [dict get $ff $k] eq ""} continue
        string cat "$k \"" [dict get $ff $k] "\""
    }]
    lappend L "\t// the ff group ($iq, $iqn): [join $attrs {, }]"
    lappend L "\treg $iq;" "\twire $iqn;" ""
    lappend L "\talways @([join $ev { or }])"
    lappend L "\t\t[join $body "\n\t\telse "]"
    if {$notifier} { lappend L "\talways @(notifier) $iq <= 1'bx;" }
    lappend L "\tnot ($iqn, $iq);"
    set wires {}
    set gates {}
    foreach o [dict get $desc outputs] {
        lassign [yaqa::char::logic::primitives [dict get $desc functions $o] $o [llength $wires]] w g
        lappend wires {*}$w
        lappend gates {*}$g
    }
    if {[llength $wires]} { lappend L "\twire [join $wires {, }];" }
    foreach g $gates { lappend L "\t$g" }
    return $L
}

# specify -- the specify statements of a Verilog model file: a list of
# dicts {key name text values}, as 'expected' makes them (key and name
# from the statement's edges and pins; a path's data source and polarity
# and a timing check's notifier are kept in its text). A model without a
# module CELL, without a specify block, or with a line it cannot read is
# bad input.
proc yaqa::char::verilog::specify {path cell} {
    variable num
    set text [yaqa::util::slurp [yaqa::util::need_file $path "Verilog model"]]
    if {![regexp "module\\s+$cell\\s*\\(" $text]} {
        yaqa::util::fail "Verilog model $path has no module $cell"
    }
    set lines [lmap l [split $text \n] {string trim $l}]
    set a [lsearch -exact $lines specify]
    set b [lsearch -exact $lines endspecify]
    if {$a < 0 || $b < $a} {
        yaqa::util::fail "Verilog model $path has no specify block"
    }
    set out {}
    foreach line [lrange $lines $a+1 $b-1] {
        if {$line eq "" || [string match //* $line]} continue
        if {[regexp "^\\((posedge|negedge)\\s+(\\w+)\\s*=>\\s*\\((\\w+)\\s*(\\+?)\\s*:\\s*(\\w+|1'b\[01\])\\)\\)\\s*=\\s*\\(\\s*($num)\\s*(?:,\\s*($num)\\s*)?\\)\\s*;$" \
                 $line -> edge from to pol src r f]} {
            set vals [expr {$f eq "" ? [list $r] : [list $r $f]}]
            lappend out [Stmt [list path $edge $from $to] "($edge $from => $to)" $line $vals ""]
        } elseif {[regexp "^\\\$(setuphold|recrem)\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*($num)\\s*,\\s*($num)\\s*,\\s*notifier\\s*\\)\\s*;$" \
                       $line -> task e1 p1 e2 p2 v1 v2]} {
            lappend out [Stmt [list $task $e1 $p1 $e2 $p2] "\$$task\($e1 $p1, $e2 $p2\)" $line [list $v1 $v2] ""]
        } elseif {[regexp "^\\\$width\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*($num)\\s*,\\s*0\\s*,\\s*notifier\\s*\\)\\s*;$" \
                       $line -> e1 p1 v1]} {
            lappend out [Stmt [list width $e1 $p1] "\$width($e1 $p1)" $line [list $v1] ""]
        } else {
            yaqa::util::fail "Verilog model $path: cannot read specify line '$line'"
        }
    }
    if {![llength $out]} {
        yaqa::util::fail "Verilog model $path: empty specify block"
    }
    return $out
}
