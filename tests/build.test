# build.test -- 'yaqa build': Magic in batch, .mag -> GDS (prBoundary, pSD
# bands), extraction, ext2spice lvs netlist, netlist with parasitic
# capacitance, LEF; and its bad input (exit 2).

namespace eval ::bt {}

# bt::pyrun -- run a small klayout.db script (text) with $PYTHON_EXE; returns its stdout.
proc ::bt::pyrun {code args} {
    return [exec $::env(PYTHON_EXE) -c $code {*}$args]
}

case build-ok "yaqa build writes every view of every yq cell; each GDS has prBoundary and the row's pSD bands" {
    set r [yt::yaqa build {*}[yt::cells]]
    yt::pass $r
    package require yaqa::spec
    set ext [expr {round([yaqa::spec::num row.psd_ext] * 1000)}]
    set H [expr {round([yaqa::spec::num row.height] * 1000)}]
    foreach c [yt::cells] {
        set d [file join [yt::rundir] build $c]
        foreach f [list $c.gds $c.ext $c.spice $c.pex.spice $c.lef report.txt] {
            if {![file exists [file join $d $f]] || [file size [file join $d $f]] == 0} { error "$c: missing $f" }
        }
        # prBoundary and the pSD bands, read back from the GDS with klayout.db
        set out [bt::pyrun {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); c = ly.cell(sys.argv[2])
b = db.Region(c.shapes(ly.find_layer(189, 4))).bbox()
p = db.Region(c.shapes(ly.find_layer(14, 0))).merged()
print("bound", b.left, b.bottom, b.right, b.top)
for q in p.each(): print("psd", q.bbox().left, q.bbox().bottom, q.bbox().right, q.bbox().top)
} [file join $d $c.gds] $c]
        if {![regexp {bound 0 0 (\d+) (\d+)} $out -> W h] || $h != $H} { error "$c: prBoundary wrong: $out" }
        foreach band {row.psd_low row.psd_high} {
            lassign [yaqa::spec::get $band] y0 y1
            set want "psd [expr {-$ext}] [expr {round($y0 * 1000)}] [expr {$W + $ext}] [expr {round($y1 * 1000)}]"
            if {[string first $want $out] < 0} { error "$c: no pSD band '$want' in:\n$out" }
        }
    }
}

case build-library-missing-mag "the library folder lib/ with one cell's .mag removed is bad input (exit 2), never a run on the rest" {
    set repo [yt::copy]
    set c [lindex [yt::cells] end]
    file delete [file join $repo lib $c $c.mag]
    yt::fails [yt::yaqa -repo $repo drc [file join $repo lib]] "missing layout source.*$c" 2
}

case build-devices "the extracted netlist holds the six devices of the compensated inverter" {
    set r [yt::yaqa build yq_inv_1]
    yt::pass $r
    set f [open [file join [yt::rundir] build yq_inv_1 yq_inv_1.spice]]; set txt [read $f]; close $f
    # terminals d g s b of every device, sorted, with W and L
    set got {}
    foreach {- d g s b m w l} [regexp -all -inline -line {^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) .*w=(\S+) l=(\S+)$} $txt] {
        lappend got [list $m [lsort [list $d $s]] $g $b $w $l]
    }
    set want [list \
        "sg13_lv_nmos {VSS Y} A VSS 0.74u 0.13u" "sg13_lv_pmos {VDD Y} A VDD 1.12u 0.13u" \
        "sg13_lv_nmos {VDD Y} Y VSS 0.74u 0.13u" "sg13_lv_nmos {VDD Y} Y VSS 0.74u 0.13u" \
        "sg13_lv_pmos {VSS Y} Y VDD 1.12u 0.13u" "sg13_lv_pmos {VSS Y} Y VDD 1.12u 0.13u"]
    if {[lsort $got] ne [lsort $want]} { error "devices differ:\n got  [join [lsort $got] "\n      "]\n want [join [lsort $want] "\n      "]" }
    if {![regexp -line {^\.subckt yq_inv_1 Y A VDD VSS$} $txt]} { error "port order is not Y A VDD VSS" }
}

case build-run-api "yaqa::build::run returns absolute paths gds lef spice pex that exist" {
    package require yaqa::build
    set d [file join [yt::rundir] api]
    set b [yaqa::build::run yq_inv_1 $d]
    foreach k {gds lef spice pex} {
        set p [dict get $b $k]
        if {[file pathtype $p] ne "absolute" || ![file isfile $p]} { error "$k: bad path '$p'" }
    }
    set f [open [dict get $b pex]]; set txt [read $f]; close $f
    if {![regexp -line {^C\S+ \S+ \S+ [0-9.e+-]+f?$} $txt]} { error "no capacitor in the pex netlist" }
}

case build-help "yaqa build --help exits 0" {
    set r [yt::yaqa build --help]
    yt::pass $r
    if {![regexp {usage: yaqa build} [dict get $r out]]} { error "no usage text" }
}

case build-unknown-cell "an unknown cell is bad input (exit 2)" {
    yt::fails [yt::yaqa build yq_nosuch_1] {unknown cell} 2
}

case build-no-cell "no cell given is bad input (exit 2)" {
    yt::fails [yt::yaqa build] {no cell given} 2
}

case build-missing-mag "a cell folder without its .mag is bad input (exit 2)" {
    set repo [yt::copy]
    file delete [file join $repo lib yq_inv_1 yq_inv_1.mag]
    file mkdir [file join $repo lib yq_inv_1]
    yt::fails [yt::yaqa -repo $repo build yq_inv_1] {missing layout source} 2
}

case build-garbled-mag "a garbled .mag line is bad input (exit 2)" {
    set repo [yt::copy]
    set p [file join $repo lib yq_inv_1 yq_inv_1.mag]
    set f [open $p]; set txt [read $f]; close $f
    # the first rect line loses its last coordinate
    if {[regsub -line {^rect (\S+) (\S+) (\S+) (\S+)$} $txt {rect \1 \2 \3} txt] != 1} { error "no rect line" }
    set f [open $p w]; puts -nonewline $f $txt; close $f
    yt::fails [yt::yaqa -repo $repo build yq_inv_1] {garbled \.mag} 2
}

case build-truncated-mag "a .mag cut short (no << end >>) is bad input (exit 2)" {
    set repo [yt::copy]
    set p [file join $repo lib yq_inv_1 yq_inv_1.mag]
    set f [open $p]; set txt [read $f]; close $f
    set f [open $p w]; puts -nonewline $f [string range $txt 0 [expr {[string length $txt] / 2}]]; close $f
    yt::fails [yt::yaqa -repo $repo build yq_inv_1] {garbled \.mag} 2
}

case build-unknown-layer "a .mag naming a layer Magic does not know is bad input (exit 2)" {
    set repo [yt::copy]
    set p [file join $repo lib yq_inv_1 yq_inv_1.mag]
    set f [open $p]; set txt [read $f]; close $f
    set txt [string map {"<< metal1 >>" "<< metalx >>"} $txt]
    set f [open $p w]; puts -nonewline $f $txt; close $f
    yt::fails [yt::yaqa -repo $repo build yq_inv_1] {magic could not build.*metalx} 2
}

case build-no-magic "magic not on PATH is bad input (exit 2)" {
    set bin [file join [yt::rundir] bin]
    file mkdir $bin
    file link -symbolic [file join $bin tclsh] [lindex [auto_execok tclsh] 0]
    set old $::env(PATH)
    set ::env(PATH) $bin
    try {
        set r [yt::yaqa build yq_inv_1]
    } finally {
        set ::env(PATH) $old
    }
    yt::fails $r {missing tool: 'magic'} 2
}

case build-mag-locked "a .mag that another program holds a lock on (a second Magic reading it, say) still builds" {
    set repo [yt::copy]
    set mag [file join $repo lib yq_inv_1 yq_inv_1.mag]
    # a Python that holds a POSIX write lock on the .mag (Magic's own kind of
    # lock) until its stdin closes
    set holder [open [list | $::env(PYTHON_EXE) -c {
import fcntl, sys
f = open(sys.argv[1], "r+")
fcntl.lockf(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
print("locked", flush=True)
sys.stdin.read()
} $mag] r+]
    try {
        if {[gets $holder] ne "locked"} { error "could not lock $mag" }
        set r [yt::yaqa -repo $repo build yq_inv_1]
    } finally {
        close $holder
    }
    yt::pass $r " with the .mag locked"
}

case build-watchdog "planted: build-gatpoly-short.patch (a GatPoly rectangle of yq_inv_1 cut 0.02 um short of its strap, on which Magic's second ext2spice never ends): yaqa build ends, stopped by its watchdog (build.watchdog 10 s in the copy), after the first ext2spice wrote its netlist, and fails (exit 1) saying so" {
    set repo [yt::copy]
    yt::patch $repo build-gatpoly-short.patch
    # the copy's specification states a shorter watchdog (the build of
    # yq_inv_1 takes about 1 s): the run is stopped after 10 s, not 60
    set p [file join $repo spec drc.spec]
    set txt [yaqa::util::slurp $p]
    if {[regsub -line {^value build.watchdog +\S+} $txt "value build.watchdog  10" txt] != 1} { error "no build.watchdog line" }
    yaqa::util::spit $p $txt
    set r [yt::yaqa -repo $repo build yq_inv_1]
    yt::fails $r {magic did not end within the watchdog's 10 s and was stopped} 1
    if {![regexp {FAIL magic:} [dict get $r out]]} { error "no FAIL line for magic:\n[yt::tail [dict get $r out]]" }
    # stopped in the step that never ends (the second ext2spice), not before:
    # the first ext2spice's netlist is written
    set spice [file join [yt::rundir] build yq_inv_1 yq_inv_1.spice]
    if {![file exists $spice] || ![regexp -line {^\.subckt yq_inv_1 } [yaqa::util::slurp $spice]]} {
        error "Magic was stopped before its first ext2spice wrote $spice"
    }
    # nothing of the stopped Magic is left running in the run folder
    set left {}
    foreach c [glob -nocomplain /proc/\[0-9\]*/cwd] {
        if {![catch {file readlink $c} d] && [string first [yt::rundir] $d] == 0} { lappend left $c }
    }
    if {[llength $left]} { error "processes still running in [yt::rundir]: $left" }
}

case build-watchdog-garbled "a watchdog time that is not a positive number is bad input (exit 2), never an unlimited run" {
    foreach bad {0 -5 soon} {
        set repo [yt::copy]
        set p [file join $repo spec drc.spec]
        set f [open $p]; set txt [read $f]; close $f
        if {[regsub -line {^value build.watchdog +\S+} $txt "value build.watchdog  $bad" txt] != 1} { error "no build.watchdog line" }
        set f [open $p w]; puts -nonewline $f $txt; close $f
        yt::fails [yt::yaqa -repo $repo build yq_inv_1] {not a (positive )?number|not a positive number} 2
    }
}

case build-views-once "yaqa::build::views builds a cell once in a run: a second call returns the same views without running Magic again; a failed build fails again without being tried again" {
    package require yaqa::build
    set b1 [yaqa::build::views yq_inv_1]
    set gds [dict get $b1 gds]
    set log [dict get $b1 log]
    set m1 [file mtime $gds]
    # a second call must not run Magic again: its log and GDS stay as they are
    file delete $log
    after 1100
    set b2 [yaqa::build::views yq_inv_1]
    if {$b2 ne $b1} { error "second call gave other views" }
    if {[file exists $log] || [file mtime $gds] != $m1} { error "second call ran Magic again" }
    # a copy whose .mag is garbled: the error is raised on each call, the build tried once
    set repo [yt::copy]
    set p [file join $repo lib yq_inv_1 yq_inv_1.mag]
    set f [open $p a]; puts $f "junk line"; close $f
    set code [catch {exec tclsh << [string map [list @LIB@ [file join $repo tcl]] {
        set auto_path [linsert $auto_path 0 @LIB@]
        package require yaqa::build
        set n 0
        foreach i {1 2} { if {[catch {yaqa::build::views yq_inv_1} m]} { incr n; puts "error $i: $m" } }
        puts "errors $n"
    }]} out]
    if {![regexp {errors 2} $out] || [llength [regexp -all -inline {build yq_inv_1: Magic in batch} $out]] != 1} {
        error "expected two errors from one build attempt, got:\n$out"
    }
}
