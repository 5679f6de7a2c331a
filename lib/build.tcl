# build.tcl -- 'yaqa build CELL': Magic in batch turns a yq cell's layout
# source (lib/CELL/CELL.mag) into the views every other check reads:
#
#   CELL.gds        GDS with prBoundary (from the FIXED_BBOX property) and the
#                   row's pSD bands (row.psd_low, row.psd_high, row.psd_ext)
#                   added by lib/magic/psd.py: Magic does not draw pSD to
#                   the cell edge (kit and tool notes, section 'Magic')
#   CELL.ext        Magic's extraction
#   CELL.spice      ext2spice lvs: devices and connectivity, for LVS
#   CELL.pex.spice  ext2spice with every parasitic capacitance (cthresh 0)
#   CELL.lef        lef write -nomaster -pinonly (the labelled port shapes are
#                   the pins; the rest of each net is obstruction)
#
# The Magic side is lib/magic/build.tcl, run as
#   magic -dnull -noconsole -rcfile <kit magicrc> <start file>
# where the start file (written in the run folder) sets yq(mag) yq(cell)
# yq(out) and sources it.
#
# Other packages call yaqa::build::run CELL DIR, which returns a dict with
# the absolute paths gds lef spice pex (and ext, log, width, height). Bad
# input (unknown cell, missing or garbled .mag, magic not on PATH, kit not
# found) raises a {YAQA INPUT} error; a build that ran and left an output
# missing raises an error with -errorcode {YAQA BUILD}.

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package require yaqa::spice
package provide yaqa::build 0.1

namespace eval yaqa::build {
    variable built {}
}

# usage -- the help text.
proc yaqa::build::usage {} {
    puts "usage: yaqa build CELL ... ?--update-lef?"
    puts "  Magic in batch (kit magicrc): lib/CELL/CELL.mag -> GDS (prBoundary, pSD bands),"
    puts "  Magic extraction, ext2spice lvs netlist, netlist with parasitic capacitance, LEF"
    puts "  (lef write -nomaster -pinonly), into runs/build/CELL; report.txt there."
    puts "  --update-lef  also copy the regenerated LEF over the committed lib/CELL/CELL.lef"
    puts "  exit 0 every view built; 1 a view is missing; 2 bad input (unknown cell, missing or"
    puts "  garbled .mag, magic not on PATH, kit not found)"
}

# main -- 'yaqa build CELL ...'; 0 when every view of every cell was built.
proc yaqa::build::main {argv} {
    lassign [yaqa::util::parse_opts $argv {help flag update-lef flag}] o words
    if {[dict get $o help]} {
        usage
        return 0
    }
    if {![llength $words]} {
        usage
        yaqa::util::fail "no cell given"
    }
    set rc 0
    foreach cell $words {
        if {[one $cell [dict get $o update-lef]] != 0} { set rc 1 }
    }
    return $rc
}

# one -- build one cell into runs/build/CELL with its report; 0 if all built.
proc yaqa::build::one {cell update_lef} {
    yaqa::util::cell_dir $cell
    set dir [file join [yaqa::util::runs_root] build $cell]
    set t0 [clock milliseconds]
    try {
        set b [views $cell]
    } trap {YAQA BUILD} {msg} {
        set rep [yaqa::util::report_open $dir "yaqa build $cell"]
        set rep [yaqa::util::report_check $rep magic 0 $msg]
        return [yaqa::util::report_close $rep]
    } trap {YAQA INPUT} {msg opts} {
        # bad input: the report says so, then the dispatcher exits 2
        file mkdir $dir
        set rep [yaqa::util::report_open $dir "yaqa build $cell"]
        yaqa::util::report_close [yaqa::util::report_check $rep input 0 $msg]
        return -options $opts $msg
    }
    set rep [yaqa::util::report_open $dir "yaqa build $cell"]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rep [yaqa::util::report_check $rep magic 1 "build ran in $dt s, log [dict get $b log]"]
    foreach {k what} {gds "GDS with prBoundary and pSD bands" spice "ext2spice lvs netlist"
                      pex "netlist with parasitic capacitance" lef "LEF"} {
        set rep [yaqa::util::report_check $rep $k 1 "$what: [dict get $b $k] ([dict get $b $k.detail])"]
    }
    set rep [yaqa::util::report_note $rep "cell size [dict get $b width] x [dict get $b height] um"]
    set rep [yaqa::util::report_note $rep "Magic's own DRC (style drc(full)): [dict get $b magic_drc] errors (figure only; the verdict is yaqa drc)"]
    if {$update_lef} {
        set dst [yaqa::util::path lib $cell $cell.lef]
        file copy -force [dict get $b lef] $dst
        set rep [yaqa::util::report_note $rep "copied the regenerated LEF to $dst"]
    }
    return [yaqa::util::report_close $rep]
}

# views -- CELL's views, built at most once in a run (one process) into
# runs/build/CELL: the first call builds them with run, later calls return
# the same dict, or raise the same error again. 'yaqa all' builds each cell
# once this way, and every check of that run reads these views.
proc yaqa::build::views {cell} {
    variable built
    set key [list [yaqa::util::runs_root] $cell]
    if {![dict exists $built $key]} {
        yaqa::util::progress "build $cell: Magic in batch"
        yaqa::util::cell_dir $cell
        set code [catch {run $cell [yaqa::util::rundir build $cell]} res opts]
        dict set built $key [list $code $res $opts]
    }
    lassign [dict get $built $key] code res opts
    if {$code} {
        return -options $opts $res
    }
    return $res
}

# mag_check -- bad input unless PATH is a well-formed Magic layout of the
# kit's technology: every line one of Magic's .mag statements.
proc yaqa::build::mag_check {path cell} {
    set lines [split [string trimright [yaqa::util::slurp $path]] \n]
    set tech [yaqa::spec::get build.mag_tech]
    if {[lindex $lines 0] ne "magic"} {
        yaqa::util::fail "garbled .mag $path: first line is not 'magic'"
    }
    set int {-?[0-9]+}
    set i4 "$int +$int +$int +$int"
    set forms [list \
        "^tech +\\S+\$" "^magscale +$int +$int\$" "^timestamp +$int\$" \
        "^<< +\[a-zA-Z0-9_]+ +>>\$" "^rect +$i4\$" "^tri +$i4 +\[nsew]{1,2}\$" \
        "^rlabel +\\S+( +s)? +$i4 +$int +\\S.*\$" "^flabel +\\S+( +s)? +$i4 +.*\$" \
        "^port +$int +\[nsew]+ +\\S+ +\\S+( +(abutment|ring|feedthrough))?\$" "^use +\\S+( +\\S+)*\$" \
        "^array +$int +$int +$int +$int +$int +$int\$" \
        "^transform +$int +$int +$int +$int +$int +$int\$" "^box +$i4\$" \
        "^string +\\S+ .*\$" "^parent +\\S+.*\$"]
    set n 0
    set seen_tech ""
    set seen_end 0
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string trimright $line]
        if {$line eq "<< end >>"} { set seen_end 1; continue }
        if {$seen_end} {
            yaqa::util::fail "garbled .mag $path: text after '<< end >>' (line [expr {$n + 1}])"
        }
        set ok 0
        foreach f $forms {
            if {[regexp -- $f $line]} { set ok 1; break }
        }
        if {!$ok} {
            yaqa::util::fail "garbled .mag $path, line [expr {$n + 1}]: '$line'"
        }
        regexp {^tech +(\S+)$} $line -> seen_tech
    }
    if {!$seen_end} {
        yaqa::util::fail "garbled .mag $path: no '<< end >>' line (truncated?)"
    }
    if {$seen_tech ne $tech} {
        yaqa::util::fail "garbled .mag $path: technology '$seen_tech', not '$tech'"
    }
}

# magic_errors -- the lines of a Magic log that report a problem reading or
# writing the layout.
proc yaqa::build::magic_errors {log} {
    set bad {}
    foreach line [split [yaqa::util::slurp $log] \n] {
        if {[regexp -nocase {error|unknown|unrecognized|not a magic|couldn't|cannot|can't|bad |invalid|abort|segmentation} $line]
            && ![regexp {RLIMIT_NOFILE} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# run -- build CELL into folder DIR (made if missing); returns a dict with
# the absolute paths gds lef spice pex ext log and the cell's width, height
# (um). Bad input raises {YAQA INPUT}; a missing output raises {YAQA BUILD}.
proc yaqa::build::run {cell dir} {
    set cdir [yaqa::util::cell_dir $cell]
    set mag  [yaqa::util::need_file [file join $cdir $cell.mag] "layout source (.mag)"]
    mag_check $mag $cell
    set magic [yaqa::util::need_tool magic]
    set kit   [yaqa::spec::kit]
    set rc    [yaqa::util::need_file [file join $kit [yaqa::spec::get kit.magicrc]] "kit Magic start-up file"]
    set py    [yaqa::util::python]
    set dir   [file normalize $dir]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir $cell.* build.status magic.log start.tcl] {
        file delete -force $f
    }
    set script [yaqa::util::path lib magic build.tcl]
    yaqa::util::spit [file join $dir start.tcl] [join [list \
        [list set yq(mag) [file normalize $mag]] \
        [list set yq(cell) $cell] \
        [list set yq(out) $dir] \
        [list source $script]] \n]\n
    set log [file join $dir magic.log]
    try {
        set code [yaqa::util::run_watched $dir $log [yaqa::spec::num build.watchdog] \
                      $magic -dnull -noconsole -rcfile $rc start.tcl]
    } trap {YAQA TIMEOUT} {msg} {
        return -code error -errorcode {YAQA BUILD} "$msg (spec build.watchdog)"
    }
    set status [file join $dir build.status]
    if {![file exists $status]} {
        return -code error -errorcode {YAQA BUILD} "magic exited $code without a build status (log $log)"
    }
    set st [split [string trim [yaqa::util::slurp $status]] \n]
    set why [concat [lsearch -all -inline $st error:*] [magic_errors $log]]
    if {[llength $why]} {
        yaqa::util::fail "magic could not build $cell from $mag: [join [lrange $why 0 4] {; }] (log $log)"
    }
    # a Magic that crashes or stops early has not written the closing
    # 'ok', and one that fails on its way out exits non-zero
    if {[lindex $st end] ne "ok"} {
        return -code error -errorcode {YAQA BUILD} "magic exited $code without the closing 'ok' build status (last: '[lindex $st end]'; log $log)"
    }
    if {$code != 0} {
        return -code error -errorcode {YAQA BUILD} "magic exited $code after its 'ok' build status (log $log)"
    }
    # the abutment box, in um (Magic prints it with 'units microns')
    set fb [lrange [lsearch -inline $st {fixed_bbox *}] 1 end]
    if {[llength $fb] != 4 || ![string is list $fb]} {
        return -code error -errorcode {YAQA BUILD} "no abutment box in the build status ($status)"
    }
    lassign $fb bx0 by0 bx1 by1
    set out [dict create log $log width [expr {$bx1 - $bx0}] height [expr {$by1 - $by0}]]
    set md [lindex [lsearch -inline $st {magic_drc *}] 1]
    dict set out magic_drc [expr {$md eq "" ? "unknown" : $md}]

    # pSD bands of the row, past the cell edge, into the final GDS
    set raw [file join $dir $cell.magic.gds]
    set gds [file join $dir $cell.gds]
    if {![file exists $raw] || [file size $raw] == 0} {
        return -code error -errorcode {YAQA BUILD} "magic wrote no GDS ($raw)"
    }
    set plog [file join $dir psd.log]
    set args [list $py [yaqa::util::path lib magic psd.py] $raw $gds $cell [yaqa::spec::num row.psd_ext]]
    foreach band {row.psd_low row.psd_high} {
        lappend args [join [yaqa::spec::get $band] :]
    }
    set pcode [yaqa::util::run $dir $plog {*}$args]
    set ptext [yaqa::util::slurp $plog]
    if {$pcode != 0 || ![regexp {psd W=[0-9.]+ bands=2} $ptext]} {
        return -code error -errorcode {YAQA BUILD} "adding the pSD bands failed: [string trim $ptext]"
    }
    dict set out gds $gds
    dict set out gds.detail "prBoundary [format %.3f [dict get $out width]] x [format %.3f [dict get $out height]] um, pSD bands added"

    # the text views: present, non-empty, of this cell
    dict set out ext [file join $dir $cell.ext]
    foreach {k f} [list spice $cell.spice pex $cell.pex.spice lef $cell.lef ext $cell.ext] {
        set p [file join $dir $f]
        if {![file exists $p] || [file size $p] == 0} {
            return -code error -errorcode {YAQA BUILD} "magic wrote no $k view ($p)"
        }
        dict set out $k $p
    }
    # each netlist read by yaqa::spice: the subcircuit of the cell, its
    # devices (X or M lines) and capacitors (C lines) counted
    foreach k {spice pex} {
        set path [dict get $out $k]
        try {
            set sub [yaqa::spice::subckt [yaqa::spice::readfile $path] $cell [file tail $path]]
        } trap {YAQA INPUT} {msg} {
            return -code error -errorcode {YAQA BUILD} "$k view has no .subckt $cell ... .ends: $msg"
        }
        set kinds [lmap rec [dict get $sub lines] {string toupper [string index [string trimleft [lindex $rec 1]] 0]}]
        set ndev [llength [lsearch -all -regexp $kinds {^[XM]$}]]
        set ncap [llength [lsearch -all -exact $kinds C]]
        dict set out $k.detail "$ndev devices, $ncap capacitors"
        if {$ndev == 0 || ($k eq "pex" && $ncap == 0)} {
            return -code error -errorcode {YAQA BUILD} "$k view has $ndev devices and $ncap capacitors"
        }
    }
    package require yaqa::lef
    if {[catch {yaqa::lef::macro [yaqa::lef::readfile [dict get $out lef]] $cell [dict get $out lef]} m]} {
        return -code error -errorcode {YAQA BUILD} "LEF view unreadable: $m"
    }
    dict set out lef.detail "SIZE [join [dict get $m size] { BY }], pins [dict keys [dict get $m pins]]"
    return $out
}
