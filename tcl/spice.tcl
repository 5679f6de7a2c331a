# spice.tcl -- yaqa::spice: yaqa's one reader of SPICE and CDL netlists, and
# the rewrite of a CDL netlist for SPICE tools (ngspice, netgen).
#
#   lines      the logical lines {N TEXT}: '+' continuation lines joined to
#              the line they continue (N: the line where it begins)
#   parse      a netlist's subcircuits (name, ports, parameters, lines)
#              and the lines outside them
#   readfile   parse of a file
#   subckt     one subcircuit of a read netlist, by name
#   ports      the ports of one subcircuit of a file
#   words      a line's words; significant: not blank, not a comment
#   number     a SPICE number (0.74u, 1.3e-7) as a double
#   instance   one CDL line for SPICE: an M device as an X instance of its
#              model, a '/' before a subcircuit name dropped
#   from_cdl   a CDL text for SPICE, every line through instance
#   canonical  a netlist's text free of its elements' order and names
#
# Garbled input (a continuation that continues nothing, a subcircuit
# without a name or its .ENDS, one inside another, one given twice, a
# missing subcircuit) is an error with the error code {YAQA INPUT}
# (yaqa::util::fail): the message says what is wrong, then, in
# parentheses, which file and line.

package require Tcl 8.6
package require yaqa::util
package provide yaqa::spice 0.1

namespace eval yaqa::spice {
    namespace export lines parse readfile subckt ports words significant number instance from_cdl canonical
}

# Fail -- garbled input: PROBLEM, then WHAT (the file) and line N.
proc yaqa::spice::Fail {problem what n} {
    yaqa::util::fail "$problem ($what, line $n)"
}

# words -- the words of a line (separated by blanks).
proc yaqa::spice::words {line} {
    return [regexp -inline -all {\S+} $line]
}

# significant -- 1 if LINE is neither blank nor a comment ('*' first).
proc yaqa::spice::significant {line} {
    set t [string trimleft $line]
    return [expr {$t ne "" && [string index $t 0] ne "*"}]
}

# lines -- the logical lines of SPICE TEXT, a list of {N TEXT}: a line whose
# first character after any blanks is '+' continues the line before it (its
# words after the '+' are joined to that line's with one blank); N is the
# number of the line where the logical line begins. A continuation line
# with no line before it, or after a blank or comment line, is garbled. WHAT
# names the text in a message. Carriage returns are dropped.
proc yaqa::spice::lines {text {what netlist}} {
    set out {}
    set n 0
    foreach line [split [string map [list \r ""] $text] \n] {
        incr n
        if {[regexp {^\s*\+(.*)$} $line -> more]} {
            if {![llength $out] || ![significant [lindex $out end 1]]} {
                Fail "a '+' continuation line continues no device or subcircuit line" $what $n
            }
            lset out end 1 "[string trimright [lindex $out end 1]] [string trim $more]"
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}

# parse -- the netlist TEXT read (WHAT names it in a message): a dict
#   subckts  NAME -> dict name (as spelled), ports (the words of the
#            .SUBCKT line after the name, up to the first KEY=VALUE), params
#            (the KEY=VALUE words), line (N of the .SUBCKT line), lines (the
#            logical lines {N TEXT} between .SUBCKT and .ENDS, comments and
#            blank lines included), ends (N of the .ENDS line)
#   outside  the logical lines {N TEXT} outside every subcircuit
# Subcircuits are named without regard to case: two names that differ only
# in case are one subcircuit given twice.
proc yaqa::spice::parse {text {what netlist}} {
    set subs {}
    set outside {}
    set cur ""
    foreach rec [lines $text $what] {
        lassign $rec n line
        set w [words $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            if {$cur ne ""} {
                Fail ".subckt [dict get $cur name] has no .ends before the next .subckt" $what $n
            }
            set name [lindex $w 1]
            if {$name eq "" || [string match *=* $name]} { Fail ".subckt without a name" $what $n }
            set key [string tolower $name]
            if {[dict exists $subs $key]} {
                Fail ".subckt $name given twice (first at line [dict get $subs $key line])" $what $n
            }
            set ports {}
            set params {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p] || [llength $params]} { lappend params $p } else { lappend ports $p }
            }
            set cur [dict create name $name ports $ports params $params line $n lines {}]
        } elseif {$head eq ".ends"} {
            if {$cur eq ""} { Fail ".ends outside a subcircuit" $what $n }
            dict set cur ends $n
            dict set subs [string tolower [dict get $cur name]] $cur
            set cur ""
        } elseif {$cur ne ""} {
            dict lappend cur lines $rec
        } else {
            lappend outside $rec
        }
    }
    if {$cur ne ""} {
        Fail ".subckt [dict get $cur name] has no .ends (truncated?)" $what [dict get $cur line]
    }
    set out {}
    dict for {k d} $subs { dict set out [dict get $d name] $d }
    return [dict create subckts $out outside $outside]
}

# readfile -- parse of the netlist file PATH (named by its path in a message).
proc yaqa::spice::readfile {path} {
    return [parse [yaqa::util::slurp $path] $path]
}

# subckt -- the subcircuit NAME (without regard to case) of NET, a netlist
# read by parse or readfile; WHAT names the netlist in a message. A missing
# subcircuit is an error.
proc yaqa::spice::subckt {net name {what netlist}} {
    dict for {n d} [dict get $net subckts] {
        if {[string equal -nocase $n $name]} { return $d }
    }
    yaqa::util::fail "no .subckt $name in $what"
}

# ports -- the ports, in order, of subcircuit CELL of the netlist file PATH.
proc yaqa::spice::ports {path cell} {
    return [dict get [subckt [readfile $path] $cell $path] ports]
}

# number -- a SPICE number (0.74u, 1.3e-7, 2, 1meg) as a double, or "" if it
# is not one.
proc yaqa::spice::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> num suf]} {
        return ""
    }
    if {$suf eq ""} { return [expr {double($num)}] }
    return [expr {$num * [dict get $scale [string tolower $suf]]}]
}

# instance -- one logical line of a CDL netlist as SPICE tools read it: an
# M device 'MNAME D G S B MODEL PARAMS' becomes the instance 'XMNAME D G S B
# MODEL PARAMS' of its model subcircuit (the kit's MOS models are
# subcircuits, sg13_lv_nmos and sg13_lv_pmos, and Magic writes them as X
# instances); on an X line a '/' word (CDL's mark before the subcircuit's
# name) is dropped. The words of a rewritten line are joined by one blank;
# every other line is returned as it is.
proc yaqa::spice::instance {line} {
    if {![significant $line]} { return $line }
    set w [words $line]
    switch -- [string toupper [string index [lindex $w 0] 0]] {
        M { return [join [list X[lindex $w 0] {*}[lrange $w 1 end]]] }
        X { return [join [lsearch -all -inline -exact -not $w /]] }
    }
    return $line
}

# from_cdl -- CDL TEXT for SPICE tools: its logical lines (continuations
# joined), each through instance. WHAT names the text in a message.
proc yaqa::spice::from_cdl {text {what netlist}} {
    return "[join [lmap rec [lines $text $what] {instance [lindex $rec 1]}] \n]\n"
}

# canonical -- a SPICE netlist's TEXT in a form that does not depend on the
# order or the names of its elements: continuation lines joined, comments
# and blank lines dropped, each element's name cut to its first letter (the
# element kind), the two nodes of each capacitor and resistor sorted, the
# lines sorted. Magic writes the same extraction with its capacitors in
# another order, and their nodes the other way round, from one run to the
# next.
proc yaqa::spice::canonical {text {what netlist}} {
    set out {}
    foreach rec [lines $text $what] {
        set line [lindex $rec 1]
        if {![significant $line]} continue
        set w [words $line]
        set kind [string index [lindex $w 0] 0]
        if {[string is alpha $kind]} {
            lset w 0 $kind
            if {[string toupper $kind] in {C R} && [llength $w] >= 4} {
                set w [list $kind {*}[lsort [lrange $w 1 2]] {*}[lrange $w 3 end]]
            }
        }
        lappend out [join $w " "]
    }
    return [join [lsort $out] \n]
}
