# spice.test -- yaqa::spice, the one reader of SPICE and CDL netlists:
# logical lines with '+' continuations, subcircuits with their ports and
# lines, garbled netlists failing as bad input, the CDL-to-SPICE rewrite and
# SPICE numbers. Netlists are written here, in the cases.

package require yaqa::spice

namespace eval yt::spice {}

# yt::spice::expect -- WHAT must be WANT.
proc yt::spice::expect {what got want} {
    if {$got ne $want} { error "$what: got '$got', expected '$want'" }
}

# yt::spice::garbled -- parse of TEXT must fail as bad input (error code
# YAQA INPUT) with a message matching PATTERN.
proc yt::spice::garbled {what text pattern} {
    if {![catch {yaqa::spice::parse $text t.sp} msg opts]} {
        error "$what: read without an error"
    }
    if {[dict get $opts -errorcode] ne {YAQA INPUT}} {
        error "$what: error code [dict get $opts -errorcode], not YAQA INPUT: $msg"
    }
    if {![regexp -- $pattern $msg]} { error "$what: message '$msg' does not match '$pattern'" }
}

case spice-continuations "a netlist with '+' continuation lines: ports, parameters and device lines joined, each logical line numbered by its first line; comments, a second subcircuit and the lines outside kept apart" {
    set text [join {
        "* a netlist with continuations"
        ".SUBCKT cellA Y A"
        "+ VDD VSS w0=1u"
        "*.PININFO A:I Y:O VDD:B VSS:B"
        "MN0 Y A VSS VSS sg13_lv_nmos"
        "+ w=0.74u"
        "  + l=0.13u m=1"
        "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"
        ".ENDS cellA"
        ".subckt cellB Z B VDD VSS"
        "X1 Z B VDD VSS / cellA"
        ".ends"
        ".end"
    } \n]
    set net [yaqa::spice::parse $text t.sp]
    yt::spice::expect "subcircuits" [dict keys [dict get $net subckts]] {cellA cellB}
    set a [yaqa::spice::subckt $net CELLA t.sp]
    yt::spice::expect "cellA's name" [dict get $a name] cellA
    yt::spice::expect "cellA's ports" [dict get $a ports] {Y A VDD VSS}
    yt::spice::expect "cellA's parameters" [dict get $a params] {w0=1u}
    yt::spice::expect "cellA's .SUBCKT line" [dict get $a line] 2
    yt::spice::expect "cellA's .ENDS line" [dict get $a ends] 9
    yt::spice::expect "cellA's lines" [dict get $a lines] [list \
        {4 {*.PININFO A:I Y:O VDD:B VSS:B}} \
        {5 {MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1}} \
        {8 {MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u}}]
    yt::spice::expect "the lines outside" [lmap r [dict get $net outside] {lindex $r 0}] {1 13}
    yt::spice::expect "cellB's ports" [dict get [yaqa::spice::subckt $net cellB] ports] {Z B VDD VSS}
    # the same from a file
    set f [yaqa::util::spit [file join [yt::rundir] t.sp] $text]
    yt::spice::expect "ports of a file" [yaqa::spice::ports $f cellA] {Y A VDD VSS}
    # a missing subcircuit is bad input
    if {![catch {yaqa::spice::ports $f cellC} msg opts] || [dict get $opts -errorcode] ne {YAQA INPUT}} {
        error "a missing subcircuit: not bad input"
    }
    if {![string match "no .subckt cellC in *t.sp" $msg]} { error "a missing subcircuit: '$msg'" }
}

case spice-garbled "a garbled netlist is bad input (YAQA INPUT) naming the problem, the file and the line: a continuation of nothing, of a blank or of a comment line, a .SUBCKT without a name, without .ENDS, inside another or given twice (names without regard to case), an .ENDS outside; a good netlist reads" {
    set good ".subckt c A Y\nM1 Y A 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    yaqa::spice::parse $good t.sp
    yt::spice::garbled "a continuation first" "+ A Y\n$good" {^a '\+' continuation line continues no device or subcircuit line \(t.sp, line 1\)$}
    yt::spice::garbled "a continuation after a comment" ".subckt c A Y\n* a comment\n+ w=1u\n.ends\n" {continues no device .*line 3\)$}
    yt::spice::garbled "a continuation after a blank line" ".subckt c A Y\nM1 Y A 0 0 n\n\n+ w=1u\n.ends\n" {continues no device .*line 4\)$}
    yt::spice::garbled "a .SUBCKT without a name" ".subckt\n.ends\n" {^\.subckt without a name \(t.sp, line 1\)$}
    yt::spice::garbled "a .SUBCKT with only parameters" ".subckt w=1\n.ends\n" {^\.subckt without a name}
    yt::spice::garbled "no .ENDS" ".subckt c A Y\nM1 Y A 0 0 sg13_lv_nmos" {^\.subckt c has no \.ends \(truncated\?\) \(t.sp, line 1\)$}
    yt::spice::garbled "a .SUBCKT inside another" ".subckt c A Y\n.subckt d B\n.ends\n.ends\n" {^\.subckt c has no \.ends before the next \.subckt \(t.sp, line 2\)$}
    yt::spice::garbled "a .SUBCKT given twice" "$good$good" {^\.subckt c given twice \(first at line 1\) \(t.sp, line 4\)$}
    yt::spice::garbled "two names differing in case" "$good[string map {".subckt c" ".SUBCKT C"} $good]" {^\.subckt C given twice}
    yt::spice::garbled "an .ENDS outside" "$good.ends\n" {^\.ends outside a subcircuit \(t.sp, line 4\)$}
}

case spice-cdl "the CDL-to-SPICE rewrite: an M device becomes an X instance of its model, a '/' before a subcircuit's name is dropped, continuations are joined, comments and other lines are kept" {
    set cdl [join {
        ".SUBCKT inv Y A VDD VSS"
        "*.PININFO A:I Y:O VDD:B VSS:B"
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n"
        "+ l=130.00n ng=1"
        "mp0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n"
        "X1 Y A VDD VSS / buf"
        "C1 Y VSS 1f"
        ".ENDS"
    } \n]
    set want [join {
        ".SUBCKT inv Y A VDD VSS"
        "*.PININFO A:I Y:O VDD:B VSS:B"
        "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
        "Xmp0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n"
        "X1 Y A VDD VSS buf"
        "C1 Y VSS 1f"
        ".ENDS"
    } \n]
    yt::spice::expect "the rewrite" [yaqa::spice::from_cdl $cdl] "$want\n"
    # the rewritten netlist reads with the same subcircuit and ports
    set net [yaqa::spice::parse [yaqa::spice::from_cdl $cdl]]
    yt::spice::expect "ports after the rewrite" [dict get [yaqa::spice::subckt $net inv] ports] {Y A VDD VSS}
    # garbled CDL fails the rewrite too
    if {![catch {yaqa::spice::from_cdl "+ MN0 Y A VSS VSS n\n"} msg opts] || [dict get $opts -errorcode] ne {YAQA INPUT}} {
        error "a continuation of nothing: not bad input"
    }
}

case spice-number "SPICE numbers: suffixes (meg before m), exponents, signs; a unit or a garbled word is not a number" {
    foreach {text want} {0.74u 7.4e-07 130.00n 1.3e-07 1.3e-7 1.3e-07 2 2.0 1meg 1000000.0 1m 0.001 -3k -3000.0 .5p 5e-13 1F 1e-15} {
        set got [yaqa::spice::number $text]
        if {$got eq "" || abs($got - $want) > 1e-9 * abs($want)} { error "$text: got '$got', expected $want" }
    }
    foreach text {0.74um 1e3x x {} 1..2 u} {
        if {[yaqa::spice::number $text] ne ""} { error "'$text' read as a number: [yaqa::spice::number $text]" }
    }
}
