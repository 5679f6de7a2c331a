# cli.test -- what every yaqa command shares: --help exits 0 with a usage
# line, and a kit that is not installed (spec-nokit.patch) is bad input.

# the commands and the arguments of a real run of each
set ::cli_runs {
    build {yq_inv_1}
    drc   {yq_inv_1}
    lvs   {yq_inv_1}
    qa    {--template row378 yq_inv_1}
    lef   {yq_inv_1}
    xor   {yq_inv_1}
    char  {check}
    block {}
}

foreach {cmd cargs} $::cli_runs {
    case cli-help-$cmd "yaqa $cmd --help prints a usage line and exits 0" [list apply {{cmd} {
        set r [yt::yaqa $cmd --help]
        yt::pass $r " for --help"
        if {![regexp -nocase {usage} [dict get $r out]]} { error "no usage line:\n[dict get $r out]" }
    }} $cmd]
    case cli-nokit-$cmd "yaqa $cmd with the kit named 'nokit' exits 2 saying the kit is not found" [list apply {{cmd cargs} {
        set repo [yt::copy]
        yt::patch $repo spec-nokit.patch
        yt::fails [yt::yaqa -repo $repo $cmd {*}$cargs] {kit 'nokit' not found} 2
    }} $cmd $cargs]
}

case cli-mc-unbuilt "yaqa mc, not built yet, exits 2 and says so" {
    yt::fails [yt::yaqa mc yq_inv_1 --corner typ --runs 2] {not built yet} 2
}
