# draw.tcl -- the drawing procedures shared by the yq cell generators
# (cells/gen/CELL.tcl), in Magic's Tcl. A generator sources this file, draws
# its devices and wiring with these procedures and ends with gen::main:
#
#   source [file join [file dirname [file normalize [info script]]] draw.tcl]
#   proc gen::build {} { ... ; return $W }
#   gen::main CELL
#
# Row values come from spec/row.spec, rule values from spec/drc.spec:
# nothing here repeats a number of the specification. Lengths in um, put on
# the 5 nm drawing grid by gen::r.

set gen_here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join $gen_here .. .. lib]]
package require yaqa::spec

namespace eval gen {
    variable top [file normalize [file join $::gen_here .. ..]]
}

# v -- a number of the specification.
proc gen::v {name} { return [yaqa::spec::num $name] }

# rules -- an array (in the caller) of the layout rule values rule.NAME
# named in the list KEYS, e.g. R(Gat.b).
proc gen::rules {arr keys} {
    upvar 1 $arr R
    foreach k $keys { set R($k) [v rule.$k] }
}

# r -- round a length in um to the 5 nm drawing grid.
proc gen::r {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

# paint -- paint LAYER on the rectangle x0 y0 x1 y1 (um).
proc gen::paint {layer x0 y0 x1 y1} {
    box [r $x0]um [r $y0]um [r $x1]um [r $y1]um
    ::magic::paint $layer
}

# pin -- a port label on Metal1 over the rectangle, with index, use, class.
proc gen::pin {name idx use class x0 y0 x1 y1} {
    box [r $x0]um [r $y0]um [r $x1]um [r $y1]um
    label $name c m1
    port make $idx
    port use $use
    port class $class
}

# cut_column -- the y extent of the largest column of cuts (size CT, space
# SP) that fits in a diffusion strip y0 .. y1 with enclosure ENC, centred.
proc gen::cut_column {y0 y1 ct sp enc} {
    set avail [expr {$y1 - $y0 - 2 * $enc}]
    set n [expr {int(floor(($avail + $sp) / ($ct + $sp) + 1e-9))}]
    set h [expr {$n * $ct + ($n - 1) * $sp}]
    set mid [expr {($y0 + $y1) / 2.0}]
    return [list [expr {$mid - $h / 2.0}] [expr {$mid + $h / 2.0}]]
}

# row -- what every cell of the row has, for a cell W um wide: the NWell,
# the substrate and well taps (tap diffusion, implant, single contact cuts
# at the kit's x and pitch) and the VSS and VDD rails on Metal1, all at the
# row values of the specification.
proc gen::row {W} {
    set rw    [v row.rail_width]
    set vss_y [v row.vss_y]
    set vdd_y [v row.vdd_y]
    set nw_x  [v row.nwell_ext]
    lassign [yaqa::spec::get row.tap_activ_low]  tl0 tl1
    lassign [yaqa::spec::get row.tap_activ_high] th0 th1
    set tpit [v row.tap_pitch]
    set ct   [v row.cont_size]
    set hc   [expr {$ct / 2.0}]
    paint nwell [expr {-$nw_x}] [v row.nwell_y] [expr {$W + $nw_x}] [v row.nwell_top]
    paint psd 0 $tl0 $W $tl1
    paint nsd 0 $th0 $W $th1
    for {set x [v row.tap_x0]} {$x + $ct <= $W} {set x [expr {$x + $tpit}]} {
        paint psc $x [expr {$vss_y - $hc}] [expr {$x + $ct}] [expr {$vss_y + $hc}]
        paint nsc $x [expr {$vdd_y - $hc}] [expr {$x + $ct}] [expr {$vdd_y + $hc}]
    }
    paint m1 0 [expr {$vss_y - $rw / 2.0}] $W [expr {$vss_y + $rw / 2.0}]
    paint m1 0 [expr {$vdd_y - $rw / 2.0}] $W [expr {$vdd_y + $rw / 2.0}]
}

# rail_pins -- the VDD and VSS ports on the rails of a cell W um wide, with
# the port indices IVDD and IVSS (their places on the .SUBCKT line).
proc gen::rail_pins {W ivdd ivss} {
    set rw    [v row.rail_width]
    set vss_y [v row.vss_y]
    set vdd_y [v row.vdd_y]
    pin VDD $ivdd power  inout 0 [expr {$vdd_y - $rw / 2.0}] $W [expr {$vdd_y + $rw / 2.0}]
    pin VSS $ivss ground inout 0 [expr {$vss_y - $rw / 2.0}] $W [expr {$vss_y + $rw / 2.0}]
}

# frame -- the abutment box 0 0 W row.height (Magic's FIXED_BBOX, from
# which cifout writes prBoundary and lef write the SIZE) and the LEF macro
# header of the kit's cells (CLASS, SITE, SYMMETRY).
proc gen::frame {W} {
    box 0um 0um [r $W]um [r [v row.height]]um
    property FIXED_BBOX [box values]
    property LEFclass    [yaqa::spec::get row.lef_class]
    property LEFsite     [yaqa::spec::get row.site_name]
    property LEFsymmetry [yaqa::spec::get row.lef_symmetry]
}

# main -- draw CELL with the generator's gen::build (which returns the width
# in um) and save cells/CELL/CELL.mag; then quit Magic.
proc gen::main {cell} {
    variable top
    cellname rename (UNNAMED) $cell
    snap internal
    set W [build]
    puts "$cell: width $W um"
    select clear
    save [file join $top cells $cell $cell.mag]
    quit -noprompt
}
