# qa.tcl -- 'yaqa qa': the template deck row378 on the yq cells (yaqa brief,
# section 3).
#
#   yaqa qa --template row378 CELL|DIR ...
#   yaqa qa --template row378 --gds FILE --top NAME
#
# Each cell is built once in the run (yaqa::build::views) (Magic: .mag -> GDS) and its GDS is
# run through checks/row378.drc in KLayout; the markers of the .lyrdb are
# counted by category with the klayout.rdb API (checks/rdb_count.py). The
# second form runs the deck on a given GDS and top cell (the test cases of
# tests/cases/row378 take it), through the same proc as a built cell.
#
# Only rules row378.1 (cell height) and row378.2 (cell width a multiple of the
# site) are built; the report names rules 3 to 8 as not built.

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package provide yaqa::qa 0.1

namespace eval yaqa::qa {
    # template -> the deck (path in the repository) and the rules it builds
    variable templates {
        row378 {
            deck  {checks row378.drc}
            built {
                row378.1 "cell height (prBoundary) is row.height"
                row378.2 "cell width (prBoundary) is a multiple of row.site"
            }
            unbuilt {
                row378.3 "VDD and VSS on Metal1 at fixed y and of one width"
                row378.4 "pins on Metal1 on the track grid, two on-grid access points each"
                row378.5 "NWell and pSD edges at the declared y"
                row378.6 "taps like the kit's"
                row378.7 "device policy: every transistor's L from the declared set"
                row378.8 "device policy: paired latch devices equal in W, L, fingers, orientation"
            }
        }
    }
}

# usage -- the help text.
proc yaqa::qa::usage {} {
    return [join {
        "usage: yaqa qa --template row378 CELL|DIR ...   build each cell (Magic) and run the template deck"
        "       yaqa qa --template row378 --gds FILE --top NAME   run the deck on a given GDS and top cell"
        "  CELL  a yq cell (cells/CELL/CELL.mag); DIR a cell's folder, or a folder of cell folders"
        "  row378 rules built: row378.1 cell height = row.height, row378.2 cell width a multiple of row.site"
        "  (prBoundary on qa.prboundary, exactly one rectangle in the top cell); rules 3 to 8 of the"
        "  yaqa brief, section 3, are not built (listed on UNMET.md)."
        "  exit 0 all built rules pass, 1 a rule failed or could not run, 2 bad input"
    } \n]
}

# template -- the record of a template, or bad input for an unknown name.
proc yaqa::qa::template {name} {
    variable templates
    if {![dict exists $templates $name]} {
        yaqa::util::fail "unknown template: '$name' (known: [join [dict keys $templates] {, }])"
    }
    return [dict get $templates $name]
}

# deck_args -- the -rd arguments of the row378 deck from the specification
# (a value missing from the specification is bad input: get raises).
proc yaqa::qa::deck_args {} {
    set out {}
    foreach name {row.height row.site qa.prboundary} {
        yaqa::spec::get $name
        lappend out {*}[yaqa::spec::rd_args $name]
    }
    return $out
}

# row378 -- run the row378 deck on GDS (top cell TOPCELL) in folder DIR.
# Returns a dict: ok (1 when every built rule ran with zero markers, else 0),
# detail (one line), rules (rule -> marker count, for the rules that ran),
# boundary (what the deck read of the prBoundary), report (the .lyrdb).
# A deck that crashes, a missing or unreadable report or
# a missing rule category gives ok 0.
proc yaqa::qa::row378 {gds topcell dir} {
    yaqa::util::need_file $gds "layout (GDS)"
    set deck [yaqa::util::need_file [yaqa::util::path {*}[dict get [template row378] deck]] "row378 deck"]
    set klayout [yaqa::util::need_tool klayout]
    set rules [dict keys [dict get [template row378] built]]
    file mkdir $dir
    set gds [file normalize $gds]
    set lyrdb [file join [file normalize $dir] row378_$topcell.lyrdb]
    set log [file join [file normalize $dir] row378_$topcell.log]
    file delete -force $lyrdb
    set rc [yaqa::util::run $dir $log $klayout -b -r $deck \
                -rd input=$gds -rd topcell=$topcell -rd report=$lyrdb {*}[deck_args]]
    set logtext [yaqa::util::text $log]
    set bnd ""
    set done 0
    foreach line [split $logtext \n] {
        if {[string first "row378 $topcell: " $line] != 0} continue
        set said [string range $line [string length "row378 $topcell: "] end]
        if {$said eq "done"} { set done 1 } else { set bnd $said }
    }
    set res [dict create ok 0 rules {} report $lyrdb detail "" boundary $bnd]
    if {$rc != 0 || [regexp -line {^ERROR} $logtext] || !$done} {
        set err [lindex [regexp -inline -line {^ERROR.*$} $logtext] 0]
        dict set res detail "row378 deck did not run to its end (klayout exit $rc): [expr {$err ne "" ? $err : "no 'done' line in $log"}]"
        return $res
    }
    set c [yaqa::util::count_markers $lyrdb $dir]
    if {![dict get $c ok]} {
        dict set res detail [dict get $c detail]
        return $res
    }
    set counts [dict get $c counts]
    set ok 1
    set parts {}
    foreach r $rules {
        if {![dict exists $counts $r]} {
            set ok 0
            lappend parts "$r missing from the report"
            continue
        }
        set n [dict get $counts $r]
        dict set res rules $r $n
        if {$n != 0} { set ok 0 }
        lappend parts "$r $n marker[expr {$n == 1 ? "" : "s"}]"
    }
    dict set res ok $ok
    dict set res detail "[join $parts {, }] ($bnd)"
    return $res
}

# check_one -- run the deck on one layout and add its verdicts to the report.
proc yaqa::qa::check_one {rep name gds top dir} {
    yaqa::util::progress "row378 deck on $name"
    set r [row378 $gds $top $dir]
    set built [dict get [template row378] built]
    if {![dict size [dict get $r rules]] || [dict size [dict get $r rules]] != [dict size $built]} {
        return [yaqa::util::report_check $rep "$name row378" 0 [dict get $r detail]]
    }
    set bnd [dict get $r boundary]
    dict for {rule what} $built {
        set n [dict get $r rules $rule]
        set rep [yaqa::util::report_check $rep "$name $rule" [expr {$n == 0}] \
                     "$what: $n marker[expr {$n == 1 ? "" : "s"}]; $bnd"]
    }
    return [yaqa::util::report_note $rep "  report: [dict get $r report]"]
}

# check_cell -- run the deck in DIR on the GDS of one cell (built once in
# the run, yaqa::build::views); returns the report (yaqa::util::per_cell calls it).
proc yaqa::qa::check_cell {rep cell dir} {
    set b [yaqa::build::views $cell]
    return [check_one $rep $cell [dict get $b gds] $cell $dir]
}

# unbuilt_notes -- say plainly which rules of the template were not run.
proc yaqa::qa::unbuilt_notes {rep} {
    dict for {rule what} [dict get [template row378] unbuilt] {
        set line "NOT BUILT $rule: $what -- not built, listed on UNMET.md; not checked by this run"
        puts "  $line"
        set rep [yaqa::util::report_note $rep $line]
    }
    return $rep
}

# main -- 'yaqa qa --template row378 CELL|DIR ... | --gds FILE --top NAME'.
proc yaqa::qa::main {argv} {
    lassign [yaqa::util::parse_opts $argv {template "" gds "" top "" help flag}] o words
    if {[dict get $o help]} {
        puts [usage]
        return 0
    }
    if {[dict get $o template] eq ""} {
        yaqa::util::fail "--template is required (known: [join [dict keys $yaqa::qa::templates] {, }])"
    }
    template [dict get $o template]
    set gds [dict get $o gds]
    set top [dict get $o top]
    if {[yaqa::util::given_layout $gds $top $words]} {
        set dir [yaqa::util::rundir qa $top]
        set rep [yaqa::util::report_open $dir "yaqa qa --template row378 --gds [file tail $gds] --top $top"]
        set rep [check_one $rep $top $gds $top $dir]
        return [yaqa::util::report_close [unbuilt_notes $rep]]
    }
    set cells [yaqa::util::targets $words qa]
    package require yaqa::build
    return [yaqa::util::per_cell qa "yaqa qa --template row378 [join $cells { }]" $cells \
                yaqa::qa::check_cell yaqa::qa::unbuilt_notes]
}
