# The index of yaqa's Tcl packages. Each is loaded by sourcing the one file
# named here, in the folder of its stage (tcl/ for what several stages
# share); yaqa::char and yaqa::block source further files of their folder:
#   yaqa::util   tcl/util.tcl      procedures every stage shares
#   yaqa::spec   spec/spec.tcl     the specification's values
#   yaqa::spice  tcl/spice.tcl     the one reader of SPICE and CDL netlists
#   yaqa::build  lib/build.tcl     the Magic build of a cell
#   yaqa::drc, yaqa::lvs, yaqa::qa, yaqa::lef, yaqa::xor
#                checks/NAME.tcl   one check each
#   yaqa::char   char/char.tcl     the characterizer: char.tcl sources the
#                                  other files of char/, a namespace
#                                  yaqa::char::FILE each (see its head)
#   yaqa::block  block/block.tcl   the block; it sources block/sim.tcl
set top [file dirname $dir]
package ifneeded yaqa::util  0.1 [list source [file join $dir util.tcl]]
package ifneeded yaqa::spec  0.1 [list source [file join $top spec spec.tcl]]
package ifneeded yaqa::spice 0.1 [list source [file join $dir spice.tcl]]
foreach {pkg file} {
    yaqa::build  lib/build.tcl
    yaqa::drc    checks/drc.tcl
    yaqa::lvs    checks/lvs.tcl
    yaqa::qa     checks/qa.tcl
    yaqa::lef    checks/lef.tcl
    yaqa::xor    checks/xor.tcl
    yaqa::char   char/char.tcl
    yaqa::block  block/block.tcl
} {
    package ifneeded $pkg 0.1 [list source [file join $top {*}[file split $file]]]
}
unset top
