# compare.tcl -- yaqa::char::compare: 'yaqa char kit', the kit's own cells
# characterized by yaqa (from the kit's CDL) and compared with the kit's
# Liberty, entry type by entry type (yaqa::char::kit::compare), each
# median held to its band of the specification (char.kit.band.*).
#
#   main          'yaqa char kit': the comparison, its verdicts, its report
#   results       the cells characterized and compared, per corner
#   senses        each timing group's timing_sense against the kit's
#   verdicts      the gate: each median in its band, no figure missing
#   BandVerdict   one row against its band
#   table         the comparison as text

namespace eval yaqa::char::compare {}

# main -- 'yaqa char kit [--corner typ|slow|all] [--set full|ci] [--write
# FILE]': the kit cells of char.kit.compare (--set ci: char.kit.ci, the
# subset CI compares) characterized from the kit's CDL and compared with
# the kit's Liberty, each entry type's median held to its band; with
# --write, the comparison table is also written to FILE (a short report,
# headed by the run that made it).
# O: the parsed options (dict corner set write).
proc yaqa::char::compare::main {o} {
    set corners [yaqa::char::cells::corners [dict get $o corner]]
    set names [cellset [dict get $o set]]
    foreach n $names {
        foreach c $corners { yaqa::char::kit::describe $n $c }
    }
    foreach k [yaqa::spec::names char.kit.band.*] {
        if {[llength [yaqa::spec::get $k]] != 2} { yaqa::util::fail "spec $k: two numbers, a band's low and high" }
    }
    yaqa::util::need_tool ngspice
    set t0 [clock seconds]
    set dir [yaqa::util::rundir char kit]
    set rep [yaqa::util::report_open $dir "yaqa char kit --corner [dict get $o corner] --set [dict get $o set]"]
    lassign [results $names $corners $dir] res libs
    set text [table $res]
    set rep [yaqa::util::report_note $rep $text]
    foreach v [verdicts $res] {
        lassign $v name ok detail
        set rep [yaqa::util::report_check $rep $name $ok $detail]
    }
    if {[dict get $o write] ne ""} {
        set head [list "# yaqa char kit: [join $names {, }] characterized by yaqa from the kit's CDL (the schematic," \
                      "# no parasitics) against the kit's Liberty, the same cell and corner. Ratio: ours / kit; diff_ps: ours - kit." \
                      "# Run: yaqa char kit --corner [dict get $o corner] --set [dict get $o set] --write ..., [clock format [clock seconds] -format %Y-%m-%d -gmt 1], [yaqa::char::run::tree]" ""]
        set verd [lmap v [verdicts $res] {
            lassign $v name ok detail
            format "%-4s %s: %s" [expr {$ok ? "ok" : "MISS"}] $name $detail
        }]
        yaqa::util::spit [dict get $o write] "[join $head \n]\n$text\n[join $verd \n]\n"
        set rep [yaqa::util::report_note $rep "wrote [dict get $o write]"]
    }
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# cellset -- the kit cells of the comparison's set SET: full, every cell of
# char.kit.compare; ci, those of char.kit.ci (each of which must be one of
# char.kit.compare). Another set, or a set of no cells, is bad input.
proc yaqa::char::compare::cellset {set} {
    set full [yaqa::spec::get char.kit.compare]
    switch -- $set {
        full { set names $full }
        ci {
            set names [yaqa::spec::get char.kit.ci]
            foreach n $names {
                if {$n ni $full} { yaqa::util::fail "spec char.kit.ci: $n is not one of char.kit.compare" }
            }
        }
        default { yaqa::util::fail "unknown --set '$set' (full or ci)" }
    }
    if {![llength $names]} { yaqa::util::fail "the kit comparison's set '$set' holds no cell" }
    return $names
}

# results -- the kit cells NAMES characterized at CORNERS in DIR and
# compared with the kit's Liberty: returns {rows libs} where rows is a dict
# corner name -> {pooled ROWS cells {cell ROWS} senses {cell {n differ
# missing}}} (ROWS from yaqa::char::kit::compare; pooled over the cells
# with yaqa::char::kit::merge).
proc yaqa::char::compare::results {names corners dir} {
    lassign [yaqa::char::run::kit_libs $names $corners $dir] libs paths recs
    set out {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set ours [yaqa::char::liberty::readfile [dict get $paths $cn]]
        set kit [yaqa::char::liberty::readfile [yaqa::char::kit::liberty_path $corner]]
        set per {}
        set senses {}
        foreach n $names {
            dict set per $n [yaqa::char::kit::compare $ours $kit $n]
            dict set senses $n [senses $ours $kit $n]
        }
        dict set out $cn [dict create pooled [yaqa::char::kit::merge [dict values $per]] cells $per senses $senses]
    }
    return [list $out $libs]
}

# senses -- the timing_sense of every timing group of CELL in tree OURS
# against the kit's (KIT), the groups matched by pin, related_pin,
# timing_type and when (as yaqa::char::kit::Whenkey reads it: a state group
# by its state): dict {n differ missing}, missing counting the kit's groups
# with a sense that ours lacks.
proc yaqa::char::compare::senses {ours kit cell} {
    set m {}
    foreach {which tree} [list ours $ours kit $kit] {
        set c [yaqa::char::liberty::group [dict get $tree body] cell $cell]
        if {$c eq ""} { yaqa::util::fail "Liberty ($which) has no cell $cell" }
        foreach g [yaqa::char::liberty::timings $tree $cell] {
            if {[dict get $g sense] eq ""} continue
            set w [yaqa::char::kit::Whenkey [yaqa::char::liberty::attr [dict get $g body] when] "$which cell $cell"]
            dict set m $which [list [dict get $g pin] [dict get $g related] [dict get $g type] {*}$w] [dict get $g sense]
        }
    }
    set n 0; set differ 0; set missing 0
    if {[dict exists $m kit]} {
        dict for {k sense} [dict get $m kit] {
            if {![dict exists $m ours] || ![dict exists $m ours $k]} { incr missing; continue }
            incr n
            if {[dict get $m ours $k] ne $sense} { incr differ }
        }
    }
    return [dict create n $n differ $differ missing $missing]
}

# verdicts -- the gate of the comparison: for each corner of RES (from
# kit_compare) and each entry type, the median pooled over the cells and
# each cell's own median (for a cell with figures of that type) inside the
# band of the specification (char.kit.band.TYPE {low high}: a ratio, or a
# difference in ps), no figure of the kit's missing from ours, none zero on
# one side only; and every timing_sense as the kit's. Each cell is judged
# as well as the pool because a swap of two entries that the three cells
# bear differently (cell_rise and cell_fall: the kit's NAND rises faster
# than it falls, its flip-flop the other way) can leave the pooled median
# in its band. Returns a list of {name ok detail}, names "CORNER TYPE" for
# the pool and "CORNER TYPE CELL" for a cell.
proc yaqa::char::compare::verdicts {res} {
    set out {}
    dict for {cn r} $res {
        foreach row [dict get $r pooled] {
            set type [dict get $row type]
            lappend out [list "$cn $type" {*}[BandVerdict $row 1]]
            dict for {cell rows} [dict get $r cells] {
                foreach cr $rows {
                    if {[dict get $cr type] ne $type} continue
                    if {[dict get $cr n] == 0 && [dict get $cr missing] == 0 && [dict get $cr zero] == 0} continue
                    lappend out [list "$cn $type $cell" {*}[BandVerdict $cr 0]]
                }
            }
        }
        set n 0; set differ 0; set missing 0
        dict for {cell sv} [dict get $r senses] {
            incr n [dict get $sv n]; incr differ [dict get $sv differ]; incr missing [dict get $sv missing]
        }
        lappend out [list "$cn timing_sense" [expr {$n > 0 && !$differ && !$missing}] \
                         "$n timing groups with a sense: $differ differ from the kit's, $missing of the kit's missing"]
    }
    return $out
}

# BandVerdict -- {ok detail} of one comparison row against its type's band
# (see kit_verdicts); NEED 1 fails a row with no figure compared.
proc yaqa::char::compare::BandVerdict {row need} {
    set type [dict get $row type]
    lassign [yaqa::spec::get char.kit.band.$type] lo hi
    set med [dict get $row median]
    set unit [expr {[dict get $row measure] eq "ratio" ? "" : " ps"}]
    if {[dict get $row n] == 0} {
        set ok [expr {!$need}]
        set why "no figure compared"
    } else {
        set ok [expr {$med >= $lo && $med <= $hi}]
        set why [format "median %.4g%s (least %.4g, greatest %.4g) %s the band %s .. %s%s" \
                     $med $unit [dict get $row least] [dict get $row greatest] \
                     [expr {$ok ? "inside" : "OUTSIDE"}] $lo $hi $unit]
    }
    foreach k {missing zero} {
        if {[dict get $row $k] > 0} {
            set ok 0
            append why "; [dict get $row $k] figures [dict get {missing {of the kit's missing from ours} zero {zero on one side only}} $k]"
        }
    }
    return [list $ok "[dict get $row n] figures, $why"]
}

# table -- the comparison as text: per corner the pooled table, then
# each cell's.
proc yaqa::char::compare::table {res} {
    set L {}
    dict for {cn r} $res {
        lappend L "== $cn, the cells pooled ([join [dict keys [dict get $r cells]] {, }])" \
            [yaqa::char::kit::table [dict get $r pooled]] ""
        dict for {cell rows} [dict get $r cells] {
            set sv [dict get $r senses $cell]
            lappend L "-- $cn $cell (timing_sense: [dict get $sv n] compared, [dict get $sv differ] differ, [dict get $sv missing] missing)" \
                [yaqa::char::kit::table $rows] ""
        }
    }
    return [join $L \n]
}
