# qa.test -- the template deck row378 (rules row378.1 cell height and row378.2
# cell width) on the text layouts of tests/cases/row378, made into GDS at test
# time in the case's run folder (checks/text2gds.py) and run through
# 'yaqa qa --template row378 --gds FILE --top NAME': the same proc
# (yaqa::qa::row378) that a built cell goes through.
# Case bodies run at the runner's global level: the longer ones run inside
# 'apply' so that their variables stay local.

namespace eval yt::qa {}

# yt::qa::gds -- the GDS of a row378 case file, made in the run folder.
proc yt::qa::gds {name} {
    set txt [file join $yt::top tests cases row378 $name.txt]
    set gds [file join [yt::rundir] $name.gds]
    exec $::env(PYTHON_EXE) [file join $yt::top checks text2gds.py] $txt $gds
    return $gds
}

# yt::qa::run -- run the row378 template on a case; EXPECT is a dict
# rule -> PASS|FAIL; checks each rule's verdict line and the exit code.
proc yt::qa::run {name expect} {
    set r [yt::yaqa qa --template row378 --gds [yt::qa::gds $name] --top yqt_case]
    set out [dict get $r out]
    set want_rc 0
    dict for {rule word} $expect {
        if {![regexp -line "^\\s*$word yqt_case $rule: " $out]} {
            error "$name: expected $word for $rule:\n[yt::tail $out]"
        }
        if {$word eq "FAIL"} { set want_rc 1 }
    }
    if {$want_rc} { yt::fails $r {FAIL} 1 } else { yt::pass $r " on $name" }
    if {![regexp {NOT BUILT row378.3: .*not built, listed on UNMET.md} $out]} {
        error "$name: the report does not say that rules 3 to 8 are not built:\n[yt::tail $out]"
    }
}

# yt::qa::boundary -- width and height (um) of the prBoundary box of a case file.
proc yt::qa::boundary {name} {
    set f [open [file join $yt::top tests cases row378 $name.txt]]
    set t [read $f]; close $f
    if {![regexp -line {^box 189/4 (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} {
        error "$name: no prBoundary box line"
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

case row378-cases-spec "the row378 case files sit at the spec's limits: row.height, row.site and one qa.grid step off" {
    apply {{} {
        package require yaqa::spec
        set h [yaqa::spec::num row.height]
        set s [yaqa::spec::num row.site]
        set g [yaqa::spec::num qa.grid]
        foreach {name want} [list \
            pass-0p960x3p780 [list [expr {2*$s}] $h] \
            height-3p785     [list [expr {2*$s}] [expr {$h + $g}]] \
            height-3p775     [list [expr {2*$s}] [expr {$h - $g}]] \
            width-0p965      [list [expr {2*$s + $g}] $h] \
            width-0p955      [list [expr {2*$s - $g}] $h] \
            width-0p480      [list $s $h]] {
            lassign [yt::qa::boundary $name] w ht
            lassign $want ww wh
            if {abs($w - $ww) > 1e-9 || abs($ht - $wh) > 1e-9} {
                error "$name: prBoundary $w x $ht, spec says $ww x $wh"
            }
        }
    }}
}

case row378-pass "prBoundary 0.960 x 3.780: row378.1 and row378.2 pass (exit 0)" {
    yt::qa::run pass-0p960x3p780 {row378.1 PASS row378.2 PASS}
}

case row378-1-plus "height one grid step above row.height (3.785): row378.1 fails" {
    yt::qa::run height-3p785 {row378.1 FAIL row378.2 PASS}
}

case row378-1-minus "height one grid step below row.height (3.775): row378.1 fails" {
    yt::qa::run height-3p775 {row378.1 FAIL row378.2 PASS}
}

case row378-2-one-site "width one site (0.480): row378.2 passes" {
    yt::qa::run width-0p480 {row378.1 PASS row378.2 PASS}
}

case row378-2-plus "width one grid step above two sites (0.965): row378.2 fails" {
    yt::qa::run width-0p965 {row378.1 PASS row378.2 FAIL}
}

case row378-2-minus "width one grid step below two sites (0.955): row378.2 fails" {
    yt::qa::run width-0p955 {row378.1 PASS row378.2 FAIL}
}

case row378-no-boundary "no prBoundary: row378.1 and row378.2 fail, never pass" {
    yt::qa::run no-boundary {row378.1 FAIL row378.2 FAIL}
}

case row378-empty-cell "a cell with no shape at all: row378.1 and row378.2 fail (a marker even with nothing to mark)" {
    yt::qa::run empty-cell {row378.1 FAIL row378.2 FAIL}
}

case row378-two-boundaries "two prBoundary boxes: row378.1 and row378.2 fail" {
    yt::qa::run two-boundaries {row378.1 FAIL row378.2 FAIL}
}

case row378-not-rect "an L-shaped prBoundary: row378.1 and row378.2 fail" {
    yt::qa::run boundary-not-rect {row378.1 FAIL row378.2 FAIL}
}

case row378-child-boundary "a prBoundary only in a child cell: the top cell has none, both rules fail" {
    yt::qa::run boundary-in-child {row378.1 FAIL row378.2 FAIL}
}

case row378-missing-gds "a missing GDS is bad input (exit 2)" {
    yt::fails [yt::yaqa qa --template row378 --gds [file join [yt::rundir] none.gds] --top yqt_case] {missing layout} 2
}

case row378-garbled-gds "a garbled GDS fails (the deck cannot read it)" {
    apply {{} {
        set gds [file join [yt::rundir] garbled.gds]
        set f [open $gds w]; puts $f "not a GDS file"; close $f
        yt::fails [yt::yaqa qa --template row378 --gds $gds --top yqt_case] {did not run to its end} 1
    }}
}

case row378-wrong-top "a top cell not in the GDS fails" {
    yt::fails [yt::yaqa qa --template row378 --gds [yt::qa::gds pass-0p960x3p780] --top yqt_other] {not found} 1
}

case row378-deck-missing "the row378 deck removed from a copy: bad input (exit 2)" {
    apply {{} {
        set repo [yt::copy]
        file delete [file join $repo checks row378.drc]
        yt::fails [yt::yaqa -repo $repo qa --template row378 --gds [yt::qa::gds pass-0p960x3p780] --top yqt_case] {missing row378 deck} 2
    }}
}

case row378-spec-missing "row.site removed from the specification: bad input (exit 2)" {
    apply {{} {
        set repo [yt::copy]
        set f [file join $repo spec row.spec]
        set fh [open $f]; set t [read $fh]; close $fh
        regsub -line {^value row.site .*$} $t {} t
        set fh [open $f w]; puts -nonewline $fh $t; close $fh
        yt::fails [yt::yaqa -repo $repo qa --template row378 --gds [yt::qa::gds pass-0p960x3p780] --top yqt_case] {no value 'row.site'} 2
    }}
}

case row378-report-garbled "an unreadable or empty row378 report counts as a failure" {
    apply {{} {
        package require yaqa::qa
        set bad [file join [yt::rundir] garbled.lyrdb]
        set f [open $bad w]; puts $f "<report-database><categories>"; close $f
        set c [yaqa::util::count_markers $bad [yt::rundir]]
        if {[dict get $c ok]} { error "a garbled report was read as [dict get $c counts]" }
        set c [yaqa::util::count_markers [file join [yt::rundir] none.lyrdb] [yt::rundir]]
        if {[dict get $c ok]} { error "a missing report was read" }
    }}
}

case qa-unknown-template "an unknown template is bad input (exit 2)" {
    yt::fails [yt::yaqa qa --template row999 yq_inv_1] {unknown template} 2
}

case qa-no-template "no --template is bad input (exit 2)" {
    yt::fails [yt::yaqa qa yq_inv_1] {--template is required} 2
}

case qa-unknown-cell "an unknown cell is bad input (exit 2)" {
    yt::fails [yt::yaqa qa --template row378 yq_nosuch_1] {unknown cell} 2
}

case qa-help "yaqa qa --help prints its usage and exits 0" {
    apply {{} {
        set r [yt::yaqa qa --help]
        yt::pass $r
        if {![regexp {usage: yaqa qa --template row378} [dict get $r out]]} { error "no usage line" }
    }}
}

case qa-yq-inv-1 "yq_inv_1 built from its .mag passes row378.1 and row378.2; the report names rules 3 to 8 as not built" {
    apply {{} {
        set r [yt::yaqa qa --template row378 yq_inv_1]
        yt::pass $r
        foreach rule {row378.1 row378.2} {
            if {![regexp -line "^\\s*PASS yq_inv_1 $rule: " [dict get $r out]]} { error "no PASS line for $rule" }
        }
        foreach n {3 4 5 6 7 8} {
            if {![regexp "NOT BUILT row378.$n: .*not built, listed on UNMET.md" [dict get $r out]]} {
                error "rule row378.$n is not named as not built"
            }
        }
    }}
}

case qa-cells-dir "yaqa qa --template row378 cells (a folder of cell folders) runs every cell with a .mag" {
    apply {{} {
        set r [yt::yaqa qa --template row378 [file join $yt::top cells]]
        yt::pass $r
        foreach c [yt::cells] {
            yt::lines $r [list "^\\s*PASS $c row378.1: " "^\\s*PASS $c row378.2: "]
        }
    }}
}

# yt::qa::mag_case -- the real cell's path (Magic build, then the deck) on a
# copy of the repository with tests/patches/PATCH applied (a planted change
# of yq_inv_1.mag's abutment box): each rule's verdict as EXPECT says.
proc yt::qa::mag_case {patch expect} {
    set repo [yt::copy]
    yt::patch $repo $patch
    set r [yt::yaqa -repo $repo qa --template row378 yq_inv_1]
    dict for {rule word} $expect {
        if {![regexp -line "^\\s*$word yq_inv_1 $rule: " [dict get $r out]]} {
            error "$patch: expected $word for $rule:\n[yt::tail [dict get $r out]]"
        }
    }
    yt::fails $r {FAIL} 1
}

case row378-mag-height-plus "yq_inv_1.mag with its abutment box one grid step taller (3.785 um, qa-mag-height-plus.patch), built by Magic: row378.1 fails" {
    yt::qa::mag_case qa-mag-height-plus.patch {row378.1 FAIL row378.2 PASS}
}

case row378-mag-height-minus "yq_inv_1.mag with its abutment box one grid step lower (3.775 um, qa-mag-height-minus.patch), built by Magic: row378.1 fails" {
    yt::qa::mag_case qa-mag-height-minus.patch {row378.1 FAIL row378.2 PASS}
}

case row378-mag-width-plus "yq_inv_1.mag with its abutment box one grid step wider (3.365 um, qa-mag-width-plus.patch), built by Magic: row378.2 fails" {
    yt::qa::mag_case qa-mag-width-plus.patch {row378.1 PASS row378.2 FAIL}
}

case row378-mag-width-minus "yq_inv_1.mag with its abutment box one grid step narrower (3.355 um, qa-mag-width-minus.patch), built by Magic: row378.2 fails" {
    yt::qa::mag_case qa-mag-width-minus.patch {row378.1 PASS row378.2 FAIL}
}

case row378-mag-no-bbox "yq_inv_1.mag without its abutment box (qa-mag-no-bbox.patch, no prBoundary): yaqa qa fails, never passes" {
    apply {{} {
        set repo [yt::copy]
        yt::patch $repo qa-mag-no-bbox.patch
        yt::fails [yt::yaqa -repo $repo qa --template row378 yq_inv_1] {FAIL yq_inv_1 (row378|build|input)} {1 2}
    }}
}

case qa-no-cell "no cell or folder given is bad input (exit 2)" {
    yt::fails [yt::yaqa qa --template row378] {no cell or folder given \(yaqa qa --help\)} 2
}

case qa-folder-elsewhere "a folder of cells that is not the repository's own (a copy's cells/) is bad input (exit 2)" {
    apply {{} {
        set repo [yt::copy]
        yt::fails [yt::yaqa qa --template row378 [file join $repo cells]] {folder .* is not the source folder of yq_inv_1} 2
        yt::fails [yt::yaqa qa --template row378 [file join $repo cells yq_inv_1]] {folder .* is not the source folder of yq_inv_1} 2
    }}
}

case qa-folder-empty "a folder holding no yq cell is bad input (exit 2)" {
    yt::fails [yt::yaqa qa --template row378 [yt::rundir]] {no yq cell \(yq_\*/yq_\*\.mag\) in folder} 2
}
