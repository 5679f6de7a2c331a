# run.tcl -- yaqa::char::run: a characterization run, from cell records
# (yaqa::char::cells) to Liberty files. The combinational cells' decks
# (yaqa::char::comb) run together in one pool (yaqa::char::pool), after the
# input edges of each corner (yaqa::char::wave); a flip-flop runs on its
# probes (yaqa::char::seq).
#
#   characterize  each record at each corner: the library dicts
#   shapes        the normalized input edges of each corner
#   spent_text    what the last characterize cost, part by part
#   regenerate    every yq cell built and characterized into a run folder
#   liberty       'yaqa char liberty': regenerate, written into liberty/
#   kit_liberty   'yaqa char liberty --kit-cell': a kit cell, into a run folder
#   kit_libs      kit cells characterized, their Liberty files written
#   models        'yaqa char verilog': the Verilog models from the Liberty
#   summary       a library's figures at the stated point, for a report
#   tree          the source tree a report was made from

namespace eval yaqa::char::run {
    # what the last characterize spent on each part: dict {what corner} ->
    # {runs transients ops cpu wall} (wall in s); see Spent
    variable spent {}
}

# characterize -- ngspice on each cell record of RECS (see record) at each
# corner, in run folder DIR: a combinational cell's tables from one table
# deck an arc, state of its other inputs and slew (yaqa::char::comb::
# table_jobs) and its leakage from one deck; a flip-flop's from
# probes (yaqa::char::seq). Returns a dict corner name -> library dict for
# yaqa::char::liberty::write (COMMENT heads it). What the runs cost is
# counted in yaqa::char::pool's tally.
proc yaqa::char::run::characterize {recs corners dir {comment ""}} {
    variable spent
    set spent {}
    yaqa::char::pool::setup $dir
    set shapes [shapes $corners $dir]
    set jobs {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set shape [dict get $shapes $cn]
        foreach rec $recs {
            if {[dict size [dict get $rec ff]]} continue
            set cell [dict get $rec name]
            set jobs [dict merge $jobs [yaqa::char::comb::table_jobs $dir $rec $corner $shape]]
            dict set jobs [list leakage $cn $cell] [yaqa::char::comb::leakage_deck $dir $rec $corner]
        }
    }
    set logs {}
    if {[dict size $jobs]} {
        set decks [dict values $jobs]
        yaqa::util::progress "characterizing the combinational cells at [join [lmap c $corners {dict get $c name}] {, }]: [llength $decks] ngspice runs, [yaqa::char::pool::procs] at a time"
        set c0 [yaqa::char::pool::tally]
        set w0 [clock milliseconds]
        set logs [yaqa::char::pool::run $dir $decks]
        lassign [yaqa::char::comb::settle $dir $jobs $logs $recs $shapes] jobs logs
        # each table deck runs one transient a load, each leakage deck one
        # operating point a state
        dict for {k deck} $jobs {
            if {[lindex $k 0] eq "table"} {
                yaqa::char::pool::count transients [llength [yaqa::spec::get char.loads]]
            } else {
                set rec [lsearch -inline -index 1 $recs [lindex $k 2]]
                yaqa::char::pool::count ops [expr {1 << [llength [dict get $rec inputs]]}]
            }
        }
        Spent "the combinational cells" [join [lmap c $corners {dict get $c name}] {, }] $c0 $w0
    }
    set out {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set name [yaqa::spec::liberty_name $cn]
        if {$comment eq ""} {
            set comment "yq cells at CORNER; written by 'yaqa char liberty'"
        }
        set lib [dict create name $name corner $corner \
                     comment "$name: [string map [list CORNER "[dict get $corner model], [dict get $corner vdd] V, [dict get $corner temp] C"] $comment]" \
                     cells {}]
        foreach rec $recs {
            set cell [dict get $rec name]
            if {[dict size [dict get $rec ff]]} {
                set c0 [yaqa::char::pool::tally]
                set w0 [clock milliseconds]
                set d [yaqa::char::seq::cell_data $rec $corner [dict get $shapes $cn] $dir]
                Spent $cell $cn $c0 $w0
            } else {
                set d [yaqa::char::comb::cell_data $rec $corner $jobs $logs]
            }
            dict set lib cells $cell $d
        }
        dict set out $cn $lib
    }
    return $out
}

# Spent -- record in 'spent' what WHAT at CORNER cost since the tally C0
# and the time W0 (ms).
proc yaqa::char::run::Spent {what corner c0 w0} {
    variable spent
    set c1 [yaqa::char::pool::tally]
    set d [dict create]
    foreach k {runs transients ops cpu} { dict set d $k [expr {[dict get $c1 $k] - [dict get $c0 $k]}] }
    dict set d wall [expr {([clock milliseconds] - $w0) / 1000.0}]
    dict set spent [list $what $corner] $d
}

# spent_text -- the lines of what the last characterize spent (see Spent).
proc yaqa::char::run::spent_text {} {
    variable spent
    set L {}
    dict for {k d} $spent {
        lassign $k what corner
        lappend L [format "cost: %s at %s: %d ngspice runs, %d transients, %d operating points, %.1f CPU s, %.1f wall s (%s processes)" \
                       $what $corner [dict get $d runs] [dict get $d transients] [dict get $d ops] [dict get $d cpu] [dict get $d wall] \
                       [yaqa::char::pool::procs]]
    }
    return [join $L \n]
}

# shapes -- the normalized input edges of the table bench at each corner
# (yaqa::char::wave): dict corner name -> shape.
proc yaqa::char::run::shapes {corners dir} {
    set decks {}
    set info {}
    foreach corner $corners {
        lassign [yaqa::char::wave::deck $dir $corner] deck file times
        lappend decks $deck
        dict set info $deck [list $corner $file $times]
    }
    yaqa::util::progress "input edges: a chain of [yaqa::spec::get char.wave.driver] at each corner"
    set logs [yaqa::char::pool::run $dir $decks]
    set out {}
    foreach deck $decks {
        lassign [dict get $info $deck] corner file times
        if {![string match *WAVE-WRITTEN* [dict get $logs $deck]]} {
            error "$deck: ngspice did not write its waveforms"
        }
        set rows [yaqa::char::wave::rows [file join $dir $file] 1]
        dict set out [dict get $corner name] [yaqa::char::wave::shape $rows [dict get $corner vdd] $times]
    }
    return $out
}

# regenerate -- build every cell and characterize it at CORNERS in DIR;
# writes DIR/liberty/<lib>.lib; returns {views libs paths} (paths: corner
# name -> file).
proc yaqa::char::run::regenerate {cells corners dir} {
    set views {}
    set recs {}
    foreach cell $cells {
        dict set views $cell [yaqa::char::cells::views $cell]
        lappend recs [yaqa::char::cells::record $cell [dict get $views $cell]]
    }
    set libs [characterize $recs $corners $dir]
    set paths {}
    foreach corner $corners {
        set cn [dict get $corner name]
        set p [file join $dir liberty [yaqa::spec::liberty_name $cn].lib]
        yaqa::util::spit $p [yaqa::char::liberty::write [dict get $libs $cn]]
        dict set paths $cn $p
    }
    return [list $views $libs $paths]
}

# liberty -- 'yaqa char liberty': the yq cells characterized at CORNERS
# and their Liberty files written into liberty/, with a report.
proc yaqa::char::run::liberty {corners} {
    set cells [yaqa::char::cells::names]
    yaqa::util::need_tool ngspice
    set t0 [clock seconds]
    set dir [yaqa::util::rundir char liberty]
    set rep [yaqa::util::report_open $dir "yaqa char liberty"]
    lassign [regenerate $cells $corners $dir] views libs paths
    foreach corner $corners {
        set cn [dict get $corner name]
        set dst [yaqa::spec::liberty_file $cn]
        file mkdir [file dirname $dst]
        file copy -force [dict get $paths $cn] $dst
        set rep [yaqa::util::report_check $rep "$cn Liberty" 1 "wrote [file join liberty [file tail $dst]]"]
        set rep [yaqa::util::report_note $rep [summary [dict get $libs $cn]]]
    }
    set rep [yaqa::util::report_note $rep [spent_text]]
    puts [spent_text]
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# kit_liberty -- 'yaqa char liberty --kit-cell NAME': the kit cell's logic
# from the kit's Liberty, its netlist from the kit's CDL (the schematic, no
# parasitics), characterized at CORNERS into a run folder (never into
# liberty/); the report names what was read and each corner's file.
proc yaqa::char::run::kit_liberty {name corners} {
    yaqa::util::need_tool ngspice
    set t0 [clock seconds]
    set dir [yaqa::util::rundir char kit_$name]
    set rep [yaqa::util::report_open $dir "yaqa char liberty --kit-cell $name"]
    lassign [kit_libs [list $name] $corners $dir] libs paths recs
    set rec [lindex $recs 0]
    set rep [yaqa::util::report_note $rep "$name: logic and netlist from [dict get $rec source]; the netlist is the schematic, with no parasitics"]
    foreach corner $corners {
        set cn [dict get $corner name]
        set rep [yaqa::util::report_check $rep "$cn Liberty of $name" 1 "wrote [dict get $paths $cn]"]
        set rep [yaqa::util::report_note $rep [summary [dict get $libs $cn]]]
    }
    set rep [yaqa::util::report_note $rep "time: [expr {[clock seconds] - $t0}] s"]
    return [yaqa::util::report_close $rep]
}

# kit_libs -- the kit cells NAMES characterized at CORNERS in DIR: returns
# {libs paths recs}, the library dicts and the Liberty files written
# (DIR/liberty/kit_<corner lib>.lib, one a corner) by corner name, and the
# cells' records.
proc yaqa::char::run::kit_libs {names corners dir} {
    file mkdir [file join $dir netlist]
    set recs [lmap n $names {yaqa::char::cells::kit_record $n [lindex $corners 0] [file join $dir netlist]}]
    set libs [characterize $recs $corners $dir "kit cells from the kit's schematic netlist at CORNER; written by 'yaqa char'"]
    set paths {}
    foreach corner $corners {
        set cn [dict get $corner name]
        dict set libs $cn name kit_[dict get $corner lib]
        set p [file join $dir liberty kit_[dict get $corner lib].lib]
        yaqa::util::spit $p [yaqa::char::liberty::write [dict get $libs $cn]]
        dict set paths $cn $p
    }
    return [list $libs $paths $recs]
}

# models -- 'yaqa char verilog': each yq cell's Verilog model written from
# the typ Liberty (yaqa::char::verilog::write) into lib/CELL/CELL.v.
proc yaqa::char::run::models {} {
    set cn [yaqa::spec::get char.verilog_corner]
    set libfile [yaqa::spec::liberty_file $cn]
    set tree [yaqa::char::liberty::readfile $libfile]
    set cells [yaqa::char::cells::names]
    set dir [yaqa::util::rundir char verilog]
    set rep [yaqa::util::report_open $dir "yaqa char verilog"]
    foreach cell $cells {
        set text [yaqa::char::verilog::write $tree [yaqa::char::cells::describe $cell] [file join liberty [file tail $libfile]]]
        yaqa::util::spit [yaqa::char::cells::model_path $cell] $text
        set rep [yaqa::util::report_check $rep "$cell model" 1 "wrote [file join lib $cell $cell.v]"]
    }
    return [yaqa::util::report_close $rep]
}

# summary -- each cell's figures at the stated point, for the report: each
# timing and internal power table at the stated slew and load (a
# constraint or pulse width table at its first point, a passive table at
# the stated slew), each input's capacitance.
proc yaqa::char::run::summary {lib} {
    set slews [yaqa::spec::get char.slews]
    set loads [yaqa::spec::get char.loads]
    lassign [yaqa::char::entry::point] i j
    set L {}
    dict for {cell d} [dict get $lib cells] {
        lappend L "[dict get $lib name] $cell: area [format %.6g [dict get $d area]] um2, cell_leakage_power [format %.6g [dict get $d cell_leakage]] pW ([dict get $lib corner vdd] V; [join [lmap {w p} [dict get $d leakage] {format "%s %.6g" $w $p}] {, }])"
        foreach arc [dict get $d arcs] {
            lappend L "  [dict get $arc from]->[dict get $arc to] [dict get $arc type] [dict get $arc sense]: [PointValues [dict get $arc tables] $i $j]"
        }
        if {[dict exists $d power]} {
            foreach pw [dict get $d power] {
                lappend L "  internal power of [dict get $pw pin] (related [expr {[dict get $pw related] eq "" ? "-" : [dict get $pw related]}], when [expr {[dict get $pw when] eq "" ? "-" : [dict get $pw when]}]): [PointValues [dict get $pw tables] $i $j] pJ"
            }
        }
        dict for {p a} [dict get $d pins] {
            if {[dict get $a direction] eq "input"} {
                lappend L [format "  pin %s: capacitance %.6g pF (rise %.6g, fall %.6g)" $p \
                               [dict get $a capacitance] [dict get $a rise_capacitance] [dict get $a fall_capacitance]]
            }
        }
    }
    lappend L "  (tables at slew [lindex $slews $i] ns, load [lindex $loads $j] pF; constraints and pulse widths at their first point)"
    return [join $L \n]
}

# PointValues -- "kind value, ..." of TABLES (dict kind -> table) at row I
# and column J (a one-row table at column I, a constraint table at its
# first point, a scalar its value).
proc yaqa::char::run::PointValues {tables i j} {
    set out {}
    dict for {k t} $tables {
        set v [dict get $t values]
        set tpl [dict get $t template]
        if {$tpl in [list [yaqa::spec::get char.template] [yaqa::spec::get char.power_template]]} {
            set x [lindex $v $i $j]
        } elseif {$tpl eq [yaqa::spec::get char.passive_template]} {
            set x [lindex $v 0 $i]
        } else {
            set x [lindex $v 0 0]
        }
        lappend out [format "%s %.6g" $k $x]
    }
    return [join $out ", "]
}

# tree -- the source tree a report was made from: the git commit and
# whether the working tree had changes, or "not a git checkout".
proc yaqa::char::run::tree {} {
    if {[catch {exec git -C [yaqa::util::root] rev-parse --short HEAD} head]} { return "not a git checkout" }
    if {[catch {exec git -C [yaqa::util::root] status --porcelain --untracked-files=no} st]} { set st "?" }
    return "commit $head[expr {$st eq "" ? "" : " with uncommitted changes"}]"
}
