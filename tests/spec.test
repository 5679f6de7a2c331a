# spec.test -- the specification loads, each value has a source, garbled or
# missing specification files are bad input.

case spec-loads "every spec value has a unit and a source" {
    set r [yt::yaqa spec --list]
    yt::pass $r
    if {![regexp {row.height\s+3.78} [dict get $r out]]} { error "row.height missing" }
}

case spec-garbled "a garbled spec file is bad input (exit 2)" {
    set repo [yt::copy]
    set f [open [file join $repo spec row.spec] a]
    puts $f {value row.broken 1 um}
    close $f
    yt::fails [yt::yaqa -repo $repo spec row.height] {garbled specification} 2
}

case spec-missing "a missing spec folder is bad input (exit 2)" {
    set repo [yt::copy]
    file delete -force [file join $repo spec row.spec] [file join $repo spec kit.spec] \
        [file join $repo spec corners.spec] [file join $repo spec tolerances.spec] \
        [file join $repo spec cells.spec] [file join $repo spec block.spec]
    yt::fails [yt::yaqa -repo $repo spec row.height] {no specification files|no value} 2
}

case spec-twice "a value defined twice is bad input" {
    set repo [yt::copy]
    set f [open [file join $repo spec row.spec] a]
    puts $f {value row.height 3.79 um "again"}
    close $f
    yt::fails [yt::yaqa -repo $repo spec row.height] {defined twice} 2
}

case cli-unknown "an unknown command exits 2" {
    yt::fails [yt::yaqa nosuchcommand] {unknown command} 2
}

# spec-row-measured -- every row value in the specification equals the
# value measured from the kit's own sg13g2_inv_1 layout and LEF.
proc spec_row_compare {specdir} {
    set kitfile {}
    foreach k {name stdcell_gds stdcell_lef tech_lef} {
        set r [yt::yaqa spec kit.$k]
        yt::pass $r " reading kit.$k"
        dict set kitfile $k [string trim [dict get $r out]]
    }
    set kit [file join $::env(PDK_ROOT) [dict get $kitfile name]]
    set meas [exec $::env(PYTHON_EXE) [file join $yt::top spec measure_row.py] \
                  [file join $kit [dict get $kitfile stdcell_gds]] \
                  [file join $kit [dict get $kitfile stdcell_lef]] \
                  [file join $kit [dict get $kitfile tech_lef]] sg13g2_inv_1]
    set ::env(YAQA_SPEC) $specdir
    set bad {}
    set n 0
    foreach line [split [string trim $meas] \n] {
        set name [lindex $line 0]
        set val [lrange $line 1 end]
        set r [yt::yaqa spec $name]
        yt::pass $r " reading $name"
        set sv [string trim [dict get $r out]]
        incr n
        if {[llength $sv] != [llength $val]} { lappend bad "$name: spec $sv, measured $val"; continue }
        foreach a $sv b $val {
            if {abs($a - $b) > 1e-6} { lappend bad "$name: spec $sv, measured $val" }
        }
    }
    unset ::env(YAQA_SPEC)
    if {$n < 17} { error "only $n row values measured" }
    if {[llength $bad]} { error [join $bad \n] }
}

case spec-row-measured "the spec's row values equal those measured from sg13g2_inv_1" {
    spec_row_compare [file join $yt::top spec]
}

case spec-row-differs "a row value one grid step off the kit's is caught" {
    set repo [yt::copy]
    yt::patch $repo spec-row-differs.patch
    if {![catch {spec_row_compare [file join $repo spec]} msg]} {
        error "a spec with row.nwell_y one grid step off passed"
    }
    if {![string match *row.nwell_y* $msg]} { error "wrong miss: $msg" }
}

case spec-cells-views "every cell of the library (cell.CELL.ports) has its views (.mag, .cdl, .lef, .v), is characterized (char.cells) and is used by the block (block.cells); no other cell is named there" {
    package require yaqa::spec
    set cells [yt::cells]
    if {[llength $cells] < 3} { error "only [llength $cells] cells: $cells" }
    foreach c $cells {
        foreach ext {mag cdl lef v} {
            set f [file join $yt::top cells $c $c.$ext]
            if {![file isfile $f] || [file size $f] == 0} { error "$c: missing $c.$ext" }
        }
    }
    set char [lsort [yaqa::spec::get char.cells]]
    if {$char ne $cells} { error "char.cells '$char' differ from the library's cells '$cells'" }
    set block [lsort [dict keys [yaqa::spec::get block.cells]]]
    if {$block ne $cells} { error "block.cells names '$block', not the library's cells '$cells'" }
}
