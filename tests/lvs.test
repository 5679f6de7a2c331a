# lvs.test -- 'yaqa lvs' on yq_inv_1: its three gates (klayout-lvs,
# netgen-lvs, cdl-header), the planted faults that each must catch, W just
# past and just inside each tool's tolerance on both sides, and removed or
# garbled input. Planted faults are tests/patches/lvs-*.patch applied to a
# copy of the repository.

namespace eval lvst {}

# lvst::run -- 'yaqa lvs yq_inv_1' on a copy with PATCH applied (none: the
# checkout); returns the yt::yaqa result.
proc lvst::run {{patch ""}} {
    if {$patch eq ""} {
        return [yt::yaqa lvs yq_inv_1]
    }
    set repo [yt::copy]
    yt::patch $repo $patch
    return [yt::yaqa -repo $repo lvs yq_inv_1]
}

# lvst::gate -- assert that the run's output has gate NAME with WORD (PASS or FAIL).
proc lvst::gate {res name word} {
    if {![regexp -line -- "^\\s*$word $name: .*\$" [dict get $res out] line]} {
        error "expected '$word $name' in the output:\n[yt::tail [dict get $res out]]"
    }
    return $line
}

# lvst::reldiff -- the relative W difference 2|a-b|/(a+b) that a patch
# plants on MN1 (its '-MN1' and '+MN1' lines).
proc lvst::reldiff {patch} {
    set t [yaqa::util::slurp [file join $yt::top tests patches $patch]]
    foreach s {- +} {
        if {![regexp -line "^\\$s\(MN1 .* w=(\[0-9.\]+)u .*\)\$" $t -> - w($s)]} {
            error "$patch: no ${s}MN1 line with w=...u"
        }
    }
    return [expr {2.0 * abs($w(+) - $w(-)) / ($w(+) + $w(-))}]
}

# lvst::tolerance_case -- a W-tolerance patch: its planted difference lies on
# the side of the named tool's tolerance (spec) that the case says, and that
# tool's gate gives the matching verdict; the whole command fails when any
# gate fails.
proc lvst::tolerance_case {patch tool side} {
    package require yaqa::spec
    set tol [yaqa::spec::num lvs.$tool.mos_rel_tol]
    set d [lvst::reldiff $patch]
    if {$side eq "past" && !($d > $tol)} { error "$patch plants $d, not past $tol" }
    if {$side eq "inside" && !($d <= $tol)} { error "$patch plants $d, not inside $tol" }
    set r [lvst::run $patch]
    set gate [dict get {klayout klayout-lvs netgen netgen-lvs} $tool]
    if {$side eq "past"} {
        lvst::gate $r $gate FAIL
        yt::fails $r "yaqa lvs yq_inv_1: FAIL" 1
    } else {
        lvst::gate $r $gate PASS
    }
    return $r
}

# lvst::path_without -- a PATH in which TOOL is not found: each PATH folder
# holding TOOL is replaced by a folder of links to all its other entries.
proc lvst::path_without {tool} {
    set out {}
    foreach p [split $::env(PATH) :] {
        if {$p ne "" && [file executable [file join $p $tool]]} {
            set shadow [file join [yt::rundir] path-without-$tool-[llength $out]]
            file mkdir $shadow
            foreach f [glob -nocomplain -directory $p *] {
                if {[file tail $f] ne $tool} {
                    file link -symbolic [file join $shadow [file tail $f]] $f
                }
            }
            lappend out $shadow
        } else {
            lappend out $p
        }
    }
    return [join $out :]
}

# lvst::without -- 'yaqa lvs yq_inv_1' with TOOL missing from PATH.
proc lvst::without {tool} {
    set old $::env(PATH)
    set ::env(PATH) [lvst::path_without $tool]
    try {
        if {[auto_execok $tool] ne ""} { error "$tool still on the test PATH" }
        return [yt::yaqa lvs yq_inv_1]
    } finally {
        set ::env(PATH) $old
    }
}

# ---- the cell as committed ---------------------------------------------------

case lvs-pass "yq_inv_1 matches its CDL in KLayout and netgen, and its CDL header passes" {
    set r [lvst::run]
    yt::pass $r
    lvst::gate $r klayout-lvs PASS
    lvst::gate $r netgen-lvs PASS
    lvst::gate $r cdl-header PASS
    set rep [file join [yt::rundir] lvs yq_inv_1 report.txt]
    if {![regexp {verdict: PASS \(3 checks, 0 failed\)} [yaqa::util::slurp $rep]]} {
        error "report.txt lacks the PASS verdict"
    }
}

case lvs-folder "yaqa lvs takes a cell's source folder as well as its name" {
    set r [yt::yaqa lvs [file join $yt::top cells yq_inv_1]]
    yt::pass $r
    lvst::gate $r klayout-lvs PASS
}

case lvs-help "yaqa lvs --help prints usage and exits 0" {
    set r [yt::yaqa lvs --help]
    yt::pass $r
    if {![string match "*usage: yaqa lvs*" [dict get $r out]]} { error "no usage text" }
}

case lvs-unknown-cell "an unknown cell is bad input (exit 2)" {
    yt::fails [yt::yaqa lvs yq_nosuch_1] {unknown cell} 2
}

# ---- faults in the layout ------------------------------------------------------

case lvs-contact-removed "the only poly contact of input A removed from the .mag: both LVS tools fail" {
    set r [lvst::run lvs-contact-removed.patch]
    yt::fails $r "yaqa lvs yq_inv_1: FAIL" 1
    lvst::gate $r klayout-lvs FAIL
    lvst::gate $r netgen-lvs FAIL
    lvst::gate $r cdl-header PASS
}

case lvs-inner-cut "a compensation NMOS's source cut from Y in the .mag: both LVS tools fail" {
    set r [lvst::run lvs-inner-cut.patch]
    yt::fails $r "yaqa lvs yq_inv_1: FAIL" 1
    lvst::gate $r klayout-lvs FAIL
    lvst::gate $r netgen-lvs FAIL
    lvst::gate $r cdl-header PASS
}

# ---- W just past and just inside each tool's tolerance ------------------------
# Thresholds measured on this machine (spec/lvs.spec): KLayout flags a W
# difference 2|a-b|/(a+b) above 1e-6, netgen (kit set-up) above 0.01.

case lvs-kl-past "MN1 W +1.01e-6 relative (just past KLayout's 1e-6): klayout-lvs fails" {
    set r [lvst::tolerance_case lvs-kl-past.patch klayout past]
    lvst::gate $r netgen-lvs PASS
}

case lvs-kl-inside "MN1 W +0.99999950e-6 relative (just inside KLayout's 1e-6): every gate passes" {
    set r [lvst::tolerance_case lvs-kl-inside.patch klayout inside]
    yt::pass $r
}

case lvs-kl-past-narrow "MN1 W -1.01e-6 relative (just past KLayout's 1e-6): klayout-lvs fails" {
    set r [lvst::tolerance_case lvs-kl-past-narrow.patch klayout past]
    lvst::gate $r netgen-lvs PASS
}

case lvs-kl-inside-narrow "MN1 W -0.9865e-6 relative (just inside KLayout's 1e-6): every gate passes" {
    set r [lvst::tolerance_case lvs-kl-inside-narrow.patch klayout inside]
    yt::pass $r
}

case lvs-ng-past "MN1 W +1.000002 % relative (just past netgen's 0.01): netgen-lvs fails" {
    lvst::tolerance_case lvs-ng-past.patch netgen past
}

case lvs-ng-inside "MN1 W +0.999975 % relative (just inside netgen's 0.01): netgen-lvs passes, klayout-lvs fails" {
    set r [lvst::tolerance_case lvs-ng-inside.patch netgen inside]
    lvst::gate $r klayout-lvs FAIL
    yt::fails $r "yaqa lvs yq_inv_1: FAIL" 1
}

case lvs-ng-past-narrow "MN1 W -1.000002 % relative (just past netgen's 0.01): netgen-lvs fails" {
    lvst::tolerance_case lvs-ng-past-narrow.patch netgen past
}

case lvs-ng-inside-narrow "MN1 W -0.999975 % relative (just inside netgen's 0.01): netgen-lvs passes, klayout-lvs fails" {
    set r [lvst::tolerance_case lvs-ng-inside-narrow.patch netgen inside]
    lvst::gate $r klayout-lvs FAIL
    yt::fails $r "yaqa lvs yq_inv_1: FAIL" 1
}

case lvs-tol-setup "the kit netgen set-up still sets the tolerance recorded in spec lvs.netgen.mos_rel_tol" {
    package require yaqa::spec
    set tol [yaqa::spec::get lvs.netgen.mos_rel_tol]
    set f [file join [yaqa::spec::kit] [yaqa::spec::get kit.netgen_setup]]
    set t [yaqa::util::slurp $f]
    # the MOS block (sg13_lv_nmos / sg13_lv_pmos are in its device list)
    if {![regexp {lappend devices sg13_lv_nmos.*?foreach dev \$devices \{(.*?)\n\}} $t -> block]} {
        error "MOS block not found in the kit netgen set-up"
    }
    set n [regexp -all -- "tolerance \\{w $tol\\} \\{l $tol\\}" $block]
    if {$n != 2} { error "expected 2 'tolerance {w $tol} {l $tol}' lines in the MOS block, found $n" }
}

# ---- ports swapped on the .SUBCKT line ----------------------------------------

case lvs-ports-swapped "Y and A swapped on the CDL's .SUBCKT line: cdl-header fails (each tool alone passes it)" {
    set r [lvst::run lvs-ports-swapped.patch]
    yt::fails $r "FAIL cdl-header: CDL .SUBCKT ports 'A Y VDD VSS' differ from spec" 1
    # What each tool said alone: both match pins by name, so both pass it
    # (KIT-NOTES: a reordered .SUBCKT line is invisible to single-cell LVS).
    lvst::gate $r klayout-lvs PASS
    lvst::gate $r netgen-lvs PASS
}

# ---- removed or garbled input -------------------------------------------------

case lvs-cdl-missing "a missing CDL is bad input (exit 2)" {
    set repo [yt::copy]
    file delete [file join $repo cells yq_inv_1 yq_inv_1.cdl]
    yt::fails [yt::yaqa -repo $repo lvs yq_inv_1] {missing CDL} 2
}

case lvs-cdl-truncated "a CDL cut mid-device with no .ENDS fails every gate" {
    set r [lvst::run lvs-cdl-truncated.patch]
    yt::fails $r {FAIL cdl-header: CDL: .SUBCKT yq_inv_1 has no .ENDS} 1
    lvst::gate $r klayout-lvs FAIL
    lvst::gate $r netgen-lvs FAIL
}

case lvs-no-netgen "netgen missing from PATH is bad input (exit 2)" {
    yt::fails [lvst::without netgen] {missing tool: 'netgen'} 2
}

case lvs-no-klayout "klayout missing from PATH is bad input (exit 2)" {
    yt::fails [lvst::without klayout] {missing tool: 'klayout'} 2
}

case lvs-nokit "a kit named 'nokit' is bad input (exit 2)" {
    set repo [yt::copy]
    set f [file join $repo spec kit.spec]
    set t [yaqa::util::slurp $f]
    set n [regsub -line {^value kit\.name\s+\S+} $t {value kit.name nokit} t]
    if {$n != 1} { error "kit.name not found in spec/kit.spec" }
    yaqa::util::spit $f $t
    yt::fails [yt::yaqa -repo $repo lvs yq_inv_1] {kit 'nokit' not found} 2
}

case lvs-runs-path-nolog "a run folder whose path holds 'nolog' (netgen then writes no report for an absolute report path): yq_inv_1 still passes" {
    set old $::env(YAQA_RUNS)
    set ::env(YAQA_RUNS) [file join $old runs-nolog]
    file mkdir $::env(YAQA_RUNS)
    try {
        set r [yt::yaqa lvs yq_inv_1]
    } finally {
        set ::env(YAQA_RUNS) $old
    }
    yt::pass $r
    lvst::gate $r netgen-lvs PASS
}

case lvs-kl-wronglog "lvs.tcl patched to read the wrong KLayout deck log: klayout-lvs fails, never passes" {
    set r [lvst::run lvs-kl-wronglog.patch]
    lvst::gate $r klayout-lvs FAIL
    yt::fails $r {FAIL klayout-lvs: no KLayout deck log} 1
    lvst::gate $r netgen-lvs PASS
}

case lvs-ng-wronglog "lvs.tcl patched to read the wrong netgen report: netgen-lvs fails, never passes" {
    set r [lvst::run lvs-ng-wronglog.patch]
    lvst::gate $r netgen-lvs FAIL
    yt::fails $r {FAIL netgen-lvs: no netgen report} 1
    lvst::gate $r klayout-lvs PASS
}

case lvs-verdict-lines "real tool logs with a verdict line removed, contradicted or doubled: each verdict fails" {
    package require yaqa::lvs
    set r [lvst::run]
    yt::pass $r
    set run [file join [yt::rundir] lvs yq_inv_1]
    set kd [file join $run klayout]
    set deck [file join $kd yq_inv_1.log]
    set main [glob -directory $kd lvs_run_*.log]
    set nd [file join $run netgen]
    set out [file join $nd out.txt]
    set json [file join $nd out.json]
    set edits [file join [yt::rundir] edits]
    file mkdir $edits

    # edited -- a copy of FILE with a regsub applied (it must change the text;
    # (?n) makes ^ $ . line-wise).
    proc ::lvst::edited {file re sub name} {
        set t [yaqa::util::slurp $file]
        if {![regsub -all -- $re $t $sub t]} { error "$re not found in [file tail $file]" }
        return [yaqa::util::spit [file join [yt::rundir] edits $name] $t]
    }
    proc ::lvst::expect {v ok what} {
        if {[dict get $v ok] != $ok} { error "$what: expected ok=$ok, got '[dict get $v detail]'" }
    }
    # KLayout: both logs as written pass; each edit fails.
    lvst::expect [yaqa::lvs::kl_verdict $deck $main] 1 "KLayout logs as written"
    lvst::expect [yaqa::lvs::kl_verdict [lvst::edited $deck {(?n)^.*Congratulations! Netlists match\..*$} "" d1.log] $main] 0 \
        "deck log without its verdict line"
    lvst::expect [yaqa::lvs::kl_verdict [lvst::edited $deck {(?n)^.*Congratulations! Netlists match\..*$} \
        "&\nERROR : Netlists don't match" d2.log] $main] 0 "deck log with both verdicts"
    lvst::expect [yaqa::lvs::kl_verdict $deck [lvst::edited $main {(?n)^.*\|\s*Status\s*\|.*$} "" m1.log]] 0 \
        "run_lvs.py log without its Status line"
    lvst::expect [yaqa::lvs::kl_verdict $deck [lvst::edited $main {(?n)(\|\s*Status\s*\|\s*)PASS} {\1FAIL} m2.log]] 0 \
        "Status FAIL against a deck match"
    lvst::expect [yaqa::lvs::kl_verdict $deck {}] 0 "no run_lvs.py log"
    # netgen: the report as written passes; each edit fails.
    lvst::expect [yaqa::lvs::ng_verdict yq_inv_1 $out $json] 1 "netgen report as written"
    lvst::expect [yaqa::lvs::ng_verdict yq_inv_1 [lvst::edited $out {(?n)^Final result:.*$} "" o1.txt] $json] 0 \
        "netgen report without 'Final result:'"
    lvst::expect [yaqa::lvs::ng_verdict yq_inv_1 [lvst::edited $out {(?n)^Final result: Circuits match uniquely\.$} \
        "&\nProperty errors were found." o2.txt] $json] 0 "'Circuits match uniquely.' then 'Property errors were found.'"
    lvst::expect [yaqa::lvs::ng_verdict yq_inv_1 $out [file join $edits none.json]] 0 "no JSON report"
    lvst::expect [yaqa::lvs::ng_verdict yq_inv_1 $out [lvst::edited $json {"badnets": \[\s*\]} {"badnets": [1]} j1.json]] 0 \
        "JSON listing a bad net"
    set t [yaqa::util::slurp $json]
    set cut [yaqa::util::spit [file join $edits j2.json] [string range $t 0 [expr {[string length $t] / 2}]]]
    lvst::expect [yaqa::lvs::ng_verdict yq_inv_1 $out $cut] 0 "JSON cut short"
}
