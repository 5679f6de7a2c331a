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
