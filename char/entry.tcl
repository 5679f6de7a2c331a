# entry.tcl -- yaqa::char::entry: the conventions that every kind of cell's
# Liberty entries share, combinational (yaqa::char::comb) and sequential
# (yaqa::char::seq).
#
#   point         the stated table point (char.point.slew, char.point.load)
#   input_pin     an input pin's capacitance attributes
#   cell_leakage  cell_leakage_power from the per-state values
#   cap_windows   the windows over which an input's charge is taken
#   cap_swing     the fraction of the supply the input moves over them
#   energy        an event's energy from the charges of the two rails
#   internal      an event's internal energy (less the load's share)

namespace eval yaqa::char::entry {}

# point -- the indices {i j} of the stated table point (char.point.slew,
# char.point.load) in the grid.
proc yaqa::char::entry::point {} {
    set i [lsearch -real [yaqa::spec::get char.slews] [yaqa::spec::num char.point.slew]]
    set j [lsearch -real [yaqa::spec::get char.loads] [yaqa::spec::num char.point.load]]
    if {$i < 0 || $j < 0} { yaqa::util::fail "spec char.point.slew/load is not a point of the grid" }
    return [list $i $j]
}

# input_pin -- the Liberty attributes of an input pin from its rise and
# fall capacitance at the stated point (RISE, FALL) and over the whole grid
# (RALL, FALL_ALL): capacitance is the one value char.lib.pin_cap_rule makes
# of RISE and FALL; each range is {least greatest} of its grid.
proc yaqa::char::entry::input_pin {rise fall rall fall_all} {
    return [dict create direction input \
                max_transition [yaqa::spec::get char.lib.max_transition] \
                capacitance [yaqa::char::liberty::pick [yaqa::spec::get char.lib.pin_cap_rule] [list $rise $fall]] \
                rise_capacitance $rise \
                rise_capacitance_range [yaqa::char::liberty::range $rall] \
                fall_capacitance $fall \
                fall_capacitance_range [yaqa::char::liberty::range $fall_all]]
}

# cell_leakage -- cell_leakage_power: the one value char.lib.leakage_rule
# makes of the per-state leakage values LEAK (dict when -> pW).
proc yaqa::char::entry::cell_leakage {leak} {
    return [yaqa::char::liberty::pick [yaqa::spec::get char.lib.leakage_rule] [dict values $leak]]
}

# cap_windows -- {rise_from rise_to fall_from fall_to} (ns): the windows
# over which the input's charge is taken for its capacitance, from the
# times T of 'window' (spec char.cap_window): slew, from the input edge's
# low to its high threshold (char.slew_lo, char.slew_hi of the swing);
# edge, the whole edge; window, until the next edge or the end.
proc yaqa::char::entry::cap_windows {t shape slew} {
    switch -- [yaqa::spec::get char.cap_window] {
        slew {
            set lo [yaqa::spec::num char.slew_lo]
            set hi [yaqa::spec::num char.slew_hi]
            set out {}
            foreach dir {rise fall} t0 [list [dict get $t T1] [dict get $t T3]] {
                set tn0 [lindex [dict get $shape $dir] 0 0]
                foreach f [list $lo $hi] {
                    lappend out [expr {$t0 + ([yaqa::char::wave::at_level $shape $dir $f] - $tn0) * $slew}]
                }
            }
            return $out
        }
        edge    { return [list [dict get $t T1] [dict get $t T2] [dict get $t T3] [dict get $t T4]] }
        window  { return [list [dict get $t T1] [dict get $t T3] [dict get $t T3] [expr {[dict get $t STOP] - [dict get $t STEP]}]] }
        default { yaqa::util::fail "spec char.cap_window: 'slew', 'edge' or 'window', not '[yaqa::spec::get char.cap_window]'" }
    }
}

# cap_swing -- the fraction of the supply the input moves over its
# capacitance window: char.slew_hi - char.slew_lo for 'slew', else 1.
proc yaqa::char::entry::cap_swing {} {
    if {[yaqa::spec::get char.cap_window] eq "slew"} {
        return [expr {[yaqa::spec::num char.slew_hi] - [yaqa::spec::num char.slew_lo]}]
    }
    return 1.0
}

# energy -- the energy (pJ) of one event from the charge QDD (C) the supply
# delivered and the charge QSS that flowed into ground over its window, at
# supply VDD: the mean of the two rails' energies (spec char.power.rule).
proc yaqa::char::entry::energy {qdd qss vdd} {
    return [expr {0.5 * ($qdd + $qss) * $vdd * 1e12}]
}

# internal -- the internal energy (pJ) of an event of energy E (from
# 'energy') whose output carries LOAD (pF): less half LOAD*VDD^2, the
# switching energy a power tool counts for that output's net (spec
# char.power.rule).
proc yaqa::char::entry::internal {e load vdd} {
    return [expr {$e - 0.5 * $load * $vdd * $vdd}]
}
