# char.test -- yaqa char: the Liberty files, the Verilog model and the
# 'yaqa char check' gate.
#
#   * unit cases of the procs that judge, pick or compare (fast): every
#     least, greatest or worst value on unequal inputs in both orders, and
#     each tolerance just inside and just past on each side;
#   * bad input: unknown corner, ngspice missing, a Liberty file or model
#     missing or garbled (exit 2, never a pass);
#   * the gate on copies of the repository: committed files with every
#     figure moved just inside the tolerance (passes), just past it on each
#     side (fails naming each), a delay halved (planted patch), a Verilog
#     delay changed, a Liberty file OpenSTA rejects;
#   * char-indep-entries: each Liberty entry type against an ngspice bench
#     of this file's own (not the characterizer's), tight enough to catch a
#     factor of 2, swapped rise and fall, and a swapped sense.

package require yaqa::char

namespace eval yt::char {}

# yt::char::raises -- run SCRIPT; error unless it raises an error matching PATTERN.
proc yt::char::raises {script pattern} {
    if {![catch {uplevel 1 $script} msg opts]} {
        error "expected an error matching '$pattern', got none"
    }
    if {![regexp -nocase -- $pattern $msg]} {
        error "error '$msg' does not match '$pattern'"
    }
    return $msg
}

# yt::char::expect -- error unless A equals B (numbers compared as numbers).
proc yt::char::expect {what a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        if {$a != $b} { error "$what: got $a, expected $b" }
    } elseif {$a ne $b} {
        error "$what: got '$a', expected '$b'"
    }
}

# yt::char::lib -- the path of a committed Liberty file in REPO (corner typ|slow).
proc yt::char::lib {repo corner} {
    set c [yaqa::spec::corner $corner]
    return [file join $repo liberty [yaqa::spec::get liberty.prefix]_[dict get $c lib].lib]
}

# yt::char::edit -- replace the text of a file through a command prefix.
proc yt::char::edit {path cmd} {
    set f [open $path]; set t [read $f]; close $f
    set t [{*}$cmd $t]
    set f [open $path w]; puts -nonewline $f $t; close $f
}

# yt::char::bump -- Liberty text with one table value changed: table KIND
# (cell_rise ...), row I (slew index), column J (load index) set to
# value*FACTOR + ADD (ns). Returns {text old new}.
proc yt::char::bump {text kind i j factor add} {
    set a [string first "        $kind (" $text]
    if {$a < 0} { error "no $kind table" }
    set v [string first "values (" $text $a]
    set e [string first ");" $text $v]
    set block [string range $text $v $e]
    set rows [regexp -all -inline {"[^"]*"} $block]
    set row [string trim [lindex $rows $i] {"}]
    set nums [lmap x [split $row ,] {string trim $x}]
    set old [lindex $nums $j]
    set new [format %.6g [expr {$old * $factor + $add}]]
    lset nums $j $new
    set newrow "\"[join $nums {, }]\""
    set block2 [string map [list [lindex $rows $i] $newrow] $block]
    return [list "[string range $text 0 $v-1]$block2[string range $text $e+1 end]" $old $new]
}

# yt::char::attr -- Liberty text with the first 'NAME : X;' multiplied by FACTOR.
proc yt::char::attr {text name factor} {
    if {![regexp -indices "$name : (\[0-9.eE+-\]+);" $text -> idx]} { error "no $name" }
    set old [string range $text {*}$idx]
    set new [format %.6g [expr {$old * $factor}]]
    return [string replace $text {*}$idx $new]
}

# yt::char::figure -- the check's name of table value KIND at (I, J).
proc yt::char::figure {kind i j} {
    set s [lindex [yaqa::spec::get char.slews] $i]
    set c [lindex [yaqa::spec::get char.loads] $j]
    return "$kind\\([yaqa::spec::get char.template]\\)/values\\\[slew=$s,load=$c\\\]"
}

# ---- unit cases ----------------------------------------------------------------

case char-pick-minmax "pick max/min/mean and range on unequal inputs, both orders" {
    foreach {l} {{0.0048 0.0037} {0.0037 0.0048}} {
        yt::char::expect "max of $l" [yaqa::char::liberty::pick max $l] 0.0048
        yt::char::expect "min of $l" [yaqa::char::liberty::pick min $l] 0.0037
        yt::char::expect "mean of $l" [format %.5f [yaqa::char::liberty::pick mean $l]] 0.00425
        yt::char::expect "range of $l" [yaqa::char::liberty::range $l] {0.0037 0.0048}
    }
    foreach l {{3 1 2} {1 3 2} {2 3 1}} {
        yt::char::expect "range of $l" [yaqa::char::liberty::range $l] {1 3}
    }
    # the rules the Liberty writer uses come from the spec and pick the right end
    yt::char::expect "pin_cap_rule" [yaqa::spec::get char.lib.pin_cap_rule] max
    yt::char::raises {yaqa::char::liberty::pick median {1 2}} {unknown rule}
}

case char-pin-cap-max "the written capacitance is the greater of rise and fall capacitance (both libraries)" {
    foreach corner {typ slow} {
        set tree [yaqa::char::liberty::readfile [yt::char::lib $yt::top $corner]]
        set f [yaqa::char::liberty::figures $tree]
        set p "cell(yq_inv_1)/pin(A)"
        set c [lindex [dict get $f $p/capacitance] 0]
        set r [lindex [dict get $f $p/rise_capacitance] 0]
        set fl [lindex [dict get $f $p/fall_capacitance] 0]
        if {$r == $fl} { error "$corner: rise and fall capacitance are equal ($r): the case says nothing" }
        yt::char::expect "$corner capacitance" $c [expr {max($r, $fl)}]
        foreach k {rise fall} v [list $r $fl] {
            set lo [lindex [dict get $f "$p/${k}_capacitance_range\[0\]"] 0]
            set hi [lindex [dict get $f "$p/${k}_capacitance_range\[1\]"] 0]
            if {!($lo < $hi && $lo <= $v && $v <= $hi)} { error "$corner $k capacitance $v outside its range ($lo, $hi)" }
        }
        set leak [lindex [dict get $f cell(yq_inv_1)/cell_leakage_power] 0]
        set a [lindex [dict get $f "cell(yq_inv_1)/leakage_power(when=A&!Y)/value"] 0]
        set b [lindex [dict get $f "cell(yq_inv_1)/leakage_power(when=!A&Y)/value"] 0]
        if {abs($leak - ($a + $b) / 2.0) > 1e-3 * $leak} { error "$corner cell_leakage_power $leak is not the mean of $a and $b" }
    }
}

case char-worst-order "the worst of a comparison is the largest error, whatever the order" {
    set small {f1 1 0.100 0.1005 x}
    set big   {f2 1 0.200 0.2019 x}
    set bad   {f3 0 0.300 0.3100 x}
    foreach rows [list [list $small $big] [list $big $small]] {
        yt::char::expect "worst of two passing" [lindex [yaqa::char::liberty::worst $rows] 0] f2
    }
    foreach rows [list [list $big $bad] [list $bad $big] [list $small $bad $big] [list $bad $small $big]] {
        yt::char::expect "worst with a failing row" [lindex [yaqa::char::liberty::worst $rows] 0] f3
    }
    # a failing text row outranks a passing number with a larger relative error
    set txt {t1 0 negative_unate positive_unate differs}
    foreach rows [list [list $big $txt] [list $txt $big]] {
        yt::char::expect "worst with a text mismatch" [lindex [yaqa::char::liberty::worst $rows] 0] t1
    }
}

case char-tol-liberty "Liberty figure tolerance: 1 % or 0.5 ps, just inside and just past on each side" {
    set rel [yaqa::spec::num tol.liberty_rel]
    set abs [expr {[yaqa::spec::num tol.liberty_abs] * 1e9}]
    # relative limit governs (1 % of 0.8 ns = 8 ps > 0.5 ps)
    foreach {c ok} {0.8079 1 0.7921 1 0.8081 0 0.7919 0} {
        yt::char::expect "0.8 ns vs $c" [lindex [yaqa::char::liberty::within $c 0.8 $rel $abs] 0] $ok
    }
    # absolute limit governs (1 % of 0.03 ns = 0.3 ps < 0.5 ps)
    foreach {c ok} {0.0304 1 0.0296 1 0.0306 0 0.0294 0} {
        yt::char::expect "0.03 ns vs $c" [lindex [yaqa::char::liberty::within $c 0.03 $rel $abs] 0] $ok
    }
    # not a time (capacitance, leakage): no absolute allowance
    foreach {c ok} {0.003029 1 0.002971 1 0.003031 0 0.002969 0} {
        yt::char::expect "cap 0.003 vs $c" [lindex [yaqa::char::liberty::within $c 0.003 $rel 0] 0] $ok
    }
    # compare: a figure on one side only, and a text figure, fail
    set rows [yaqa::char::liberty::compare {a {1 number} s {negative_unate text}} {a {1 number} b {2 number} s {positive_unate text}} $rel $abs]
    yt::char::expect "rows" [lmap r $rows {lrange $r 0 1}] {{a 1} {b 0} {s 0}}
}

case char-tol-resim "re-simulation tolerance: 5 % or 2 ps whichever is larger, both sides, both orders" {
    set rel [yaqa::spec::num tol.resim_rel]
    set abs [expr {[yaqa::spec::num tol.resim_abs] * 1e9}]
    # 5 % of 0.2 ns = 10 ps > 2 ps: relative governs
    foreach {m ok} {0.2099 1 0.1901 1 0.2101 0 0.1899 0} {
        yt::char::expect "table 0.2 ns, measured $m" [lindex [yaqa::char::post::judge $m 0.2 $rel $abs] 0] $ok
    }
    # 5 % of 0.02 ns = 1 ps < 2 ps: absolute governs
    foreach {m ok} {0.0219 1 0.0181 1 0.0221 0 0.0179 0} {
        yt::char::expect "table 0.02 ns, measured $m" [lindex [yaqa::char::post::judge $m 0.02 $rel $abs] 0] $ok
    }
}

case char-interp "bilinear interpolation: exact at grid points, linear between, no extrapolation" {
    set tab [dict create index_1 {0.1 0.3} index_2 {0.01 0.03} values {{1.0 2.0} {3.0 5.0}}]
    yt::char::expect "corner" [yaqa::char::liberty::interp $tab 0.3 0.03] 5.0
    yt::char::expect "corner" [yaqa::char::liberty::interp $tab 0.1 0.03] 2.0
    yt::char::expect "centre" [format %.9g [yaqa::char::liberty::interp $tab 0.2 0.02]] 2.75
    yt::char::expect "edge" [format %.9g [yaqa::char::liberty::interp $tab 0.3 0.02]] 4
    yt::char::raises {yaqa::char::liberty::interp $tab 0.05 0.02} {outside}
    yt::char::raises {yaqa::char::liberty::interp $tab 0.2 0.04} {outside}
}

case char-func-compare "function check: X, x and a differing sample never match" {
    set stim [dict create values {0 1 0} samples {1 2 3}]
    yt::char::expect "equal" [lindex [yaqa::char::post::func_compare {1 0 1} {1 0 1} $stim] 0] 1
    yt::char::expect "differ" [lindex [yaqa::char::post::func_compare {1 0 1} {1 1 1} $stim] 0] 0
    yt::char::expect "spice X" [lindex [yaqa::char::post::func_compare {1 X 1} {1 X 1} $stim] 0] 0
    yt::char::expect "verilog x" [lindex [yaqa::char::post::func_compare {1 0 1} {1 x 1} $stim] 0] 0
}

case char-parse-garbled "the Liberty reader rejects garbled text as bad input" {
    set good [yaqa::util::slurp [yt::char::lib $yt::top typ]]
    yaqa::char::liberty::parse $good
    foreach {what text} [list \
        truncated [string range $good 0 [expr {[string length $good] / 2}]] \
        "missing semicolon" [string map {"delay_model : table_lookup;" "delay_model : table_lookup"} $good] \
        "word in a table" [regsub {"0\.[0-9]+,} $good {"0.1x,}] \
        "short row" [regsub {(values \( \\\s+")0\.[0-9]+, } $good {\1}] \
        "empty" "" \
        "not liberty" "hello world\n"] {
        set code [catch {yaqa::char::liberty::figures [yaqa::char::liberty::parse $text]} msg opts]
        if {$code == 0} { error "$what: read without error" }
        if {[dict get $opts -errorcode] ne {YAQA INPUT}} { error "$what: not bad input: $msg" }
    }
}

# ---- bad input through the command -------------------------------------------------

case char-help "yaqa char --help exits 0; no subcommand or an unknown one exits 2" {
    yt::pass [yt::yaqa char --help]
    yt::pass [yt::yaqa char check --help]
    yt::fails [yt::yaqa char] {missing subcommand} 2
    yt::fails [yt::yaqa char nosuch] {unknown char subcommand} 2
}

case char-unknown-corner "yaqa char liberty --corner fast is bad input (exit 2)" {
    yt::fails [yt::yaqa char liberty --corner fast] {unknown corner} 2
}

case char-no-ngspice "ngspice missing from PATH is bad input (exit 2), for liberty and check" {
    set keep $::env(PATH)
    set dir [file join [yt::rundir] bin]
    file mkdir $dir
    # a PATH with every tool but ngspice
    foreach t {tclsh sta iverilog vvp magic klayout patch env} {
        set p [auto_execok $t]
        if {$p ne ""} { file link -symbolic [file join $dir $t] [lindex $p 0] }
    }
    set ::env(PATH) "$dir:/bin"
    try {
        if {[auto_execok ngspice] ne ""} { error "ngspice still on PATH" }
        yt::fails [yt::yaqa char liberty --corner typ] {missing tool: 'ngspice'} 2
        yt::fails [yt::yaqa char check] {missing tool: 'ngspice'} 2
    } finally {
        set ::env(PATH) $keep
    }
}

case char-liberty-missing "a committed Liberty file missing: check exits 2" {
    set repo [yt::copy]
    file delete [yt::char::lib $repo slow]
    yt::fails [yt::yaqa -repo $repo char check] {missing Liberty file} 2
}

case char-liberty-garbled "a garbled committed Liberty file: check exits 2, never passes" {
    set repo [yt::copy]
    yt::char::edit [yt::char::lib $repo typ] {apply {t {string range $t 0 [expr {[string length $t] * 2 / 3}]}}}
    yt::fails [yt::yaqa -repo $repo char check] {garbled Liberty} 2
    set repo [yt::copy]
    yt::char::edit [yt::char::lib $repo slow] {apply {t {regsub {"0\.[0-9]+,} $t {"0.1x,}}}}
    yt::fails [yt::yaqa -repo $repo char check] {garbled Liberty.*not a number} 2
}

case char-verilog-missing "the Verilog model missing or without its specify block: check exits 2" {
    set repo [yt::copy]
    file delete [file join $repo cells yq_inv_1 yq_inv_1.v]
    yt::fails [yt::yaqa -repo $repo char check] {missing Verilog model} 2
    set repo [yt::copy]
    yt::char::edit [file join $repo cells yq_inv_1 yq_inv_1.v] {apply {t {regsub -all {(?n)^\s*(end)?specify\s*$} $t {}}}}
    yt::fails [yt::yaqa -repo $repo char check] {no specify block} 2
}

# ---- the gate on copies ---------------------------------------------------------------

case char-check-inside "every kind of figure moved just inside its tolerance: check passes" {
    set repo [yt::copy]
    # typ: a large delay +0.9 % (1 % governs), a small one +0.4 ps (0.5 ps
    # governs), a transition -0.9 %, a capacitance -0.9 %, a leakage +0.9 %
    yt::char::edit [yt::char::lib $repo typ] {apply {t {
        set t [lindex [yt::char::bump $t cell_rise 6 6 1.009 0] 0]
        set t [lindex [yt::char::bump $t cell_fall 0 0 1 0.0004] 0]
        set t [lindex [yt::char::bump $t rise_transition 4 5 0.991 0] 0]
        set t [yt::char::attr $t rise_capacitance 0.991]
        set t [yt::char::attr $t "      value" 1.009]
        return $t
    }}}
    # slow: the same on the other side
    yt::char::edit [yt::char::lib $repo slow] {apply {t {
        set t [lindex [yt::char::bump $t cell_fall 6 6 0.991 0] 0]
        set t [lindex [yt::char::bump $t cell_rise 0 0 1 -0.0004] 0]
        set t [lindex [yt::char::bump $t fall_transition 4 5 1.009 0] 0]
        set t [yt::char::attr $t fall_capacitance 1.009]
        set t [yt::char::attr $t "    cell_leakage_power" 0.991]
        return $t
    }}}
    set r [yt::yaqa -repo $repo char check]
    yt::pass $r
    foreach pat {{PASS typ Liberty, every figure} {PASS slow Liberty, every figure}
                 {PASS typ re-simulated} {PASS slow re-simulated}
                 {PASS typ OpenSTA} {PASS slow OpenSTA}
                 {PASS typ yq_inv_1 extracted netlist vs Verilog} {PASS slow yq_inv_1 extracted netlist vs Verilog}
                 {PASS yq_inv_1 Verilog \(posedge}} {
        if {![regexp -- $pat [dict get $r out]]} { error "no line '$pat' in the output" }
    }
}

case char-check-past "figures moved just past their tolerance on each side: check fails naming each" {
    set repo [yt::copy]
    set named {}
    yt::char::edit [yt::char::lib $repo typ] {apply {t {
        set t [lindex [yt::char::bump $t cell_rise 6 6 1.011 0] 0]
        set t [lindex [yt::char::bump $t cell_rise 5 6 0.989 0] 0]
        set t [lindex [yt::char::bump $t cell_fall 0 0 1 0.0006] 0]
        set t [lindex [yt::char::bump $t cell_rise 0 0 1 -0.0006] 0]
        set t [yt::char::attr $t rise_capacitance 1.011]
        set t [yt::char::attr $t "      value" 0.989]
        return $t
    }}}
    yt::char::edit [yt::char::lib $repo slow] {apply {t {
        set t [lindex [yt::char::bump $t fall_transition 6 6 1.011 0] 0]
        set t [lindex [yt::char::bump $t rise_transition 6 6 0.989 0] 0]
        set t [yt::char::attr $t "    cell_leakage_power" 1.011]
        return $t
    }}}
    set r [yt::yaqa -repo $repo char check]
    yt::fails $r {yaqa char check: FAIL} 1
    set out [dict get $r out]
    foreach {corner pat} [list \
        typ [yt::char::figure cell_rise 6 6] typ [yt::char::figure cell_rise 5 6] \
        typ [yt::char::figure cell_fall 0 0] typ [yt::char::figure cell_rise 0 0] \
        typ {pin\(A\)/rise_capacitance:} typ {leakage_power\(when=!A&Y\)/value:} \
        slow [yt::char::figure fall_transition 6 6] slow [yt::char::figure rise_transition 6 6] \
        slow {cell_leakage_power:}] {
        if {![regexp -- "FAIL $corner Liberty figure cell\\(yq_inv_1\\)\[^\n\]*$pat" $out]} {
            error "no FAIL line for $corner $pat"
        }
    }
    # the checks that were not touched still pass
    foreach pat {{PASS typ OpenSTA} {PASS typ re-simulated} {PASS yq_inv_1 Verilog \(posedge}} {
        if {![regexp -- $pat $out]} { error "no line '$pat'" }
    }
}

case char-delay-halved "planted: one committed Liberty delay halved (tests/patches/char-delay-halved.patch)" {
    set repo [yt::copy]
    yt::patch $repo char-delay-halved.patch
    set r [yt::yaqa -repo $repo char check]
    yt::fails $r "FAIL typ Liberty figure cell\\(yq_inv_1\\)/pin\\(Y\\)/timing\\(related_pin=A\\)/[yt::char::figure cell_rise 3 3]" 1
}

case char-verilog-changed "a Verilog specify delay changed: check fails naming the Verilog delays" {
    set repo [yt::copy]
    yt::char::edit [file join $repo cells yq_inv_1 yq_inv_1.v] {apply {t {
        if {![regsub {\(negedge A => \(Y : A\)\) = \(([0-9.]+), } $t {(negedge A => (Y : A)) = (0.2, } t]} { error "no negedge path" }
        return $t
    }}}
    set r [yt::yaqa -repo $repo char check]
    yt::fails $r {FAIL yq_inv_1 Verilog \(negedge A => Y\) delays} 1
    foreach pat {{PASS yq_inv_1 Verilog \(posedge A => Y\) delays} {PASS typ yq_inv_1 extracted netlist vs Verilog}} {
        if {![regexp -- $pat [dict get $r out]]} { error "no line '$pat'" }
    }
}

case char-verilog-function "the Verilog model's function changed (buf for not): the function check fails at typ and slow" {
    set repo [yt::copy]
    yt::char::edit [file join $repo cells yq_inv_1 yq_inv_1.v] {apply {t {
        if {![regsub {not \(Y, A\);} $t {buf (Y, A);} t]} { error "no 'not' gate" }
        return $t
    }}}
    set r [yt::yaqa -repo $repo char check]
    yt::fails $r {FAIL typ yq_inv_1 extracted netlist vs Verilog model: .*differ} 1
    yt::fails $r {FAIL slow yq_inv_1 extracted netlist vs Verilog model: .*differ} 1
    if {![regexp {PASS yq_inv_1 Verilog \(posedge A => Y\) delays} [dict get $r out]]} { error "the delays should still agree" }
}

case char-sta-fails "a Liberty file OpenSTA warns on (a table template that is not defined): check fails" {
    set repo [yt::copy]
    yt::char::edit [yt::char::lib $repo slow] {apply {t {
        set a [string first "cell_fall (TIMING_DELAY_7x7ds1)" $t]
        return [string replace $t $a [expr {$a + 30}] "cell_fall (TIMING_DELAY_UNDEF1)"]
    }}}
    set r [yt::yaqa -repo $repo char check]
    yt::fails $r {FAIL slow OpenSTA reads the Liberty file: .*table template TIMING_DELAY_UNDEF1 not found} 1
    if {![regexp {PASS typ OpenSTA reads the Liberty file} [dict get $r out]]} { error "typ did not pass" }
}

# ---- each entry type against an independent bench --------------------------------------
#
# The bench below is this test's own: the cell's input is driven by a kit
# sg13g2_buf_1 through a 0 V source that measures the input current; two
# copies at loads off the grid; the waveforms are written with wrdata and
# the crossings and charges found by this file's own code; leakage from a
# long transient with the input held (not an operating point), current
# read on the supply. Each figure is compared with the committed typ
# Liberty at the measured slew and the bench's load.

namespace eval yt::char::ind {}

# cross -- first crossing of LEVEL by column COL after time T0 (rows {t ...}).
proc yt::char::ind::cross {rows col level t0} {
    set prev {}
    foreach r $rows {
        if {[lindex $r 0] < $t0} { set prev $r; continue }
        if {[llength $prev]} {
            set a [lindex $prev $col]; set b [lindex $r $col]
            if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
                set ta [lindex $prev 0]; set tb [lindex $r 0]
                return [expr {$ta + ($level - $a) / ($b - $a) * ($tb - $ta)}]
            }
        }
        set prev $r
    }
    error "no crossing of $level in column $col after $t0"
}

# charge -- the integral of column COL between T0 and T1 (trapezoids).
proc yt::char::ind::charge {rows col t0 t1} {
    set q 0.0
    set prev {}
    foreach r $rows {
        set t [lindex $r 0]
        if {$t < $t0 || $t > $t1} { set prev {}; continue }
        if {[llength $prev]} {
            set q [expr {$q + 0.5 * ([lindex $prev $col] + [lindex $r $col]) * ($t - [lindex $prev 0])}]
        }
        set prev $r
    }
    return $q
}

# ngspice -- run a deck text in DIR with the kit's .spiceinit; returns the log.
proc yt::char::ind::ngspice {dir name text} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set f [open $init]; set i [read $f]; close $f
    set f [open [file join $dir .spiceinit] w]; puts $f "$i\nset num_threads=1"; close $f
    set f [open [file join $dir $name.sp] w]; puts $f $text; close $f
    set here [pwd]
    cd $dir
    try {
        exec env PDK=ihp-sg13g2 ngspice -b $name.sp >& $name.log
    } finally {
        cd $here
    }
    set f [open [file join $dir $name.log]]; set log [read $f]; close $f
    return $log
}

# rows -- a wrdata file as rows of numbers.
proc yt::char::ind::rows {path} {
    set f [open $path]; set t [read $f]; close $f
    set out {}
    foreach line [split $t \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[llength $w] && [string is double -strict [lindex $w 0]]} { lappend out $w }
    }
    return $out
}

case char-indep-entries "each Liberty entry type against an independent ngspice bench (typ)" {
    set dir [yt::rundir]
    yt::pass [yt::yaqa build yq_inv_1] " (yaqa build)"
    set pex [file join $dir build yq_inv_1 yq_inv_1.pex.spice]
    if {![file exists $pex]} { error "no extracted netlist $pex" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set V 1.2
    # DUT load and extra load on the buffer's output (sets the input slew)
    set loads {0.09 0.25 0.0234}
    set bufload {0.02 0.06 0.018}
    set t1 0.5; set t3 6.5; set stop 12.5
    set deck "* char-indep-entries: own bench\n"
    append deck ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    append deck ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n.include $pex\n"
    append deck ".options method=gear reltol=1e-4 minbreak=1e-14\n.temp 25\n"
    append deck "VDD vdd 0 $V\nVSS vss 0 0\n"
    append deck "VD d 0 PWL(0 0 ${t1}n 0 [expr {$t1 + 0.15}]n $V ${t3}n $V [expr {$t3 + 0.15}]n 0)\n"
    set k 0
    set save {}
    foreach c $loads cb $bufload {
        # sg13g2_buf_1: X A VDD VSS
        append deck "XB$k b$k d vdd vss sg13g2_buf_1\nCB$k b$k 0 ${cb}p\nVM$k b$k a$k 0\nXD$k y$k a$k vdd vss yq_inv_1\nCL$k y$k 0 ${c}p\n"
        lappend save v(a$k) v(y$k) i(vm$k)
        incr k
    }
    append deck ".control\nset wr_singlescale\noption numdgt=12\ntran 1p ${stop}n\nwrdata ind.txt [join $save]\nquit\n.endc\n.end\n"
    set log [yt::char::ind::ngspice $dir ind $deck]
    set rows [yt::char::ind::rows [file join $dir ind.txt]]
    if {[llength $rows] < 1000} { error "bench wrote [llength $rows] rows:\n[yt::tail $log]" }
    set tree [yaqa::char::liberty::readfile [yt::char::lib $yt::top typ]]
    set tol 0.04
    set lines {}
    set k 0
    foreach c $loads {
        set ca [expr {1 + 3 * $k}]; set cy [expr {$ca + 1}]; set ci [expr {$ca + 2}]
        # edge 1: buffer input rises at t1 -> A rises; edge 2: A falls
        foreach {t0 tend} [list [expr {$t1 * 1e-9}] [expr {$t3 * 1e-9}] [expr {$t3 * 1e-9}] [expr {$stop * 1e-9}]] {
            set a50 [yt::char::ind::cross $rows $ca [expr {0.5 * $V}] $t0]
            set a20 [yt::char::ind::cross $rows $ca [expr {0.2 * $V}] $t0]
            set a80 [yt::char::ind::cross $rows $ca [expr {0.8 * $V}] $t0]
            set y50 [yt::char::ind::cross $rows $cy [expr {0.5 * $V}] $t0]
            set y20 [yt::char::ind::cross $rows $cy [expr {0.2 * $V}] $t0]
            set y80 [yt::char::ind::cross $rows $cy [expr {0.8 * $V}] $t0]
            set ain [expr {$a80 > $a20 ? "rise" : "fall"}]
            set yout [expr {$y80 > $y20 ? "rise" : "fall"}]
            set slew [expr {abs($a80 - $a20) * 1e9}]
            set sense [expr {$ain eq $yout ? "positive_unate" : "negative_unate"}]
            set meas [dict create cell_$yout [expr {($y50 - $a50) * 1e9}] ${yout}_transition [expr {abs($y80 - $y20) * 1e9}]]
            dict for {kind m} $meas {
                set tab [yaqa::char::liberty::table $tree yq_inv_1 A Y $kind]
                yt::char::expect "timing_sense (input $ain, output $yout)" [dict get $tab sense] $sense
                set tv [yaqa::char::liberty::interp $tab $slew $c]
                set other [string map {rise fall fall rise} $kind]
                set ov [yaqa::char::liberty::interp [yaqa::char::liberty::table $tree yq_inv_1 A Y $other] $slew $c]
                set swap [expr {abs($tv - $ov) > 2 * $tol * $tv}]
                if {!$swap && $c != [yaqa::spec::num char.point.load]} {
                    error "$kind and $other differ by less than twice the tolerance at slew $slew, load $c: the case could not catch a swap"
                }
                set err [expr {($m - $tv) / $tv}]
                lappend lines [format "%s at slew %.4f ns, load %s pF: bench %.4f ns, Liberty %.4f ns (%+.2f %%), %s %.4f ns%s" \
                                   $kind $slew $c $m $tv [expr {100 * $err}] $other $ov \
                                   [expr {$swap ? "" : " (closer than twice the tolerance: a swap is caught at the other loads only)"}]]
                if {abs($err) > $tol} { error "$kind: [lindex $lines end]" }
            }
            # input capacitance: the charge through VM during the input edge
            # (0.1 % to 99.9 % of the swing), over the supply
            set lo [expr {$ain eq "rise" ? 0.001 : 0.999}]
            set hi [expr {$ain eq "rise" ? 0.999 : 0.001}]
            set ts [yt::char::ind::cross $rows $ca [expr {$lo * $V}] $t0]
            set te [yt::char::ind::cross $rows $ca [expr {$hi * $V}] $t0]
            set cap [expr {abs([yt::char::ind::charge $rows $ci $ts $te]) / $V * 1e12}]
            set f [yaqa::char::liberty::figures $tree]
            set p cell(yq_inv_1)/pin(A)
            set lo [lindex [dict get $f "$p/${ain}_capacitance_range\[0\]"] 0]
            set hi [lindex [dict get $f "$p/${ain}_capacitance_range\[1\]"] 0]
            set pt [lindex [dict get $f $p/${ain}_capacitance] 0]
            lappend lines [format "%s_capacitance at slew %.4f ns, load %s pF: bench %.5f pF, Liberty range %s .. %s pF, at the stated point %s pF" \
                               $ain $slew $c $cap $lo $hi $pt]
            if {$cap < $lo * (1 - 0.1) || $cap > $hi * (1 + 0.1)} { error "[lindex $lines end]: outside the range by more than 10 %" }
            if {$hi > 1.6 * $lo} { error "capacitance range $lo .. $hi is too wide to catch a factor of 2" }
            if {$c == [yaqa::spec::num char.point.load]} {
                # the copy at the stated load: within 10 % of the stated value
                if {abs($cap - $pt) > 0.1 * $pt} { error "[lindex $lines end]: more than 10 % from the stated value" }
                set opt [lindex [dict get $f $p/[string map {rise fall fall rise} $ain]_capacitance] 0]
                if {abs($pt - $opt) <= 0.2 * $pt} {
                    lappend lines "  (rise and fall capacitance differ by [format %.1f [expr {100 * abs($pt - $opt) / $pt}]] %, less than twice the 10 % tolerance: this case cannot catch them swapped)"
                }
            }
        }
        incr k
    }
    # leakage per state: a 60 ns transient with A held, supply current averaged over the last 10 ns
    set deck "* char-indep-entries: leakage\n"
    append deck ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.include $pex\n.temp 25\n"
    append deck "VDD0 vdd0 0 $V\nVDD1 vdd1 0 $V\nVA0 a0 0 0\nVA1 a1 0 $V\n"
    append deck "XD0 y0 a0 vdd0 0 yq_inv_1\nXD1 y1 a1 vdd1 0 yq_inv_1\n"
    append deck ".control\ntran 0.1n 60n\nmeas tran i0 avg i(vdd0) from=50n to=60n\nmeas tran i1 avg i(vdd1) from=50n to=60n\necho LEAK \$&i0 \$&i1\nquit\n.endc\n.end\n"
    set log [yt::char::ind::ngspice $dir leak $deck]
    if {![regexp {LEAK (\S+) (\S+)} $log -> i0 i1]} { error "no leakage result:\n[yt::tail $log]" }
    set f [yaqa::char::liberty::figures $tree]
    foreach {when i} [list "!A&Y" $i0 "A&!Y" $i1] {
        set p [expr {-$i * $V * 1e12}]
        set lv [lindex [dict get $f "cell(yq_inv_1)/leakage_power(when=$when)/value"] 0]
        lappend lines [format "leakage_power when %s: bench %.2f pW, Liberty %s pW" $when $p $lv]
        if {abs($p - $lv) > 0.05 * $lv} { error [lindex $lines end] }
    }
    set a [lindex [dict get $f "cell(yq_inv_1)/leakage_power(when=!A&Y)/value"] 0]
    set b [lindex [dict get $f "cell(yq_inv_1)/leakage_power(when=A&!Y)/value"] 0]
    if {abs($a - $b) <= 0.1 * max($a, $b)} { error "the two leakage states differ by less than twice the tolerance: a swap would not be caught" }
    yaqa::util::spit [file join $dir entries.txt] "[join $lines \n]\n"
    puts "     [join $lines "\n     "]"
}
