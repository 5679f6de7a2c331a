# pool.tcl -- yaqa::char::pool: the ngspice pool of the characterizer. Runs
# decks with ngspice (as many processes at a time as procs says: the
# option --procs, else the machine's cores; one thread each, under the
# watchdog tool.watchdog), keeps the tally of what ran, and
# holds what every bench's deck is made with: the run folder's .spiceinit,
# the templates of char/ and their corner keys, an instance's pins (the
# subcircuit's ports from yaqa::spice), the numbers of a result line.
#
#   setup       a run folder's .spiceinit (one thread a process)
#   template    a bench template's text with its keys replaced
#   corner_map  the template keys of a corner
#   pins        an instance's node list
#   fmt         a number as a netlist writes it
#   run         ngspice on each deck; returns each log
#   procs       ngspice processes at a time (set_procs: the option --procs)
#   count/tally what ran: processes, transients, operating points, CPU s
#   numbers     the fields of a result line as numbers

namespace eval yaqa::char::pool {
    variable pool {}
    # processes at a time when --procs or the benchmark sets it (see
    # set_procs, procs); "" for the machine's cores
    variable nprocs ""
    # what the characterizer ran: ngspice processes, transients (a probe,
    # or a table deck's load) and operating points, and the processes' CPU
    # seconds (see count, tally)
    variable tally {runs 0 transients 0 ops 0 cpu 0.0}
}

# count -- add N to the tally's KEY.
proc yaqa::char::pool::count {key n} {
    variable tally
    dict set tally $key [expr {[dict get $tally $key] + $n}]
}

# tally -- the tally (dict runs transients ops cpu) since the last reset;
# with RESET 1 it starts again from zero.
proc yaqa::char::pool::tally {{reset 0}} {
    variable tally
    set out $tally
    if {$reset} { set tally {runs 0 transients 0 ops 0 cpu 0.0} }
    return $out
}

# Cpu -- the CPU seconds (user and system) of this process's children that
# have ended and been waited for (Linux: /proc/self/stat, fields 16 and 17,
# in clock ticks of 1/100 s).
proc yaqa::char::pool::Cpu {} {
    set f [open /proc/self/stat]
    set text [read $f]
    close $f
    # the fields after the command name, which is in parentheses
    set rest [string range $text [expr {[string last ")" $text] + 2}] end]
    set w [regexp -inline -all {\S+} $rest]
    return [expr {([lindex $w 13] + [lindex $w 14]) / 100.0}]
}

# fmt -- a number written for a netlist (6 significant digits).
proc yaqa::char::pool::fmt {x} {
    return [format %.6g $x]
}

# template -- the text of a bench template in char/, with @KEYS@ replaced
# from the dict MAP; an unreplaced key is an error.
proc yaqa::char::pool::template {name map} {
    set text [yaqa::util::slurp [yaqa::util::path char $name]]
    set pairs {}
    dict for {k v} $map { lappend pairs @$k@ $v }
    set text [string map $pairs $text]
    if {[regexp {@[A-Z_0-9]+@} $text key]} {
        error "template $name: no value for $key"
    }
    return $text
}

# setup -- prepare a run folder for ngspice: the kit's .spiceinit (it loads
# the PSP model), with one thread a process.
proc yaqa::char::pool::setup {dir} {
    set init [file join [yaqa::spec::kit] [yaqa::spec::get kit.spiceinit]]
    yaqa::util::need_file $init "ngspice start-up file"
    set text [yaqa::util::slurp $init]
    append text "\nset num_threads=1\n"
    yaqa::util::spit [file join $dir .spiceinit] $text
    return $dir
}

# corner_map -- template keys common to every bench of a corner.
proc yaqa::char::pool::corner_map {cell corner netlist} {
    set mos [file join [yaqa::spec::kit] [yaqa::spec::get kit.mos_lib]]
    yaqa::util::need_file $mos "ngspice MOS corner library"
    return [dict create CELL $cell CORNER [dict get $corner name] \
                MODEL [dict get $corner model] VDD [dict get $corner vdd] \
                TEMP [dict get $corner temp] MOSLIB $mos NETLIST $netlist]
}

# pins -- the instance node list for subcircuit CELL of the SPICE file
# NETLIST (its ports as yaqa::spice reads them): each port mapped by name
# (case-insensitive) through the dict NODES; an unknown port is bad input.
proc yaqa::char::pool::pins {netlist cell nodes} {
    set out {}
    foreach p [yaqa::spice::ports $netlist $cell] {
        set hit ""
        dict for {k v} $nodes {
            if {[string equal -nocase $k $p]} { set hit $v }
        }
        if {$hit eq ""} {
            yaqa::util::fail "netlist $netlist: port '$p' of $cell is not one the bench knows ([join [dict keys $nodes] {, }])"
        }
        lappend out $hit
    }
    return "$out $cell"
}

# run -- run ngspice on each deck (file names in DIR), at most procs at a
# time, one thread each; prints a progress line as each ends. Returns a
# dict deck -> log text. A deck that cannot run, exits non-zero or prints an
# ngspice error fails (bad input would be caught earlier; this is a crash).
proc yaqa::char::pool::run {dir decks} {
    variable pool
    set ngspice [yaqa::util::need_tool ngspice]
    set timeout [yaqa::util::need_tool timeout]
    set wd [yaqa::spec::num tool.watchdog]
    if {$wd <= 0} { yaqa::util::fail "watchdog time '$wd' is not a positive number of seconds (spec tool.watchdog)" }
    set kit [yaqa::spec::get kit.name]
    set max [procs]
    # decks whose log a simulation cache holds are not run again
    set cached {}
    set keys {}
    set torun {}
    foreach deck $decks {
        set key [CacheKey $dir $deck]
        if {$key ne "" && [file exists $key]} {
            dict set cached $deck [yaqa::util::slurp $key]
        } else {
            lappend torun $deck
            if {$key ne ""} { dict set keys $deck $key }
        }
    }
    set decks $torun
    set pool [dict create wait $decks busy 0 done {} err {} total [llength $decks] t0 [clock milliseconds] watchdog $wd]
    set cpu0 [Cpu]
    set here [pwd]
    cd $dir
    try {
        while {[llength [dict get $pool wait]] || [dict get $pool busy]} {
            while {[dict get $pool busy] < $max && [llength [dict get $pool wait]]} {
                set deck [lindex [dict get $pool wait] 0]
                dict set pool wait [lrange [dict get $pool wait] 1 end]
                set log [file rootname $deck].log
                # under the watchdog of every tool run (spec tool.watchdog)
                set ch [open |[list $timeout --kill-after=10 $wd env PDK=$kit $ngspice -b $deck 2>@1] r]
                fconfigure $ch -blocking 0
                dict set pool out $deck ""
                fileevent $ch readable [list yaqa::char::pool::Ended $ch $deck $log]
                dict incr pool busy
            }
            vwait yaqa::char::pool::pool
        }
    } finally {
        cd $here
    }
    count runs [llength $decks]
    count cpu [expr {[Cpu] - $cpu0}]
    if {[dict size [dict get $pool err]]} {
        dict for {deck msg} [dict get $pool err] {
            if {[string match "ngspice did not end within the watchdog*" $msg]} {
                # a tool stopped by its watchdog: the check that ran it fails
                return -code error -errorcode {YAQA TIMEOUT} "ngspice on $deck: $msg"
            }
        }
        dict for {deck msg} [dict get $pool err] {
            error "ngspice failed on $deck: $msg"
        }
    }
    dict for {deck key} $keys {
        file mkdir [file dirname $key]
        yaqa::util::spit $key [dict get $pool done $deck]
    }
    return [dict merge $cached [dict get $pool done]]
}

# procs -- ngspice processes at a time: the setting of --procs or of the
# benchmark (variable nprocs) when there is one, else the machine's cores.
proc yaqa::char::pool::procs {} {
    variable nprocs
    if {[info exists nprocs] && $nprocs ne ""} { return $nprocs }
    return [cores]
}

# set_procs -- the option --procs: VALUE, a whole number of processes of 1
# or more, is the setting of procs; "" (no --procs) leaves the machine's
# cores. Anything else (0, -1, x) is bad input.
proc yaqa::char::pool::set_procs {value} {
    variable nprocs
    if {$value eq ""} {
        # counted now, so that a missing nproc is found before any run
        cores
        set nprocs ""
        return
    }
    if {![regexp {^[1-9][0-9]*$} $value]} {
        yaqa::util::fail "--procs: a whole number of ngspice processes, 1 or more, not '$value'"
    }
    set nprocs $value
}

# cores -- the processors this process may run on, as nproc(1) counts them
# (it respects a taskset pin); a missing or failing nproc is bad input.
proc yaqa::char::pool::cores {} {
    set nproc [yaqa::util::need_tool nproc]
    if {[catch {exec $nproc} n] || ![string is integer -strict [string trim $n]] || $n < 1} {
        yaqa::util::fail "nproc did not count the processors: $n"
    }
    return [string trim $n]
}

# CacheKey -- where the simulation cache named by $YAQA_SIMCACHE keeps the
# log of DECK (in DIR), or "" without a cache: a file named by the SHA-256
# of the deck's lines with each .include line replaced by the included
# file's text, the .spiceinit beside it, the model library's size and time
# besides its path, and the ngspice program's path, size and time; a deck
# that writes waveforms (wrdata) is not cached, it is always run. The test
# suite sets it for the cases that change only what is made of the
# simulations (planted faults in the Liberty writer and in what the
# sequential engine makes of its searches), so that they do not simulate
# again what an earlier case simulated.
proc yaqa::char::pool::CacheKey {dir deck} {
    if {![info exists ::env(YAQA_SIMCACHE)] || $::env(YAQA_SIMCACHE) eq ""} { return "" }
    package require sha256
    set text [yaqa::util::slurp [file join $dir $deck]]
    # a deck that writes waveforms beside its log is always run
    if {[regexp -line {^\s*wrdata\s} $text]} { return "" }
    set parts [list [yaqa::util::slurp [file join $dir .spiceinit]]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> f]} {
            # an included file by its text, not by its path (run folders differ)
            lappend parts [yaqa::util::slurp [file join $dir $f]]
            continue
        } elseif {[regexp -nocase {^\.lib\s+(\S+)} $line -> f]} {
            lappend parts [file size $f] [file mtime $f]
        }
        lappend parts $line
    }
    set ng [yaqa::util::need_tool ngspice]
    lappend parts $ng [file size $ng] [file mtime $ng]
    set h [sha2::sha256 -hex [encoding convertto utf-8 [join $parts \x00]]]
    return [file join [file normalize $::env(YAQA_SIMCACHE)] [string range $h 0 1] $h.log]
}

# Ended -- (event handler) one ngspice process has ended.
proc yaqa::char::pool::Ended {ch deck log} {
    variable pool
    if {[catch {
        dict set pool out $deck "[dict get $pool out $deck][read $ch]"
    } e]} {
        dict set pool out $deck "[dict get $pool out $deck]\nyaqa: reading ngspice output: $e"
    }
    if {![eof $ch]} return
    try {
        fconfigure $ch -blocking 1
        set msg ""
        if {[catch {close $ch} e opts]} {
            set code [dict get $opts -errorcode]
            # timeout(1): 124 when ngspice ran past the watchdog, 137 when it had to be killed
            if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
                set msg "ngspice did not end within the watchdog's [dict get $pool watchdog] s and was stopped (a time-out is a failure)"
            } else {
                set msg "exit: $e"
            }
        }
        set text [dict get $pool out $deck]
        yaqa::util::spit $log $text
        foreach line [split $text \n] {
            # a measurement that finds nothing is judged by its reader
            # (a probe's default, or a table's missing value)
            if {[regexp {^\s*Error: measure\s} $line]} continue
            if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
                append msg " [string trim $line]"
            }
        }
        if {$msg ne ""} {
            dict set pool err $deck "[string trim $msg] (log [file join [pwd] $log])"
        }
        dict set pool done $deck $text
        set n [dict size [dict get $pool done]]
        yaqa::util::progress "ngspice $n/[dict get $pool total] done: $deck ([expr {([clock milliseconds] - [dict get $pool t0]) / 1000.0}] s)"
    } on error {e} {
        dict set pool err $deck "yaqa: $e"
        dict set pool done $deck ""
    } finally {
        dict incr pool busy -1
    }
}

# numbers -- the fields of a result line as numbers; a field that is not a
# number (a failed .meas) is an error naming the deck and the field.
proc yaqa::char::pool::numbers {deck names fields} {
    if {[llength $fields] != [llength $names]} {
        error "$deck: result line has [llength $fields] fields, expected [llength $names]: $fields"
    }
    set out {}
    foreach n $names v $fields {
        if {![string is double -strict $v]} {
            error "$deck: measurement '$n' failed (got '$v')"
        }
        dict set out $n $v
    }
    return $out
}
