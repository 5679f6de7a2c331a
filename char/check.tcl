# check.tcl -- yaqa::char::check: 'yaqa char check', the characterizer's CI
# gate. The committed Liberty files and Verilog models must parse; each
# model's specify block equals what the typ Liberty gives and Yosys reads
# it; OpenSTA reads each Liberty file; the Liberty files regenerated (or,
# with --reuse, read from a cache kept under the fingerprint of their
# inputs) equal the committed ones figure by figure; one arc a cell is
# re-simulated on an independent bench and each extracted netlist gives
# its Verilog model's outputs (yaqa::char::post; with --reuse, a deck's
# ngspice results are read from the cache when an earlier check ran the
# same deck on the same netlists).
#
#   main         'yaqa char check': the steps in order, one report
#   reused       the regenerated Liberty files, from the cache or made
#   fingerprint  the SHA-256 of everything a regeneration reads
#   runs         the post-extraction decks' logs, from the cache or run
#   deck_key     the SHA-256 of what one deck's results depend on
#   Kept, Keep   one deck's results read from the cache, put in it
#   specify      a model's specify statements against the Liberty
#   yosys        Yosys reads a model
#   sta          OpenSTA reads a Liberty file
#   figures      every committed figure against the regenerated one
#   post         the re-simulated arcs and the function checks

namespace eval yaqa::char::check {}

# main -- 'yaqa char check [--reuse DIR]': see usage. Bad inputs (a
# missing or garbled committed file, a missing tool) are found before any
# simulation.
# O: the parsed options (dict reuse).
proc yaqa::char::check::main {o} {
    set t0 [clock seconds]
    set cells [yaqa::char::cells::names]
    set corners [yaqa::char::cells::corners all]
    # committed files first: each must exist and parse
    set committed {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set tree [yaqa::char::liberty::readfile [yaqa::spec::liberty_file $cn]]
        dict set committed $cn [dict create tree $tree figures [yaqa::char::liberty::figures $tree]]
    }
    set models {}
    foreach cell $cells {
        dict set models $cell [yaqa::char::verilog::specify [yaqa::char::cells::model_path $cell] $cell]
    }
    foreach tool {ngspice sta iverilog vvp yosys} { yaqa::util::need_tool $tool }
    set dir [yaqa::util::rundir char check]
    set rep [yaqa::util::report_open $dir "yaqa char check"]

    # 1. the Verilog delays and timing checks come from the committed typ
    # Liberty; Yosys's read_verilog reads each model (Icarus compiles each
    # in step 5)
    set vc [yaqa::spec::get char.verilog_corner]
    foreach cell $cells {
        set rep [specify $rep [yaqa::char::cells::describe $cell] [dict get $committed $vc tree] [dict get $models $cell]]
        set rep [yosys $rep $dir $cell [yaqa::char::cells::model_path $cell]]
    }
    # 2. OpenSTA reads each committed Liberty file without error or warning
    foreach corner $corners {
        set cn [dict get $corner name]
        set rep [sta $rep $dir $corner [yaqa::spec::liberty_file $cn] $cells]
    }
    # 3. regenerate (or read a regeneration of the same inputs) and compare every figure
    set cache ""
    if {[dict get $o reuse] ne ""} {
        set cache [file normalize [dict get $o reuse]]
        lassign [reused $cells $corners $dir $cache] views paths note
        set rep [yaqa::util::report_note $rep $note]
    } else {
        lassign [yaqa::char::run::regenerate $cells $corners $dir] views libs paths
        set rep [yaqa::util::report_note $rep [yaqa::char::run::spent_text]]
    }
    foreach corner $corners {
        set cn [dict get $corner name]
        set regen [yaqa::char::liberty::figures [yaqa::char::liberty::readfile [dict get $paths $cn]]]
        set rep [figures $rep $cn [dict get $committed $cn figures] $regen]
    }
    # 4. one arc a cell re-simulated on an independent bench; 5. function vs Verilog
    set rep [post $rep $dir $cells $corners $views $committed $cache]
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# reused -- the regenerated Liberty files for 'check --reuse CACHE': read
# from CACHE/<fingerprint> when an earlier check with the same inputs left
# them there complete, else regenerated in DIR and left there. Returns
# {views paths note}.
proc yaqa::char::check::reused {cells corners dir cache} {
    set views {}
    foreach cell $cells {
        dict set views $cell [yaqa::char::cells::views $cell]
    }
    set fp [fingerprint $cells $views]
    set keep [file join [file normalize $cache] $fp]
    set names [lmap c $corners {string cat [yaqa::spec::liberty_name [dict get $c name]] .lib}]
    if {[file exists [file join $keep complete]]} {
        set note "regenerated Liberty files read from $keep: an earlier check regenerated them from the same inputs (fingerprint $fp)"
    } else {
        lassign [yaqa::char::run::regenerate $cells $corners $dir] views libs paths
        file delete -force $keep
        file mkdir $keep
        dict for {cn p} $paths { file copy $p $keep }
        yaqa::util::spit [file join $keep complete] "$fp\n"
        set note "Liberty files regenerated and kept in $keep (fingerprint $fp)"
    }
    set paths {}
    foreach c $corners n $names {
        dict set paths [dict get $c name] [yaqa::util::need_file [file join $keep $n] "regenerated Liberty file"]
    }
    return [list $views $paths $note]
}

# fingerprint -- the SHA-256 (hex) of everything a regeneration of the
# Liberty files reads: the kit's folder, the ngspice program (path, size,
# time), the specification values it reads (char.*, corner.*, liberty.*
# and the kit values of its benches: kit.name, kit.spiceinit, kit.mos_lib),
# every file of char/ and the netlist reader tcl/spice.tcl (it reads the
# benches' ports), and each cell's extracted netlist (its canonical form:
# yaqa::spice::canonical) and LEF (VIEWS: cell -> build dict). A bench
# that reads another kit value adds it here.
proc yaqa::char::check::fingerprint {cells views} {
    if {[catch {package require sha256} msg]} {
        yaqa::util::fail "tcllib's sha256 package is needed for --reuse: $msg"
    }
    set ng [yaqa::util::need_tool ngspice]
    set parts [list [yaqa::spec::kit] $ng [file size $ng] [file mtime $ng]]
    foreach n [concat [yaqa::spec::names char.*] [yaqa::spec::names corner.*] [yaqa::spec::names liberty.*] \
                   {kit.name kit.spiceinit kit.mos_lib}] {
        lappend parts $n [yaqa::spec::get $n]
    }
    foreach f [lsort [glob -nocomplain -type f -directory [yaqa::util::path char] *]] {
        lappend parts [file tail $f] [yaqa::util::slurp $f]
    }
    lappend parts spice.tcl [yaqa::util::slurp [yaqa::util::path tcl spice.tcl]]
    foreach cell $cells {
        lappend parts $cell [yaqa::spice::canonical [yaqa::util::slurp [dict get $views $cell pex]]] [yaqa::util::slurp [dict get $views $cell lef]]
    }
    return [sha2::sha256 -hex [encoding convertto utf-8 [join $parts \x00]]]
}

# specify -- the specify statements of a cell's model (MODEL, from
# yaqa::char::verilog::specify) against those the committed Liberty TREE
# gives the cell DESC (yaqa::char::verilog::expected: each path's edges as
# its timing group's timing_type says, each timing check from the
# constraint groups): each expected statement once, with the Liberty's
# values and the writer's form (data source, polarity, notifier); no
# statement the Liberty does not give; each arc of char.CELL.arcs with the
# paths of its timing type.
proc yaqa::char::check::specify {rep desc tree model} {
    set cell [dict get $desc name]
    set want [yaqa::char::verilog::expected $tree $desc]
    set keys {}
    foreach s $want {
        set k [dict get $s key]
        lappend keys $k
        set hits [lmap m $model { if {[dict get $m key] ne $k} continue; set m }]
        set kind [expr {[lindex $k 0] eq "path" ? "delays" : "limits"}]
        set name "$cell Verilog [dict get $s name] $kind"
        if {[llength $hits] != 1} {
            set rep [yaqa::util::report_check $rep $name 0 "[llength $hits] statements in the model, one expected: [dict get $s text]"]
            continue
        }
        set m [lindex $hits 0]
        set ok [expr {[llength [dict get $m values]] == [llength [dict get $s values]]}]
        foreach a [dict get $m values] b [dict get $s values] {
            if {$a eq "" || $b eq "" || $a != $b} { set ok 0 }
        }
        set form [expr {[Form [dict get $m text]] eq [Form [dict get $s text]]}]
        set detail "([join [dict get $m values] {, }]) ns; Liberty [dict get $s from]: ([join [dict get $s values] {, }]) ns"
        if {!$form} { append detail "; the statement's form differs: '[dict get $m text]', expected '[dict get $s text]'" }
        set rep [yaqa::util::report_check $rep $name [expr {$ok && $form}] $detail]
    }
    foreach m $model {
        if {[dict get $m key] ni $keys} {
            set rep [yaqa::util::report_check $rep "$cell Verilog [dict get $m name]" 0 \
                         "'[dict get $m text]' is not in the Liberty file (no timing group or check gives it)"]
        }
    }
    foreach arc [dict get $desc arcs] {
        lassign $arc from to
        set n [llength [lmap s $want { if {[lrange [dict get $s key] 0 0] ne "path" || [lrange [dict get $s key] 2 3] ne [list $from $to]} continue; set s }]]
        set edges [lmap m $model { if {[lindex [dict get $m key] 0] ne "path" || [lrange [dict get $m key] 2 3] ne [list $from $to]} continue; lindex [dict get $m key] 1 }]
        set rep [yaqa::util::report_check $rep "$cell Verilog paths $from => $to" [expr {$n > 0 && [llength $edges] == $n}] \
                     "[llength $edges] specify paths ([join $edges {, }]); the Liberty's timing type gives $n"]
    }
    return $rep
}

# yosys -- Yosys's read_verilog (without -specify: it skips the
# specify block; see README, "Characterization notes") reads a cell's
# MODEL without an error or a warning, and finds its module.
proc yaqa::char::check::yosys {rep dir cell model} {
    set yosys [yaqa::util::need_tool yosys]
    set rc [yaqa::util::run $dir yosys_$cell.out $yosys -p "read_verilog [file normalize $model]; ls"]
    set out [yaqa::util::text [file join $dir yosys_$cell.out]]
    set bad [regexp -all -inline -line -nocase {^.*\m(error|warning)\M.*$} $out]
    set found [regexp -line "^\\s*$cell\\s*\$" $out]
    set ok [expr {$rc == 0 && ![llength $bad] && $found}]
    set detail "yosys read_verilog: exit $rc, [llength $bad] error/warning lines, module $cell [expr {$found ? "listed" : "not listed"}]"
    if {[llength $bad]} { append detail "; [join [lrange $bad 0 2] { | }]" }
    return [yaqa::util::report_check $rep "$cell Verilog model read by Yosys" $ok $detail]
}

# Form -- a specify statement's text without its numbers and spaces (what
# check_verilog compares besides the values).
proc yaqa::char::check::Form {text} {
    regsub -all {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $text "#" t
    return [string map {" " "" "\t" ""} $t]
}

# sta -- OpenSTA reads a Liberty file: its output must hold no error
# or warning, and it must find each cell.
proc yaqa::char::check::sta {rep dir corner lib cells} {
    set sta [yaqa::util::need_tool sta]
    set cn [dict get $corner name]
    set script [file join $dir sta_$cn.tcl]
    set lines [list "read_liberty [list $lib]"]
    foreach cell $cells {
        lappend lines "puts \"YAQA-CELL $cell \[llength \[get_lib_cells -quiet */$cell\]\]\""
    }
    lappend lines "puts YAQA-END" exit
    yaqa::util::spit $script "[join $lines \n]\n"
    set rc [yaqa::util::run $dir sta_$cn.out $sta -no_init -no_splash -exit $script]
    set out [yaqa::util::slurp [file join $dir sta_$cn.out]]
    set bad [regexp -all -inline -line -nocase {^.*\m(error|warning)\M.*$} $out]
    set found {}
    foreach cell $cells {
        if {[regexp "YAQA-CELL $cell (\\d+)" $out -> n] && $n == 1} { lappend found $cell }
    }
    set ok [expr {$rc == 0 && ![llength $bad] && [string match *YAQA-END* $out] && [llength $found] == [llength $cells]}]
    set detail "sta read [file tail $lib]: exit $rc, [llength $bad] error/warning lines, cells found: [join $found {, }]"
    if {[llength $bad]} { append detail "; [join [lrange $bad 0 4] { | }]" }
    return [yaqa::util::report_check $rep "$cn OpenSTA reads the Liberty file" $ok $detail]
}

# figures -- every committed figure of one corner against the
# regenerated one; one check line per failing figure, one per table kind.
proc yaqa::char::check::figures {rep cn committed regen} {
    set rel [yaqa::spec::num tol.liberty_rel]
    set abs [expr {[yaqa::spec::num tol.liberty_abs] * 1e9}]
    set rows [yaqa::char::liberty::compare $committed $regen $rel $abs]
    set groups {}
    foreach r $rows {
        lassign $r name ok c v err
        set rep [yaqa::util::report_note $rep [format "  %s %-4s %s: committed %s, regenerated %s (%s)" \
                                                   $cn [expr {$ok ? "ok" : "MISS"}] $name $c $v $err]]
        if {!$ok} {
            set rep [yaqa::util::report_check $rep "$cn Liberty figure $name" 0 "committed $c, regenerated $v ($err)"]
        }
        regsub {\[[^\]]*\]$} $name {} g
        # a timing group other than a combinational one is named with its type
        regsub {^cell\(([^)]*)\)/pin\(([^)]*)\)/timing\(related_pin=([^,)]*),timing_type=([a-z_]+)\)/([a-z_]+)\(.*$} $g {\1 \3->\2 \5 table (\4)} g
        regsub { table \(combinational\)$} $g { table} g
        regsub {^cell\(([^)]*)\)/pin\(([^)]*)\)/(timing|internal_power)\(related_pin=([^,)]*)[^)]*\)/([a-z_]+)\(.*$} $g {\1 \4->\2 \5 table} g
        regsub {^cell\(([^)]*)\)/pin\(([^)]*)\)/(timing|internal_power)\(([^)]*)\)/([a-z_]+)\(.*$} $g {\1 \2 \4 \5 table} g
        dict lappend groups $g $r
    }
    set tabs 0
    dict for {g rs} $groups {
        if {![string match {* table} $g] && ![string match {* table (*)} $g]} continue
        incr tabs
        set w [yaqa::char::liberty::worst $rs]
        set nok [llength [lsearch -all -index 1 $rs 1]]
        set rep [yaqa::util::report_check $rep "$cn $g" [expr {$nok == [llength $rs]}] \
                     "[llength $rs] figures, $nok within [expr {100 * $rel}] % or [expr {1000 * $abs}] ps; worst [lindex $w 0]: committed [lindex $w 2], regenerated [lindex $w 3] ([lindex $w 4])"]
    }
    set nok [llength [lsearch -all -index 1 $rows 1]]
    set w [yaqa::char::liberty::worst $rows]
    set ok [expr {$tabs > 0 && $nok == [llength $rows]}]
    return [yaqa::util::report_check $rep "$cn Liberty, every figure" $ok \
                "[llength $rows] figures ($tabs tables), $nok agree; worst [lindex $w 0] ([lindex $w 4])"]
}

# post -- each cell's re-simulated arc and its function check, at
# each corner, each from the cell's description (describe). CACHE: the
# --reuse folder, or "" (see runs).
proc yaqa::char::check::post {rep dir cells corners views committed {cache ""}} {
    yaqa::char::pool::setup $dir
    set drv [yaqa::spec::get char.resim.driver]
    if {[string match yq_* $drv] && ![dict exists $views $drv]} {
        dict set views $drv [yaqa::char::cells::views $drv]
    }
    set decks {}
    set info {}
    set stims {}
    foreach cell $cells {
        dict set stims $cell [yaqa::char::post::stimulus_of [yaqa::char::cells::describe $cell]]
    }
    foreach corner $corners {
        foreach cell $cells {
            set net [dict get $views $cell pex]
            set drvnet [expr {[dict exists $views $drv] ? [dict get $views $drv pex]
                              : [file join [yaqa::spec::kit] [yaqa::spec::get char.kit_netlist]]}]
            lassign [yaqa::char::post::resim_deck $dir [yaqa::char::cells::describe $cell] $corner $net $drvnet] deck wave windows
            lappend decks $deck
            dict set info $deck [list resim $corner $cell $wave $windows]
            set deck [yaqa::char::post::func_deck $dir [yaqa::char::cells::describe $cell] $corner $net [dict get $stims $cell]]
            lappend decks $deck
            dict set info $deck [list func $corner $cell]
        }
    }
    lassign [runs $dir $decks $cache] logs note
    if {$note ne ""} { set rep [yaqa::util::report_note $rep $note] }
    set vsamples {}
    foreach cell $cells {
        dict set vsamples $cell [yaqa::char::post::verilog_samples $dir $cell [yaqa::char::cells::model_path $cell] \
                                     [dict get $stims $cell] [yaqa::spec::get char.$cell.outputs]]
    }
    foreach deck $decks {
        lassign [dict get $info $deck] kind corner cell wave windows
        set cn [dict get $corner name]
        set vdd [dict get $corner vdd]
        if {$kind eq "resim"} {
            if {![string match *WAVE-WRITTEN* [dict get $logs $deck]]} {
                error "$deck: ngspice did not write its waveforms"
            }
            set rows [yaqa::char::wave::rows [file join $dir $wave] 2]
            set tree [dict get $committed $cn tree]
            foreach r [yaqa::char::post::resim_compare $tree [yaqa::char::cells::describe $cell] $rows $vdd $windows] {
                lassign $r name ok m tv detail
                set rep [yaqa::util::report_check $rep "$cn re-simulated $name" $ok $detail]
            }
        } else {
            set stim [dict get $stims $cell]
            set s [yaqa::char::post::spice_samples $deck [dict get $logs $deck] $vdd \
                       [llength [dict get $stim samples]] [yaqa::spec::get char.$cell.outputs]]
            lassign [yaqa::char::post::func_compare $s [dict get $vsamples $cell] $stim] ok detail
            set rep [yaqa::util::report_check $rep "$cn $cell extracted netlist vs Verilog model" $ok $detail]
        }
    }
    return $rep
}

# runs -- the ngspice logs of the post-extraction DECKS (file names in
# DIR), as a list {logs note}: logs a dict deck -> log text, note a line
# for the report ("" without a cache). Without CACHE every deck is run
# (yaqa::char::pool::run). With CACHE ('check --reuse'), a deck whose key
# (deck_key: its text, the canonical form of each netlist it includes, the
# model library, the .spiceinit, ngspice) names a complete folder
# CACHE/post/KEY is not run again: its log and the waveforms it wrote
# (wrdata) are read from there (Kept). The others are run and, when every
# one ran without error, put there (Keep). So a check on a copy whose
# committed files alone differ simulates nothing again, and one whose
# engine or netlist differs runs again exactly the decks whose text or
# netlists differ.
proc yaqa::char::check::runs {dir decks cache} {
    if {$cache eq ""} {
        yaqa::util::progress "re-simulation and function checks: [llength $decks] ngspice runs"
        return [list [yaqa::char::pool::run $dir $decks] ""]
    }
    set logs {}
    set torun {}
    set folders {}
    foreach deck $decks {
        set k [file join $cache post [deck_key $dir $deck]]
        dict set folders $deck $k
        set log [Kept $k $dir $deck]
        if {$log eq ""} {
            lappend torun $deck
        } else {
            dict set logs $deck $log
        }
    }
    set n [expr {[llength $decks] - [llength $torun]}]
    yaqa::util::progress "re-simulation and function checks: [llength $decks] decks, $n read from [file join $cache post], [llength $torun] ngspice runs"
    if {[llength $torun]} {
        set ran [yaqa::char::pool::run $dir $torun]
        foreach deck $torun {
            Keep [dict get $folders $deck] $dir $deck [dict get $ran $deck]
            dict set logs $deck [dict get $ran $deck]
        }
    }
    set note "re-simulation and function checks: [llength $decks] decks, $n read from [file join $cache post] (an earlier check ran the same deck on the same netlists), [llength $torun] run and kept there"
    return [list $logs $note]
}

# deck_key -- the SHA-256 (hex) of what the ngspice results of DECK (a file
# name in DIR) depend on: its lines, each .include line replaced by the
# canonical form (yaqa::spice::canonical) of the netlist it names (a
# netlist of a run folder: its path differs from run to run, and Magic
# writes the same extraction in another order), each .lib line with the
# library's size and time; the .spiceinit of DIR; the ngspice program's
# path, size and time; the kit's name (ngspice runs with PDK set to it).
proc yaqa::char::check::deck_key {dir deck} {
    if {[catch {package require sha256} msg]} {
        yaqa::util::fail "tcllib's sha256 package is needed for --reuse: $msg"
    }
    set parts [list [yaqa::util::slurp [file join $dir .spiceinit]]]
    foreach line [split [yaqa::util::slurp [file join $dir $deck]] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> f]} {
            lappend parts .include [yaqa::spice::canonical [yaqa::util::slurp [file join $dir $f]]]
            continue
        }
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> f]} {
            set f [yaqa::util::need_file [file join $dir $f] "model library"]
            lappend parts [file size $f] [file mtime $f]
        }
        lappend parts $line
    }
    set ng [yaqa::util::need_tool ngspice]
    lappend parts $ng [file size $ng] [file mtime $ng] [yaqa::spec::get kit.name]
    return [sha2::sha256 -hex [encoding convertto utf-8 [join $parts \x00]]]
}

# Waves -- the files DECK (in DIR) writes with wrdata, besides its log.
proc yaqa::char::check::Waves {dir deck} {
    set out {}
    foreach {- f} [regexp -all -inline -line {^\s*wrdata\s+(\S+)} [yaqa::util::slurp [file join $dir $deck]]] {
        lappend out $f
    }
    return $out
}

# Kept -- the log of DECK (in DIR) read from its cache folder K, its
# waveform files copied into DIR and its log written beside it as a run
# writes it; "" when K holds no complete result (no 'complete' mark, which
# Keep writes last, or a file missing).
proc yaqa::char::check::Kept {k dir deck} {
    set waves [Waves $dir $deck]
    if {![file isfile [file join $k complete]] || ![file isfile [file join $k log]]} { return "" }
    foreach w $waves {
        if {![file isfile [file join $k [file tail $w]]]} { return "" }
    }
    foreach w $waves {
        file copy -force [file join $k [file tail $w]] [file join $dir $w]
    }
    set log [yaqa::util::text [file join $k log]]
    yaqa::util::spit [file join $dir [file rootname $deck].log] $log
    return $log
}

# Keep -- put the results of DECK (in DIR), which ngspice ran without
# error, in cache folder K: its LOG, the waveform files it wrote, a copy of
# the deck, and last the 'complete' mark.
proc yaqa::char::check::Keep {k dir deck log} {
    file delete -force $k
    file mkdir $k
    foreach w [Waves $dir $deck] {
        file copy [yaqa::util::need_file [file join $dir $w] "waveforms of $deck"] [file join $k [file tail $w]]
    }
    yaqa::util::spit [file join $k log] $log
    file copy [file join $dir $deck] [file join $k deck.sp]
    yaqa::util::spit [file join $k complete] "$deck\n"
}
