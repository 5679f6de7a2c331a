# verilog.tcl -- yaqa::char::verilog: each cell's Verilog model, in the
# kit's style (sg13g2_stdcell.v: gate primitives and a specify block with
# edge-sensitive paths), its specify delays taken from one Liberty table
# point; and the reading of those delays back for the check.

namespace eval yaqa::char::verilog {}

# delays -- the specify delays of a cell's arc from a parsed Liberty library
# at the stated table point: dict {rise R fall F slew S load C sense X},
# R and F written exactly as the Liberty writes them.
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

# write -- the Verilog model text of CELL from a parsed Liberty library
# (LIBFILE names it in the header comment): its function as gate primitives
# (yaqa::char::logic::primitives, from spec char.CELL.function), and one
# posedge and one negedge specify path for every arc of char.CELL.arcs.
proc yaqa::char::verilog::write {tree cell libfile} {
    set ins [yaqa::spec::get char.$cell.inputs]
    set outs [yaqa::spec::get char.$cell.outputs]
    set fn [yaqa::spec::get char.$cell.function]
    set slew [yaqa::spec::num char.point.slew]
    set load [yaqa::spec::num char.point.load]
    set wires {}
    set gates {}
    foreach o $outs {
        # each output's internal wires numbered on from the last output's
        lassign [yaqa::char::logic::primitives [dict get $fn $o] $o [llength $wires]] w g
        lappend wires {*}$w
        lappend gates {*}$g
    }
    set L {}
    lappend L "// $cell -- Verilog model of a yaqa cell (function and timing)."
    lappend L "// Written by 'yaqa char verilog' from $libfile: each specify"
    lappend L "// path's (rise, fall) delays are cell_rise and cell_fall of its Liberty arc"
    lappend L "// at input slew $slew ns, load $load pF (spec values char.point.slew, char.point.load)."
    lappend L "// Do not edit: 'yaqa char check' compares these delays with the Liberty file."
    lappend L "`timescale 1ns/1ps" "`celldefine"
    lappend L "module $cell ([join [concat $outs $ins] {, }]);" ""
    lappend L "\toutput [join $outs {, }];" "\tinput [join $ins {, }];" ""
    lappend L "\t// Function" ""
    if {[llength $wires]} {
        lappend L "\twire [join $wires {, }];" ""
    }
    foreach g $gates { lappend L "\t$g" }
    lappend L "" "\t// Timing" "" "\tspecify"
    foreach arc [yaqa::spec::get char.$cell.arcs] {
        lassign $arc from to
        set d [delays $tree $cell $from $to]
        foreach edge {posedge negedge} {
            lappend L "\t\t($edge $from => ($to : $from)) = ([dict get $d rise], [dict get $d fall]);"
        }
    }
    lappend L "\tendspecify" "" "endmodule" "`endcelldefine"
    return "[join $L \n]\n"
}

# specify -- the specify paths of a Verilog model file: a list of
# {edge from to rise fall}. A model without a module CELL, without a
# specify block, or with a path line it cannot read is bad input.
proc yaqa::char::verilog::specify {path cell} {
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
        set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^\\((posedge|negedge)\\s+(\\w+)\\s*=>\\s*\\((\\w+)\\s*:\\s*\\w+\\)\\)\\s*=\\s*\\(\\s*($num)\\s*,\\s*($num)\\s*\\)\\s*;$" \
                  $line -> edge from to r f]} {
            yaqa::util::fail "Verilog model $path: cannot read specify line '$line'"
        }
        lappend out [list $edge $from $to $r $f]
    }
    if {![llength $out]} {
        yaqa::util::fail "Verilog model $path: empty specify block"
    }
    return $out
}
