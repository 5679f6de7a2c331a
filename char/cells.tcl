# cells.tcl -- yaqa::char::cells: the cells the characterizer knows, as
# records. A yq cell's description comes from the specification
# (spec/char.spec: char.cells, char.CELL.*), its netlist (extracted, with
# parasitics) and area from the views yaqa::build makes of its layout; a
# kit cell's from the kit's Liberty and CDL (yaqa::char::kit).
#
#   corners     the corner records named by --corner
#   names       the characterized yq cells (char.cells)
#   model_path  a yq cell's committed Verilog model
#   views       a yq cell's built views (pex, lef)
#   area        a cell's area from its LEF
#   describe    a yq cell's description (pins, functions, ff, arcs)
#   record      describe with the built netlist and area: what the
#               characterizer runs on
#   kit_record  the same record of a kit cell

namespace eval yaqa::char::cells {}

# corners -- the corner records named by --corner (a name or 'all').
proc yaqa::char::cells::corners {name} {
    if {$name eq "all"} {
        return [lmap c [yaqa::spec::get corner.names] {yaqa::spec::corner $c}]
    }
    return [list [yaqa::spec::corner $name]]
}

# model_path -- the committed Verilog model of a cell.
proc yaqa::char::cells::model_path {cell} {
    return [file join [yaqa::util::cell_dir $cell] $cell.v]
}

# names -- the characterized cells (spec char.cells), each a known cell
# with its pins, function and arcs in the specification.
proc yaqa::char::cells::names {} {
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
proc yaqa::char::cells::views {cell} {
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
proc yaqa::char::cells::area {lef cell} {
    package require yaqa::lef
    lassign [dict get [yaqa::lef::macro [yaqa::lef::readfile $lef] $cell $lef] size] w h
    return [expr {$w * $h}]
}

# describe -- the description of yq cell CELL from the specification, as
# every stage reads it (the characterizer, the Verilog writer and the
# post-extraction checks): a dict name, inputs, outputs, functions {out
# function}, ff (char.CELL.ff, in the form yaqa::char::kit::describe gives a
# kit cell's ff group; {} for a combinational cell), arcs {{in out} ...} and
# footprint.
proc yaqa::char::cells::describe {cell} {
    set ff {}
    if {"char.$cell.ff" in [yaqa::spec::names char.$cell.*]} { set ff [yaqa::spec::get char.$cell.ff] }
    return [dict create name $cell \
                inputs [yaqa::spec::get char.$cell.inputs] outputs [yaqa::spec::get char.$cell.outputs] \
                functions [yaqa::spec::get char.$cell.function] ff $ff \
                arcs [yaqa::spec::get char.$cell.arcs] footprint [yaqa::spec::get char.$cell.footprint]]
}

# record -- the characterizer's description of yq cell CELL (describe)
# with its built VIEWS: the keys of describe and netlist (the extracted
# netlist with parasitics), area (from the LEF) and source (what the
# netlist is).
proc yaqa::char::cells::record {cell views} {
    return [dict merge [describe $cell] [dict create netlist [dict get $views pex] \
                area [area [dict get $views lef] $cell] \
                source "the extracted netlist with parasitics (yaqa build)"]]
}

# kit_record -- the description of kit cell NAME (yaqa::char::kit::describe:
# its logic from the kit's Liberty at CORNER) with its netlist from the
# kit's CDL written into DIR; a combinational cell's arcs are every input
# its output's function reads, in input order.
proc yaqa::char::cells::kit_record {name corner dir} {
    set d [yaqa::char::kit::describe $name $corner]
    set arcs {}
    if {![dict size [dict get $d ff]]} {
        foreach o [dict get $d outputs] {
            set vars [yaqa::char::logic::vars [yaqa::char::logic::parse [dict get $d functions $o]]]
            foreach i [dict get $d inputs] {
                if {$i in $vars} { lappend arcs [list $i $o] }
            }
        }
    }
    return [dict create name $name netlist [yaqa::char::kit::netlist $name $dir] \
                inputs [dict get $d inputs] outputs [dict get $d outputs] functions [dict get $d functions] \
                ff [dict get $d ff] arcs $arcs area [dict get $d area] footprint [dict get $d footprint] \
                source [dict get $d source]]
}
