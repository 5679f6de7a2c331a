# spec.tcl -- the yaqa specification: one source for every value.
#
# The values live in spec/*.spec, each a list of
#     value NAME VALUE UNIT SOURCE
# commands (Tcl syntax, evaluated in a safe interpreter: nothing else runs).
# NAME is dotted (row.height); VALUE a number, a word or a Tcl list; UNIT a
# word or '-'; SOURCE says where the value comes from. A name defined twice,
# an empty SOURCE or any other command is bad input.
#
# $YAQA_SPEC names another spec folder (the tests point it at a patched copy).

package require Tcl 8.6
package require yaqa::util
package provide yaqa::spec 0.1

namespace eval yaqa::spec {
    variable values {}
    variable loaded ""
}

# dir -- the spec folder in use.
proc yaqa::spec::dir {} {
    if {[info exists ::env(YAQA_SPEC)] && $::env(YAQA_SPEC) ne ""} {
        return [file normalize $::env(YAQA_SPEC)]
    }
    return [yaqa::util::path spec]
}

# load -- read every spec/*.spec file once; returns the dict name -> record.
proc yaqa::spec::load {} {
    variable values
    variable loaded
    set d [dir]
    if {$loaded eq $d} { return $values }
    set files [lsort [glob -nocomplain -directory $d *.spec]]
    if {![llength $files]} {
        yaqa::util::fail "no specification files (*.spec) in $d"
    }
    set values {}
    foreach f $files {
        set si [interp create -safe]
        $si alias value yaqa::spec::Define $f
        try {
            $si eval [yaqa::util::slurp $f]
        } on error {msg} {
            interp delete $si
            yaqa::util::fail "garbled specification [file tail $f]: $msg"
        }
        interp delete $si
    }
    set loaded $d
    return $values
}

# Define -- the 'value' command of a spec file (alias in the safe interp).
proc yaqa::spec::Define {file args} {
    variable values
    if {[llength $args] != 4} {
        error "value NAME VALUE UNIT SOURCE: got '[join $args]'"
    }
    lassign $args name val unit src
    if {![regexp {^[a-z][a-z0-9_]*(\.[A-Za-z0-9_]+)+$} $name]} {
        error "bad value name '$name'"
    }
    if {[dict exists $values $name]} {
        error "value $name defined twice"
    }
    if {[string trim $src] eq "" || [string trim $val] eq ""} {
        error "value $name has an empty value or source"
    }
    dict set values $name [dict create value $val unit $unit source $src file [file tail $file]]
}

# get -- the value of NAME (bad input if it is not in the specification).
proc yaqa::spec::get {name} {
    set v [load]
    if {![dict exists $v $name]} {
        yaqa::util::fail "specification has no value '$name'"
    }
    return [dict get $v $name value]
}

# num -- the value of NAME, which must be a number.
proc yaqa::spec::num {name} {
    set x [get $name]
    if {![string is double -strict $x]} {
        yaqa::util::fail "specification value $name is not a number: '$x'"
    }
    return $x
}

# names -- the names matching a glob pattern, sorted.
proc yaqa::spec::names {{pattern *}} {
    return [lsort [dict keys [load] $pattern]]
}

# source -- where a value comes from.
proc yaqa::spec::source {name} {
    get $name
    return [dict get [load] $name source]
}

# rd_args -- KLayout '-rd name=value' arguments for the names matching a
# pattern; dots become underscores (row.height -> row_height). A plain name
# (no wildcard) that is not in the specification is bad input.
proc yaqa::spec::rd_args {{pattern *}} {
    if {![string match {*[*?]*} $pattern]} {
        get $pattern
    }
    set out {}
    foreach n [names $pattern] {
        lappend out -rd "[string map {. _} $n]=[get $n]"
    }
    return $out
}

# corner -- the record of a corner (typ, slow ...) as a dict, or bad input.
proc yaqa::spec::corner {name} {
    set list [get corner.names]
    if {$name ni $list} {
        yaqa::util::fail "unknown corner: '$name' (known: [join $list {, }])"
    }
    set out [dict create name $name]
    foreach k {model vdd temp lib} {
        dict set out $k [get corner.$name.$k]
    }
    return $out
}

# kit -- the kit folder under $PDK_ROOT named by kit.name, or bad input.
proc yaqa::spec::kit {} {
    set root [yaqa::util::need_env PDK_ROOT]
    set name [get kit.name]
    set d [file join $root $name]
    if {![file isdirectory $d]} {
        yaqa::util::fail "kit '$name' not found under PDK_ROOT ($root)"
    }
    return $d
}

# kit_file -- the kit's file named by the kit.* value KEY (a path relative
# to the kit folder), which must exist and not be empty; else bad input.
proc yaqa::spec::kit_file {key {what ""}} {
    if {$what eq ""} { set what "kit file ($key)" }
    return [yaqa::util::need_file [file join [kit] [get $key]] $what]
}

# liberty_name -- the yq library of a corner (typ, slow ...):
# <liberty.prefix>_<corner.NAME.lib>, like the kit's corner names.
proc yaqa::spec::liberty_name {corner} {
    return [get liberty.prefix]_[dict get [corner $corner] lib]
}

# liberty_file -- the committed Liberty file of a corner:
# liberty/<liberty_name>.lib in the repository.
proc yaqa::spec::liberty_file {corner} {
    return [yaqa::util::path liberty [liberty_name $corner].lib]
}

# main -- 'yaqa spec [NAME|--list]': print a value, or every value with its source.
proc yaqa::spec::main {argv} {
    lassign [yaqa::util::parse_opts $argv {list flag help flag}] o w
    if {[dict get $o help]} {
        puts "usage: yaqa spec NAME      print one value of the specification"
        puts "       yaqa spec --list    print every value, its unit and its source"
        return 0
    }
    if {[dict get $o list] || ![llength $w]} {
        foreach n [names] {
            set r [dict get [load] $n]
            puts [format "%-36s %-24s %-4s %s" $n [dict get $r value] [dict get $r unit] [dict get $r source]]
        }
        return 0
    }
    foreach n $w { puts [get $n] }
    return 0
}
