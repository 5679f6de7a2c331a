# cli.test -- what every yaqa command shares: --help exits 0 with a usage
# line, and a kit that is not installed (spec-nokit.patch) is bad input.

# the commands and the arguments of a real run of each
set ::cli_runs {
    build {yq_inv_1}
    drc   {yq_inv_1}
    lvs   {yq_inv_1}
    qa    {--template row378 yq_inv_1}
    lef   {yq_inv_1}
    xor   {yq_inv_1}
    char  {check}
    block {}
}

foreach {cmd cargs} $::cli_runs {
    case cli-help-$cmd "yaqa $cmd --help prints a usage line and exits 0" [list apply {{cmd} {
        set r [yt::yaqa $cmd --help]
        yt::pass $r " for --help"
        if {![regexp -nocase {usage} [dict get $r out]]} { error "no usage line:\n[dict get $r out]" }
    }} $cmd]
    case cli-nokit-$cmd "yaqa $cmd with the kit named 'nokit' exits 2 saying the kit is not found" [list apply {{cmd cargs} {
        set repo [yt::copy]
        yt::patch $repo spec-nokit.patch
        yt::fails [yt::yaqa -repo $repo $cmd {*}$cargs] {kit 'nokit' not found} 2
    }} $cmd $cargs]
}

case cli-mc-unbuilt "yaqa mc, not built yet, exits 2 and says so" {
    yt::fails [yt::yaqa mc yq_inv_1 --corner typ --runs 2] {not built yet} 2
}

case cli-per-cell "yaqa::util::per_cell (the cell loop of qa, xor, lef, drc): each error leaves a FAIL line and the loop goes on; the first bad input is raised after the report is written" {
    apply {{} {
        # a check per cell: passes, bad input, a build that left a view out,
        # another error, bad input handing back its own FAIL line (-yaqarep),
        # bad input handing back a report without one
        set check {apply {{rep cell dir} {
            if {![file isdirectory $dir] || [file tail $dir] ne $cell} { error "no sub-folder for $cell: $dir" }
            switch -- $cell {
                c_pass { return [yaqa::util::report_check $rep "$cell x" 1 "ran"] }
                c_input { yaqa::util::fail "no such corner" }
                c_build { return -code error -errorcode {YAQA BUILD} "magic wrote no GDS" }
                c_crash { error "can't read \"x\": no such variable" }
                c_own {
                    set rep [yaqa::util::report_check $rep "$cell own" 0 "garbled file"]
                    return -code error -errorcode {YAQA INPUT} -yaqarep $rep "garbled file"
                }
                c_bare { return -code error -errorcode {YAQA INPUT} -yaqarep $rep "empty file" }
            }
        }}}
        set finish {apply {{rep} { yaqa::util::report_note $rep "closing note" }}}
        if {[yaqa::util::per_cell kind "one cell" c_pass $check] != 0} { error "a passing cell did not give 0" }
        if {![file exists [file join [yt::rundir] kind c_pass report.txt]]} { error "no runs/kind/c_pass/report.txt" }
        set cells {c_pass c_input c_build c_crash c_own c_bare}
        if {![catch {yaqa::util::per_cell kind "six cells" $cells $check $finish} msg opts]} {
            error "bad input was not raised (returned $msg)"
        }
        if {[dict get $opts -errorcode] ne {YAQA INPUT}} { error "not raised as bad input: [dict get $opts -errorcode]" }
        set rep [file join [yt::rundir] kind cells report.txt]
        if {$msg ne "bad input: c_input: no such corner (report $rep)"} { error "raised '$msg'" }
        set t [yaqa::util::slurp $rep]
        foreach line {
            "PASS c_pass x: ran"
            "FAIL c_input input: no such corner"
            "FAIL c_build build: build failed: magic wrote no GDS"
            "FAIL c_crash kind: stopped by an error: can't read \"x\": no such variable"
            "  trace: can't read \"x\": no such variable"
            "FAIL c_own own: garbled file"
            "FAIL c_bare input: empty file"
            "closing note"
            "verdict: FAIL (6 checks, 5 failed)"
        } {
            if {[lsearch -exact [split $t \n] $line] < 0} { error "report lacks '$line':\n$t" }
        }
        if {[regexp {c_own input} $t]} { error "a FAIL line added beside the check's own:\n$t" }
    }}
}

case cli-watchdog "a tool that never returns (a netgen that sleeps on PATH) is stopped by the watchdog of spec tool.watchdog (here 3 s in a copy): netgen-lvs fails saying so, the report is written, the gates without tools still run, and nothing is left running" {
    set repo [yt::copy]
    set p [file join $repo spec kit.spec]
    set f [open $p]; set txt [read $f]; close $f
    if {[regsub -line {^value tool.watchdog +\S+} $txt "value tool.watchdog  3" txt] != 1} { error "no tool.watchdog line" }
    set f [open $p w]; puts -nonewline $f $txt; close $f
    # a netgen that never returns, first on PATH
    set bin [file join [yt::rundir] bin]
    file mkdir $bin
    set f [open [file join $bin netgen] w]; puts $f "#!/bin/sh\nexec sleep 100000"; close $f
    file attributes [file join $bin netgen] -permissions 0755
    set old $::env(PATH)
    set ::env(PATH) $bin:$old
    try {
        set r [yt::yaqa -repo $repo lvs yq_inv_1]
    } finally {
        set ::env(PATH) $old
    }
    yt::fails $r {FAIL netgen-lvs: netgen did not end within the watchdog's 3 s and was stopped} 1
    yt::lines $r {{PASS cdl-header: } {PASS device-list: }}
    set rep [yaqa::util::slurp [file join [yt::rundir] lvs yq_inv_1 report.txt]]
    if {![regexp {verdict: FAIL} $rep]} { error "report.txt lacks the FAIL verdict" }
    if {![catch {exec pgrep -f "sleep 100000"} pids]} {
        exec kill {*}$pids
        error "the stopped netgen is still running: $pids"
    }
}

case cli-watchdog-garbled "a tool watchdog (spec tool.watchdog) that is missing, zero or not a number is bad input (exit 2), never a run without one" {
    foreach bad {0 -1 forever {}} {
        set repo [yt::copy]
        set p [file join $repo spec kit.spec]
        set f [open $p]; set txt [read $f]; close $f
        set line [expr {$bad eq "" ? "" : "value tool.watchdog  $bad  s  \"a test value\""}]
        if {[regsub -line {^value tool.watchdog .*$} $txt $line txt] != 1} { error "no tool.watchdog line" }
        set f [open $p w]; puts -nonewline $f $txt; close $f
        yt::fails [yt::yaqa -repo $repo lvs yq_inv_1] {tool.watchdog|watchdog time} 2
    }
}
