# charprocs.test -- the number of ngspice processes of yaqa char: the option
# --procs N of liberty, check and kit (default: the machine's cores as
# nproc counts them); a garbled value is bad input before any run.

package require yaqa::char

case char-procs-garbled "yaqa char --procs 0, -1, x, 1.5 or with no value is bad input (exit 2) for liberty, liberty --kit-cell, check and kit; bench takes no --procs" {
    foreach v {0 -1 x 1.5} {
        yt::fails [yt::yaqa char liberty --corner typ --procs $v] "--procs: a whole number of ngspice processes, 1 or more, not '$v'" 2
        yt::fails [yt::yaqa char liberty --kit-cell sg13g2_inv_1 --corner typ --procs $v] "--procs: a whole number" 2
        yt::fails [yt::yaqa char check --procs $v] "--procs: a whole number" 2
        yt::fails [yt::yaqa char kit --corner typ --procs $v] "--procs: a whole number" 2
    }
    yt::fails [yt::yaqa char check --procs] {option --procs needs a value} 2
    yt::fails [yt::yaqa char bench --procs 2] {unknown option: --procs} 2
}

case char-procs-default "the pool runs --procs N at a time, and without --procs as many as nproc counts" {
    yaqa::char::pool::set_procs ""
    set n [string trim [exec nproc]]
    if {[yaqa::char::pool::procs] != $n} { error "without --procs: [yaqa::char::pool::procs] processes, nproc counts $n" }
    yaqa::char::pool::set_procs 3
    if {[yaqa::char::pool::procs] != 3} { error "--procs 3: [yaqa::char::pool::procs] processes" }
    yaqa::char::pool::set_procs ""
    if {[yaqa::char::pool::procs] != $n} { error "--procs unset again: [yaqa::char::pool::procs] processes, nproc counts $n" }
}

case char-procs-run "yaqa char liberty --kit-cell sg13g2_inv_1 --corner typ --procs 1 runs its decks one at a time and passes" {
    set r [yt::yaqa char liberty --kit-cell sg13g2_inv_1 --corner typ --procs 1]
    yt::pass $r
    yt::lines $r {{ngspice runs, 1 at a time}}
}
