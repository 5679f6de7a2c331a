# lvs.tcl -- 'yaqa lvs CELL|FOLDER': each cell's layout against its
# hand-written CDL (lib/CELL/CELL.cdl), in four gates:
#
#   klayout-lvs  the kit's KLayout LVS (run_lvs.py, deck sg13g2.lvs) on the
#                GDS that 'yaqa build' writes, against the CDL as it is;
#   netgen-lvs   netgen with the kit's set-up (ihp-sg13g2_setup.tcl) on
#                Magic's extraction, against a SPICE copy of the CDL;
#   cdl-header   the CDL's .SUBCKT port order against the specification
#                (cell.CELL.ports), and the ports against the pins of the
#                committed LEF (lib/CELL/CELL.lef). Both LVS tools match a
#                cell's top-level pins by name, so neither sees a reordered
#                .SUBCKT line on its own.
#   device-list  the unmerged device list of Magic's extraction (the build's
#                ext2spice lvs netlist) against the CDL's device lines, as
#                multisets of (model, W, L, terminal nets): W and L within
#                the netgen tolerance, source and drain an unordered pair.
#                Both LVS tools merge parallel devices (W added), so the
#                two compensation devices of a pair are compared by them as
#                one device of the summed W; this gate sees how the W is
#                split between devices and how many there are (Magic's
#                ext2spice merges no devices: 'ext2spice merge' is 'none',
#                also after 'ext2spice lvs', in Magic 8.3.629). Nets are
#                compared by name: the ports by their names, as both tools
#                do; an internal net must carry the same name in the layout
#                (a label) and the CDL, or its devices are unmatched.
#
# Verdicts come from the tools' report text, never from their exit codes:
# run_lvs.py exits 0 on a mismatch, netgen exits 0 on a mismatch and prints
# "Circuits match uniquely." even when "Property errors were found." follows.
# A verdict that is missing, garbled or contradicted fails the gate.
#
# Tolerances are the tools' own (spec/lvs.spec): KLayout flags a W or L
# difference 2|a-b|/(a+b) above 1e-6, the kit's netgen set-up above 0.01;
# device-list uses the netgen one (lvs.netgen.mos_rel_tol).

package require Tcl 8.6
package require yaqa::util
package require yaqa::spec
package require yaqa::spice
package require json
package require yaqa::lef
package provide yaqa::lvs 0.1

namespace eval yaqa::lvs {}

# usage -- the help text.
proc yaqa::lvs::usage {} {
    puts "usage: yaqa lvs CELL|FOLDER ...   (FOLDER: lib/ or lib/CELL)"
    puts "  builds each cell (yaqa build), then four gates, each with its verdict:"
    puts "  klayout-lvs  the kit's run_lvs.py on the GDS against lib/CELL/CELL.cdl"
    puts "  netgen-lvs   netgen (kit set-up) on Magic's extraction against the same CDL"
    puts "  cdl-header   .SUBCKT port order = spec cell.CELL.ports = pins of lib/CELL/CELL.lef"
    puts "  device-list  Magic's extraction, devices unmerged, against the CDL's device lines:"
    puts "               (model, W, L, nets) each, W and L within lvs.netgen.mos_rel_tol"
    puts "  exit 0 only if every gate of every cell passes; report.txt in runs/lvs/CELL"
}

# main -- 'yaqa lvs CELL|FOLDER ...'; 0 if every gate of every cell passed.
proc yaqa::lvs::main {argv} {
    lassign [yaqa::util::parse_opts $argv {help flag}] o words
    if {[dict get $o help]} {
        usage
        return 0
    }
    set cells [yaqa::util::targets $words lvs]
    # Tools and kit first: a missing one is bad input, before any work.
    # (kit_lvs finds the Python and the kit's run_lvs.py itself: checked here.)
    yaqa::util::python
    runner
    set tools [dict create netgen [yaqa::util::need_tool netgen] \
                   klayout [yaqa::util::need_tool klayout]]
    set kit [yaqa::spec::kit]
    dict set tools setup [yaqa::util::need_file [file join $kit [yaqa::spec::get kit.netgen_setup]] "kit netgen set-up"]
    # The device-list gate's values too (a missing one is bad input).
    yaqa::spec::num lvs.netgen.mos_rel_tol
    yaqa::spec::get lvs.device_list.models
    # Each cell's inputs too, before the first build.
    set inputs {}
    foreach cell $cells {
        dict set inputs $cell [inputs $cell]
    }
    package require yaqa::build
    set rc 0
    foreach cell $cells {
        if {[cell $cell [dict get $inputs $cell] $tools] != 0} { set rc 1 }
    }
    return $rc
}

# inputs -- a cell's committed inputs: dict {cdl lef ports}, or bad input.
proc yaqa::lvs::inputs {cell} {
    set src [yaqa::util::cell_dir $cell]
    return [dict create \
                cdl [yaqa::util::need_file [file join $src $cell.cdl] "CDL"] \
                lef [yaqa::util::need_file [file join $src $cell.lef] "LEF"] \
                ports [yaqa::spec::get cell.$cell.ports]]
}

# cell -- build one cell, run the four gates, write report.txt; 0 if all pass.
proc yaqa::lvs::cell {cell in tools} {
    dict with in {}
    set dir [yaqa::util::rundir lvs $cell]
    yaqa::util::progress "lvs $cell: building the layout (yaqa build)"
    set missing {}
    try {
        set built [yaqa::build::views $cell]
        foreach k {gds spice} {
            if {![dict exists $built $k] || ![file isfile [dict get $built $k]]
                || [file size [dict get $built $k]] == 0} {
                lappend missing $k
            }
        }
    } trap {YAQA INPUT} {msg opts} {
        return -options $opts $msg
    } on error {msg} {
        set missing "(build error: $msg)"
    }
    if {[llength $missing]} {
        # Nothing to compare: the check could not run, so it fails.
        set rep [yaqa::util::report_open $dir "yaqa lvs $cell"]
        set rep [yaqa::util::report_check $rep build 0 "yaqa build gave no usable [join $missing {, }]"]
        return [yaqa::util::report_close $rep]
    }
    return [check $cell [dict get $built gds] [dict get $built spice] $cdl $lef $ports $dir $tools]
}

# check -- the four gates on given files; writes report.txt in dir and
# returns 0 if all passed, 1 otherwise.
proc yaqa::lvs::check {cell gds spice cdl lef ports dir tools} {
    set rep [yaqa::util::report_open $dir "yaqa lvs $cell"]
    set rep [yaqa::util::report_note $rep "layout: $gds"]
    set rep [yaqa::util::report_note $rep "Magic extraction: $spice"]
    set rep [yaqa::util::report_note $rep "CDL: $cdl"]
    set rep [yaqa::util::report_note $rep "MOS W/L tolerance (relative): KLayout\
        [yaqa::spec::get lvs.klayout.mos_rel_tol], netgen [yaqa::spec::get lvs.netgen.mos_rel_tol] (spec/lvs.spec)"]

    yaqa::util::progress "lvs $cell: kit KLayout LVS"
    set t0 [clock milliseconds]
    set kl [watched {kit_lvs $gds $cdl $cell [file join $dir klayout]}]
    set rep [yaqa::util::report_check $rep klayout-lvs [dict get $kl ok] \
                 "[dict get $kl detail] ([elapsed $t0])"]

    yaqa::util::progress "lvs $cell: netgen on Magic's extraction"
    set t0 [clock milliseconds]
    set ng [watched {netgen $cell $spice $cdl [file join $dir netgen] $tools}]
    set rep [yaqa::util::report_check $rep netgen-lvs [dict get $ng ok] \
                 "[dict get $ng detail] ([elapsed $t0])"]

    set hd [header $cell $cdl $lef $ports]
    set rep [yaqa::util::report_check $rep cdl-header [dict get $hd ok] [dict get $hd detail]]

    set dl [device_list $cell $spice $cdl]
    set rep [yaqa::util::report_check $rep device-list [dict get $dl ok] [dict get $dl detail]]
    return [yaqa::util::report_close $rep]
}

# watched -- the verdict of a gate SCRIPT (run in the caller), or a failed
# verdict when a tool of it was stopped by its watchdog.
proc yaqa::lvs::watched {script} {
    try {
        return [uplevel 1 $script]
    } trap {YAQA TIMEOUT} {msg} {
        return [verdict 0 $msg]
    }
}

# elapsed -- seconds since a [clock milliseconds] stamp, as text.
proc yaqa::lvs::elapsed {t0} {
    return [format "%.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# verdict -- a gate's result as a dict {ok detail}.
proc yaqa::lvs::verdict {ok detail} {
    return [dict create ok [expr {$ok ? 1 : 0}] detail $detail]
}

# ---- (a) the kit's KLayout LVS ---------------------------------------------

# runner -- the kit's run_lvs.py (kit.run_lvs), or bad input if it is missing.
proc yaqa::lvs::runner {} {
    return [yaqa::util::need_file [file join [yaqa::spec::kit] [yaqa::spec::get kit.run_lvs]] "kit LVS runner"]
}

# kit_lvs -- the kit's run_lvs.py on GDS (top cell CELL) against the netlist
# CDL (subcircuit CELL), run in folder DIR, in MODE (deep or flat:
# --run_mode=MODE; "": run_lvs.py's own default, flat). Used by the
# klayout-lvs gate of 'yaqa lvs' and by the block's LVS gate (yaqa::block).
# Returns the verdict {ok detail} read from its logs (kl_verdict); a
# non-zero exit or a crash logged (a traceback, an exception) fails it.
proc yaqa::lvs::kit_lvs {gds cdl cell dir {mode ""}} {
    if {$mode ni {"" deep flat}} {
        yaqa::util::fail "LVS run mode '$mode' is neither deep nor flat"
    }
    set opts [expr {$mode eq "" ? {} : [list --run_mode=$mode]}]
    file mkdir $dir
    # the logs of an earlier run in DIR must give no verdict
    foreach f [glob -nocomplain -directory $dir lvs_run_*.log *.lvsdb [lindex [split [file tail $gds] .] 0].log] {
        file delete $f
    }
    set out [file join $dir run_lvs.out]
    set rc [yaqa::util::run $dir $out [yaqa::util::python] [runner] {*}$opts \
                --layout=[file normalize $gds] --netlist=[file normalize $cdl] \
                --run_dir=[file normalize $dir] --topcell=$cell]
    # run_lvs.py names the deck's log after the layout file up to its first dot.
    set base [lindex [split [file tail $gds] .] 0]
    set v [kl_verdict [file join $dir $base.log] [glob -nocomplain -directory $dir lvs_run_*.log]]
    if {$rc != 0} {
        return [verdict 0 "run_lvs.py exited $rc; [dict get $v detail]; see $out"]
    }
    set crash [crash_lines [list $out [file join $dir $base.log] {*}[glob -nocomplain -directory $dir lvs_run_*.log]]]
    if {[llength $crash]} {
        return [verdict 0 "[dict get $v detail], but the logs show a crash: [join [lrange $crash 0 2] { | }] (see $out)"]
    }
    return $v
}

# crash_lines -- the lines of the given log files (those that exist) that
# tell of a crash: a Python traceback or exception, a KLayout internal
# error, a segmentation fault.
proc yaqa::lvs::crash_lines {logs} {
    set bad {}
    foreach f $logs {
        if {![file isfile $f]} continue
        foreach line [split [yaqa::util::slurp $f] \n] {
            if {[regexp -nocase {traceback|exception|internal error|segmentation fault} $line]} {
                lappend bad [string trim $line]
            }
        }
    }
    return $bad
}

# kl_verdict -- the KLayout verdict from the deck's log (the "Congratulations!
# Netlists match." / "Netlists don't match" lines) and run_lvs.py's own log
# (its summary line "| Status | PASS |"). Both must be found and agree.
proc yaqa::lvs::kl_verdict {decklog mainlogs} {
    if {![file isfile $decklog]} {
        return [verdict 0 "no KLayout deck log [file tail $decklog]: no verdict"]
    }
    set text [yaqa::util::slurp $decklog]
    set yes [string match "*Congratulations! Netlists match.*" $text]
    set no [string match "*Netlists don't match*" $text]
    if {$yes && $no} {
        return [verdict 0 "deck log [file tail $decklog] says both 'match' and 'don't match'"]
    }
    if {!$yes && !$no} {
        return [verdict 0 "deck log [file tail $decklog] has no verdict line"]
    }
    if {[llength $mainlogs] != 1} {
        return [verdict 0 "expected one run_lvs.py log (lvs_run_*.log), found [llength $mainlogs]: no Status line"]
    }
    set status {}
    foreach line [split [yaqa::util::slurp [lindex $mainlogs 0]] \n] {
        if {[regexp {\|\s*Status\s*\|\s*(\S+)\s*\|} $line -> s]} { lappend status $s }
    }
    if {[llength $status] != 1} {
        return [verdict 0 "run_lvs.py log has [llength $status] 'Status' lines, not one"]
    }
    set status [lindex $status 0]
    set deck [expr {$yes ? "Netlists match" : "Netlists don't match"}]
    if {$yes && $status eq "PASS"} {
        return [verdict 1 "deck: $deck; Status: PASS"]
    }
    if {$no && $status eq "FAIL"} {
        return [verdict 0 "deck: $deck; Status: FAIL"]
    }
    return [verdict 0 "deck: $deck, but Status: $status (verdicts disagree)"]
}

# ---- (b) netgen on Magic's extraction -------------------------------------

# ref_spice -- the SPICE copy of a CDL that netgen reads, written to OUT by
# yaqa::spice::from_cdl (nothing is taken from the layout):
#   * a device line 'M...' becomes 'XM...': Magic writes the kit's MOS
#     devices as subcircuit instances (X lines) of sg13_lv_nmos/pmos, and
#     netgen compares an instance only with one of the same kind;
#   * a CDL '/' before a subcircuit name on an X line is dropped;
#   * continuation lines are joined.
# Every other line is copied as it is. A garbled CDL (yaqa::spice::lines)
# is an error {YAQA INPUT}.
proc yaqa::lvs::ref_spice {cdl out} {
    yaqa::util::spit $out [yaqa::spice::from_cdl [yaqa::util::slurp $cdl] [file tail $cdl]]
    return $out
}

# netgen -- netgen with the kit set-up on Magic's extraction against the
# SPICE copy of the CDL, in folder dir; returns the verdict from its report.
proc yaqa::lvs::netgen {cell spice cdl dir tools} {
    file mkdir $dir
    set lay [file join $dir layout.spice]
    file copy -force $spice $lay
    try {
        set ref [ref_spice $cdl [file join $dir ref.spice]]
    } trap {YAQA INPUT} {msg} {
        # a CDL netgen cannot be given: the gate fails
        return [verdict 0 "CDL: $msg"]
    }
    set out [file join $dir out.txt]
    # File names relative to the run folder (util::run runs in it): netgen
    # writes no report at all when its report path contains the string
    # 'nolog' anywhere (netgen.tcl, proc netgen::lvs), so a run folder of
    # that name must not reach it.
    set rc [yaqa::util::run $dir [file join $dir netgen.log] [dict get $tools netgen] -batch lvs \
                "layout.spice $cell" "ref.spice $cell" [dict get $tools setup] out.txt -json]
    set v [ng_verdict $cell $out [file rootname $out].json]
    if {$rc != 0} {
        return [verdict 0 "netgen exited $rc; [dict get $v detail]"]
    }
    return $v
}

# ng_verdict -- the netgen verdict from its report (the 'Final result:'
# block) and its JSON (the top cell's bad nets, bad devices and property
# errors). A pass needs "Circuits match uniquely." with no "Property errors
# were found.", and a JSON that shows no error either.
proc yaqa::lvs::ng_verdict {cell out json} {
    if {![file isfile $out]} {
        return [verdict 0 "no netgen report [file tail $out]: no verdict"]
    }
    set text [yaqa::util::slurp $out]
    set at [string last "Final result:" $text]
    if {$at < 0} {
        return [verdict 0 "netgen report has no 'Final result:' line"]
    }
    set final [string range $text $at end]
    set unique [string match "*Circuits match uniquely.*" $final]
    set props [string match "*Property errors were found.*" $final]
    set words [string trim [regsub -all {\s+} [string range $final 13 end] " "]]
    if {!$unique} {
        return [verdict 0 "netgen final result: $words"]
    }
    if {$props} {
        return [verdict 0 "netgen: circuits match, but property errors were found[ng_props $json $cell]"]
    }
    set js [ng_json $json $cell]
    if {![dict get $js ok]} {
        return [verdict 0 "netgen report says 'Circuits match uniquely.', but its JSON: [dict get $js detail]"]
    }
    return [verdict 1 "netgen: Circuits match uniquely, no property errors ([dict get $js detail])"]
}

# ng_json -- read netgen's JSON: the entry of the top cell must list no bad
# nets, no bad devices and no property errors. Returns {ok detail}.
proc yaqa::lvs::ng_json {json cell} {
    if {![file isfile $json]} {
        return [verdict 0 "no JSON report [file tail $json]"]
    }
    if {[catch {json::json2dict [yaqa::util::slurp $json]} data]} {
        return [verdict 0 "garbled JSON report: $data"]
    }
    set top {}
    foreach e $data {
        if {[catch {dict get $e name} n]} continue
        if {$n eq [list $cell $cell]} { set top $e }
    }
    if {$top eq ""} {
        return [verdict 0 "JSON has no entry for $cell"]
    }
    foreach k {devices nets badnets badelements} {
        if {![dict exists $top $k]} {
            return [verdict 0 "JSON entry of $cell lacks '$k'"]
        }
    }
    set bad {}
    foreach k {badnets badelements properties} {
        if {[dict exists $top $k] && [llength [dict get $top $k]]} { lappend bad $k }
    }
    lassign [dict get $top nets] n1 n2
    if {$n1 != $n2} { lappend bad "nets $n1 vs $n2" }
    lassign [dict get $top devices] d1 d2
    if {[lsort $d1] ne [lsort $d2]} { lappend bad "devices {$d1} vs {$d2}" }
    if {[dict exists $top pins]} {
        lassign [dict get $top pins] p1 p2
        if {[lsort $p1] ne [lsort $p2]} { lappend bad "pins {$p1} vs {$p2}" }
    }
    if {[llength $bad]} {
        return [verdict 0 "JSON lists [join $bad {, }]"]
    }
    set ndev 0
    foreach d [lindex [dict get $top devices] 0] { incr ndev [lindex $d 1] }
    return [verdict 1 "JSON: $ndev devices after parallel merging, $n1 nets, no bad nets or devices"]
}

# ng_props -- the property errors of the JSON as text (" : w 7.4e-7 vs ...").
proc yaqa::lvs::ng_props {json cell} {
    if {[catch {json::json2dict [yaqa::util::slurp $json]} data]} { return "" }
    foreach e $data {
        if {[catch {dict get $e name} n] || $n ne [list $cell $cell]} continue
        if {![dict exists $e properties]} { return "" }
        set out {}
        foreach pair [dict get $e properties] {
            lassign $pair a b
            lappend out "[lindex $a 0] [join [lindex $a 1]] vs [lindex $b 0] [join [lindex $b 1]]"
        }
        return ": [join $out {; }]"
    }
    return ""
}

# ---- (c) the CDL header against the specification and the LEF -------------

# header -- the CDL's .SUBCKT port order must equal the specification's
# cell.CELL.ports; the ports must equal the LEF's pin set and the CDL's
# *.PININFO names; the subcircuit must end with .ENDS.
proc yaqa::lvs::header {cell cdl lef ports} {
    set c [cdl_subckt [yaqa::util::slurp $cdl] $cell [file tail $cdl]]
    if {[dict exists $c error]} {
        return [verdict 0 "CDL: [dict get $c error]"]
    }
    set got [dict get $c ports]
    set bad {}
    if {$got ne $ports} {
        lappend bad "CDL .SUBCKT ports '$got' differ from spec cell.$cell.ports '$ports'"
    }
    set macros [dict get [yaqa::lef::readfile $lef] macros]
    if {![dict exists $macros $cell]} {
        lappend bad "LEF has no MACRO $cell"
    } elseif {[lsort [set pins [dict keys [dict get $macros $cell pins]]]] ne [lsort $got]} {
        lappend bad "LEF pins '[lsort $pins]' differ from CDL ports '[lsort $got]'"
    }
    set info [dict get $c pininfo]
    if {![llength $info]} {
        lappend bad "no *.PININFO line"
    } elseif {[lsort $info] ne [lsort $got]} {
        lappend bad "*.PININFO names '[lsort $info]' differ from the ports"
    }
    if {[llength $bad]} {
        return [verdict 0 [join $bad "; "]]
    }
    return [verdict 1 ".SUBCKT $cell [join $got] = spec = LEF pins = *.PININFO"]
}

# cdl_subckt -- the .SUBCKT of a cell in CDL text (yaqa::spice::parse; WHAT
# names the file): dict {ports pininfo}, pininfo the names of its *.PININFO
# lines, or {error msg} if the CDL is garbled (no .ENDS, a .SUBCKT inside
# another or given twice ...) or has no such subcircuit.
proc yaqa::lvs::cdl_subckt {text cell {what CDL}} {
    try {
        set sub [yaqa::spice::subckt [yaqa::spice::parse $text $what] $cell $what]
    } trap {YAQA INPUT} {msg} {
        return [dict create error $msg]
    }
    set info {}
    foreach rec [dict get $sub lines] {
        set w [yaqa::spice::words [lindex $rec 1]]
        if {[string tolower [lindex $w 0]] eq "*.pininfo"} {
            foreach p [lrange $w 1 end] { lappend info [lindex [split $p :] 0] }
        }
    }
    return [dict create ports [dict get $sub ports] pininfo $info]
}

# ---- (d) the unmerged device lists ------------------------------------------

# device_list -- the devices of Magic's extraction (SPICE) against the CDL's
# device lines, one by one: each side read strictly (devices), then matched
# as multisets of (model, gate, bulk, {drain source}) with W and L within
# lvs.netgen.mos_rel_tol. Returns the verdict {ok detail}.
proc yaqa::lvs::device_list {cell spice cdl} {
    set tol [yaqa::spec::num lvs.netgen.mos_rel_tol]
    set models [yaqa::spec::get lvs.device_list.models]
    foreach {side path what} [list lay $spice "Magic's extraction" ref $cdl CDL] {
        if {[catch {yaqa::util::slurp $path} text]} {
            return [verdict 0 "$what: $text"]
        }
        set got [devices $text $cell $models]
        if {[dict exists $got error]} {
            return [verdict 0 "$what [file tail $path]: [dict get $got error]"]
        }
        set $side [dict get $got devices]
    }
    set nl [llength $lay]
    set nr [llength $ref]
    if {$nl == 0 || $nr == 0} {
        return [verdict 0 "no devices to compare: $nl in the extraction, $nr in the CDL"]
    }
    lassign [match_devices $lay $ref $tol] ul ur
    if {![llength $ul] && ![llength $ur]} {
        return [verdict 1 "$nl devices, unmerged, each matched (model, W, L, nets; W and L within $tol)"]
    }
    set parts [list "$nl devices in the extraction, $nr in the CDL"]
    if {[llength $ul]} {
        lappend parts "unmatched in the extraction: [join [lmap d $ul {device_text $d}] {; }]"
    }
    if {[llength $ur]} {
        lappend parts "unmatched in the CDL: [join [lmap d $ur {device_text $d}] {; }]"
    }
    return [verdict 0 [join $parts ". "]]
}

# device_text -- one device for a report line.
proc yaqa::lvs::device_text {dev} {
    set um {}
    foreach k {w l} { lappend um [format %.7g [expr {[dict get $dev $k] * 1e6}]] }
    return [format "%s %s W %s um L %s um d/s {%s} g %s b %s" [dict get $dev name] [dict get $dev model] \
                {*}$um [lsort [list [dict get $dev d] [dict get $dev s]]] [dict get $dev g] [dict get $dev b]]
}

# devices -- the MOS devices of subcircuit CELL in SPICE or CDL text, read
# strictly (its logical lines and subcircuits from yaqa::spice::parse):
# dict {devices LIST} (each a dict name model d g s b w l), or {error TEXT}
# naming the first line that is not understood or the garbling. Outside the
# subcircuit only comments, blank lines and '.end' may stand; inside only
# comments, blank lines, '.ends' and device lines
#     [MX]NAME D G S B MODEL KEY=VALUE ...
# with MODEL one of MODELS, w and l given, m a whole number of parallel
# copies (each listed), ng 1, and ad as pd ps (areas and perimeters, not
# compared). Anything else, or no such subcircuit, is an error.
proc yaqa::lvs::devices {text cell models} {
    try {
        set net [yaqa::spice::parse $text]
    } trap {YAQA INPUT} {msg} {
        # garbled: a file cut short in writing also ends in a cut device
        # line, which is named first when there is one
        set bad [BadDevice $text $cell $models]
        return [dict create error [expr {$bad ne "" ? $bad : $msg}]]
    }
    foreach rec [dict get $net outside] {
        lassign $rec n l
        if {![yaqa::spice::significant $l] || [string tolower [lindex [yaqa::spice::words $l] 0]] eq ".end"} continue
        return [dict create error "line $n not understood outside .subckt $cell: '[string trim $l]'"]
    }
    set sub ""
    dict for {name d} [dict get $net subckts] {
        if {![string equal -nocase $name $cell]} {
            return [dict create error "line [dict get $d line] not understood outside .subckt $cell: a .subckt $name"]
        }
        set sub $d
    }
    if {$sub eq ""} { return [dict create error "no .subckt $cell"] }
    set out {}
    foreach rec [dict get $sub lines] {
        lassign $rec n l
        if {![yaqa::spice::significant $l]} continue
        set d [device_line [yaqa::spice::words $l] $models]
        if {[dict exists $d error]} {
            return [dict create error "line $n: [dict get $d error]: '[string trim $l]'"]
        }
        for {set k 0} {$k < [dict get $d m]} {incr k} {
            set one [dict remove $d m]
            if {[dict get $d m] > 1} { dict append one name "/m[expr {$k + 1}]" }
            lappend out $one
        }
    }
    return [dict create devices $out]
}

# BadDevice -- the first device line of subcircuit CELL in TEXT (its
# logical lines from yaqa::spice::lines, from its .subckt line to its .ends
# or the end) that device_line cannot read: "line N: why: 'text'", or "".
proc yaqa::lvs::BadDevice {text cell models} {
    if {[catch {yaqa::spice::lines $text} recs]} { return "" }
    set inside 0
    foreach rec $recs {
        lassign $rec n l
        set w [yaqa::spice::words $l]
        set key [string tolower [lindex $w 0]]
        if {!$inside} {
            set inside [expr {$key eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]}]
            continue
        }
        if {$key in {.ends .subckt}} break
        if {![yaqa::spice::significant $l]} continue
        set d [device_line $w $models]
        if {[dict exists $d error]} { return "line $n: [dict get $d error]: '[string trim $l]'" }
    }
    return ""
}

# device_line -- one device line (as words) read into a dict name model d g
# s b w l m, or {error TEXT}.
proc yaqa::lvs::device_line {words models} {
    if {![regexp {^[MmXx]\S*$} [lindex $words 0]]} {
        return [dict create error "not a MOS device line"]
    }
    if {[llength $words] < 8} {
        return [dict create error "a device line needs NAME D G S B MODEL w=... l=..."]
    }
    lassign $words name d g s b model
    foreach net [list $d $g $s $b] {
        if {[string first = $net] >= 0 || $net eq "/"} {
            return [dict create error "terminal '$net' is not a net name"]
        }
    }
    if {$model ni $models} {
        return [dict create error "model '$model' is not one of lvs.device_list.models ([join $models {, }])"]
    }
    set p {}
    set raw {}
    foreach kv [lrange $words 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $kv -> k v]} {
            return [dict create error "'$kv' is not KEY=VALUE"]
        }
        set k [string tolower $k]
        if {$k ni {w l m ng ad as pd ps}} {
            return [dict create error "parameter '$k' not understood"]
        }
        if {[dict exists $p $k]} {
            return [dict create error "parameter '$k' given twice"]
        }
        set x [yaqa::spice::number $v]
        if {$x eq ""} {
            return [dict create error "parameter $k='$v' is not a number"]
        }
        dict set p $k $x
        dict set raw $k $v
    }
    foreach k {w l} {
        if {![dict exists $p $k]} { return [dict create error "no $k="] }
        if {[dict get $p $k] <= 0} { return [dict create error "$k is not positive"] }
    }
    set m 1
    if {[dict exists $p m]} {
        set m [dict get $p m]
        if {$m != round($m) || $m < 1} { return [dict create error "m=[dict get $raw m] is not a whole number of copies"] }
        set m [expr {int(round($m))}]
    }
    if {[dict exists $p ng] && [dict get $p ng] != 1} {
        return [dict create error "ng=[dict get $raw ng]: multi-finger devices are not read (only ng=1)"]
    }
    return [dict create name $name model $model d $d g $g s $s b $b w [dict get $p w] l [dict get $p l] m $m]
}

# match_devices -- match layout devices LAY to reference devices REF: same
# model, gate and bulk net, the same {drain source} pair, W and L each within
# the relative tolerance TOL (2|a-b|/(a+b) <= TOL). A maximum matching is
# found (augmenting paths), so the order of the lines does not matter.
# Returns {unmatched-layout unmatched-reference}.
proc yaqa::lvs::match_devices {lay ref tol} {
    set nl [llength $lay]
    set nr [llength $ref]
    # fits($i) -- the reference devices that layout device i may stand for
    for {set i 0} {$i < $nl} {incr i} {
        set fits($i) {}
        set a [lindex $lay $i]
        for {set j 0} {$j < $nr} {incr j} {
            set b [lindex $ref $j]
            if {[dict get $a model] ne [dict get $b model]
                || [dict get $a g] ne [dict get $b g] || [dict get $a b] ne [dict get $b b]
                || [lsort [list [dict get $a d] [dict get $a s]]] ne [lsort [list [dict get $b d] [dict get $b s]]]} {
                continue
            }
            if {[reldiff [dict get $a w] [dict get $b w]] > $tol
                || [reldiff [dict get $a l] [dict get $b l]] > $tol} {
                continue
            }
            lappend fits($i) $j
        }
    }
    set owner [lrepeat $nr -1]
    for {set i 0} {$i < $nl} {incr i} {
        set seen [lrepeat $nr 0]
        augment $i fits owner seen
    }
    set ur {}
    set used {}
    for {set j 0} {$j < $nr} {incr j} {
        set o [lindex $owner $j]
        if {$o < 0} { lappend ur [lindex $ref $j] } else { dict set used $o 1 }
    }
    set ul {}
    for {set i 0} {$i < $nl} {incr i} {
        if {![dict exists $used $i]} { lappend ul [lindex $lay $i] }
    }
    return [list $ul $ur]
}

# augment -- one augmenting-path step of the matching (Kuhn's algorithm):
# find a reference device for layout device i, moving earlier choices.
proc yaqa::lvs::augment {i fitsvar ownervar seenvar} {
    upvar 1 $fitsvar fits $ownervar owner $seenvar seen
    foreach j $fits($i) {
        if {[lindex $seen $j]} continue
        lset seen $j 1
        set o [lindex $owner $j]
        if {$o < 0 || [augment $o fits owner seen]} {
            lset owner $j $i
            return 1
        }
    }
    return 0
}

# reldiff -- the relative difference 2|a-b|/(a+b) of two positive values.
proc yaqa::lvs::reldiff {a b} {
    return [expr {2.0 * abs($a - $b) / ($a + $b)}]
}
