# xor.tcl -- 'yaqa xor': no yq cell equal to a kit cell (yaqa brief, section 8.7).
#
#   yaqa xor CELL|DIR ...
#   yaqa xor --gds FILE --top NAME
#
# Each yq cell is built once in the run (yaqa::build::views) and its GDS is compared by
# checks/xor.py (klayout.db) with every cell of sg13g2_stdcell's GDS, read
# where the kit installs it (spec kit.stdcell_gds): an XOR of the layers
# xor.layers (Activ, GatPoly, Metal1) after aligning the prBoundary corners,
# in each orientation of xor.orients. A cell whose XOR is empty on every layer
# in some orientation is equal to that kit cell: the check fails. The report
# names the closest kit cell and its XOR area. The second form compares a
# given GDS and top cell (the tests make theirs at test time).

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package provide yaqa::xor 0.1

namespace eval yaqa::xor {}

# usage -- the help text.
proc yaqa::xor::usage {} {
    return [join {
        "usage: yaqa xor CELL|DIR ...              build each yq cell and XOR it against every kit cell"
        "       yaqa xor --gds FILE --top NAME     XOR a given GDS's cell against every kit cell"
        "  layers: spec xor.layers (Activ, GatPoly, Metal1); orientations: spec xor.orients;"
        "  origins aligned on the prBoundary's lower-left corner (spec qa.prboundary)."
        "  kit GDS: \$PDK_ROOT/<kit.name>/<kit.stdcell_gds>. A cell equal on every layer to a kit cell fails."
        "  exit 0 no cell equal to a kit cell, 1 a cell equal (or the comparison failed), 2 bad input"
    } \n]
}


# compare -- run xor.py on GDS (top cell TOP) in folder DIR. Returns a dict:
# ok (1: no kit cell equal), equal (list of {kitcell orient}), closest
# ({kitcell orient area layer-areas}), compared (count), align, area (of the
# cell, per layer). A missing or unreadable kit GDS or cell GDS is bad input;
# a comparison that does not finish fails (ok 0, detail).
proc yaqa::xor::compare {gds top dir} {
    set kit [yaqa::spec::kit_file kit.stdcell_gds "kit GDS"]
    yaqa::util::need_file $gds "layout (GDS)"
    set layers [yaqa::spec::get xor.layers]
    set orients [yaqa::spec::get xor.orients]
    set out [file join [file normalize $dir] xor_$top.txt]
    set rc [yaqa::util::run $dir $out [yaqa::util::python] [yaqa::util::path checks xor.py] \
                --kit $kit --gds [file normalize $gds] --top $top --layers $layers \
                --orients $orients --boundary [yaqa::spec::get qa.prboundary]]
    set text [yaqa::util::text $out]
    set last [lindex [split [string trim $text] \n] end]
    switch -- $rc {
        0 {}
        3 { yaqa::util::fail "kit GDS missing or unreadable: $kit ($last)" }
        4 { yaqa::util::fail "cell GDS unusable: $gds ($last)" }
        default {
            return [dict create ok 0 detail "xor.py exit $rc: $last (log $out)"]
        }
    }
    return [parse $text $out [llength $orients]]
}

# parse -- read xor.py's records; any line it does not know fails the check.
proc yaqa::xor::parse {text out norients} {
    set res [dict create ok 0 equal {} closest {} compared 0 align "" area "" kitcells 0 detail ""]
    set done 0
    foreach line [split [string trim $text] \n] {
        if {[regexp {^cell \S+ dbu \S+ align (\S+) area (.*)$} $line -> al ar]} {
            dict set res align $al
            dict set res area $ar
        } elseif {[regexp {^kit \S+ \S+ [0-9.]+ } $line]} {
        } elseif {[regexp {^closest (\S+) (\S+) ([0-9.]+) (.*)$} $line -> c o a la]} {
            dict set res closest [list $c $o $a $la]
        } elseif {[regexp {^equal (\S+) (\S+)$} $line -> c o]} {
            dict lappend res equal [list $c $o]
        } elseif {[regexp {^summary kitcells (\d+) compared (\d+) equal (\d+)$} $line -> nk nc ne]} {
            dict set res kitcells $nk
            dict set res compared $nc
            set nequal $ne
        } elseif {$line eq "done"} {
            set done 1
        } else {
            dict set res detail "unparsed line from xor.py: '$line' (log $out)"
            return $res
        }
    }
    if {!$done || ![info exists nequal] || [dict get $res closest] eq ""} {
        dict set res detail "xor.py did not finish (log $out)"
        return $res
    }
    if {$nequal != [llength [dict get $res equal]] || [dict get $res kitcells] == 0 ||
        [dict get $res compared] != [dict get $res kitcells] * $norients} {
        dict set res detail "xor.py's summary disagrees with its records (log $out)"
        return $res
    }
    dict set res ok [expr {$nequal == 0}]
    lassign [dict get $res closest] c o a la
    set d "closest kit cell $c ($o): XOR area $a um2 ($la); [dict get $res kitcells] kit cells x $norients orientations, aligned on [dict get $res align]"
    if {$nequal} {
        set d "EQUAL to [join [lmap e [dict get $res equal] {join $e { }}] {, }] on every layer; $d"
    }
    dict set res detail $d
    return $res
}

# check_one -- compare one layout and add its verdict to the report.
proc yaqa::xor::check_one {rep name gds top dir} {
    yaqa::util::progress "XOR of $name against every kit cell"
    set r [compare $gds $top $dir]
    return [yaqa::util::report_check $rep "$name xor" [dict get $r ok] [dict get $r detail]]
}

# check_cell -- compare the GDS of one cell (built once in the run,
# yaqa::build::views) in DIR; returns the report (yaqa::util::per_cell calls it).
proc yaqa::xor::check_cell {rep cell dir} {
    set b [yaqa::build::views $cell]
    return [check_one $rep $cell [dict get $b gds] $cell $dir]
}

# main -- 'yaqa xor CELL|DIR ... | --gds FILE --top NAME'.
proc yaqa::xor::main {argv} {
    lassign [yaqa::util::parse_opts $argv {gds "" top "" help flag}] o words
    if {[dict get $o help]} {
        puts [usage]
        return 0
    }
    set gds [dict get $o gds]
    set top [dict get $o top]
    if {[yaqa::util::given_layout $gds $top $words]} {
        yaqa::spec::kit_file kit.stdcell_gds "kit GDS"
        set dir [yaqa::util::rundir xor $top]
        set rep [yaqa::util::report_open $dir "yaqa xor --gds [file tail $gds] --top $top"]
        set rep [check_one $rep $top $gds $top $dir]
        return [yaqa::util::report_close $rep]
    }
    set cells [yaqa::util::targets $words xor]
    yaqa::spec::kit_file kit.stdcell_gds "kit GDS"
    package require yaqa::build
    return [yaqa::util::per_cell xor "yaqa xor [join $cells { }]" $cells yaqa::xor::check_cell]
}
