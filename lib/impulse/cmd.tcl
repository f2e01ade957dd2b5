# impulse::cmd -- commands in OpenSTA's shape: one spec per command (name, synopsis, one-line
# help), from which `impulse help`, `impulse help CMD` and every argument check come.
#
# A synopsis is written as Tcl's own usage lines are: `?-name VALUE?` an option taking a value,
# `?-name?` a flag, `WORD` one positional argument, `?WORD?` an optional one, `WORD ...` one or
# more, `?WORD ...?` any number. A missing option value, an unknown option and a missing or extra
# argument are numbered one-line errors naming the command (docs/errors.md).
namespace eval ::impulse::cmd {
    namespace export define parse names synopsis help run
    # name -> {synopsis S help H options {-x value|flag ...} positional {min M max N word W}}
    variable specs {}
}

# define NAME SYNOPSIS HELP BODY -- declare command NAME; BODY is a proc body run with two
# variables set: `opts` (a dict of the options given: value, or 1 for a flag) and `args` (the
# positional words). BODY's result, when an integer, is the process's exit status.
proc ::impulse::cmd::define {name synopsis help body} {
    variable specs
    set options {}
    set rest $synopsis
    foreach {whole opt value} [regexp -all -inline {\?(-[a-z][a-z0-9-]*)(?: ([^?]+))?\?} $synopsis] {
        dict set options $opt [expr {$value eq "" ? "flag" : "value"}]
        set rest [string map [list $whole ""] $rest]
    }
    set rest [string trim $rest]
    # what is left: the positional words, in one of the four shapes of the header comment
    if {$rest eq ""} {
        set pos {min 0 max 0 word {}}
    } elseif {[regexp {^\?(\S+) \.\.\.\?$} $rest -> w]} {
        set pos [list min 0 max inf word $w]
    } elseif {[regexp {^(\S+) \.\.\.$} $rest -> w]} {
        set pos [list min 1 max inf word $w]
    } elseif {[regexp {^\?(\S+)\?$} $rest -> w]} {
        set pos [list min 0 max 1 word $w]
    } elseif {[regexp {^(\S+)$} $rest -> w]} {
        set pos [list min 1 max 1 word $w]
    } else {
        return -code error "impulse::cmd::define $name: cannot read the positional part '$rest' of its synopsis"
    }
    dict set specs $name [dict create synopsis $synopsis help $help options $options positional $pos]
    proc ::impulse::cmd::body_$name {opts args} $body
}

# names -- every command, sorted.
proc ::impulse::cmd::names {} {
    variable specs
    lsort [dict keys $specs]
}

# synopsis NAME -- `NAME SYNOPSIS`, as help prints it and usage errors quote it.
proc ::impulse::cmd::synopsis {name} {
    variable specs
    string trim "$name [dict get $specs $name synopsis]"
}

# help ?NAME? -- the help text: every command with its synopsis and one-line help, or NAME's.
proc ::impulse::cmd::help {{name {}}} {
    variable specs
    if {$name ne ""} {
        if {![dict exists $specs $name]} {
            ::impulse::util::fail 0001 "help: unknown command '$name' (commands: [join [names] {, }])"
        }
        return "usage: impulse [synopsis $name]\n  [dict get $specs $name help]"
    }
    set out "usage: impulse <command> ?args?  (impulse help COMMAND for one)\n"
    foreach n [names] {
        append out "  [synopsis $n]\n      [dict get $specs $n help]\n"
    }
    return [string trimright $out]
}

# parse NAME ARGV -- {opts args} for command NAME's words ARGV, checked against its spec: an
# unknown option, an option without its value (at the end, empty, or another option of NAME
# in its place) and a wrong number of positional words are one-line errors, never defaults.
# Options may come in any order before, between or after the positional words; `--` ends them.
proc ::impulse::cmd::parse {name argv} {
    variable specs
    set spec [dict get $specs $name]
    set options [dict get $spec options]
    set opts {}
    set pos {}
    set n [llength $argv]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "--"} { lappend pos {*}[lrange $argv [expr {$i + 1}] end]; break }
        if {![string match -* $a] || [string is double -strict $a]} { lappend pos $a; continue }
        if {![dict exists $options $a]} {
            ::impulse::util::fail 0002 "$name: unknown option $a (usage: [synopsis $name])"
        }
        if {[dict get $options $a] eq "flag"} { dict set opts $a 1; continue }
        if {$i + 1 >= $n} { ::impulse::util::fail 0003 "$name: option $a needs a value" }
        set v [lindex $argv [incr i]]
        if {$v eq "" || [dict exists $options $v]} { ::impulse::util::fail 0003 "$name: option $a needs a value (got '$v')" }
        dict set opts $a $v
    }
    dict with spec positional {}
    if {[llength $pos] < $min} {
        ::impulse::util::fail 0004 "$name: no [string tolower $word] given (usage: [synopsis $name])"
    }
    if {$max ne "inf" && [llength $pos] > $max} {
        ::impulse::util::fail 0005 "$name: unexpected argument '[lindex $pos $max]' (usage: [synopsis $name])"
    }
    return [list $opts $pos]
}

# run NAME ARGV -- check ARGV against NAME's spec and run its body; returns the body's result.
proc ::impulse::cmd::run {name argv} {
    variable specs
    if {![dict exists $specs $name]} {
        ::impulse::util::fail 0001 "unknown command '$name' (commands: [join [names] {, }]; impulse help)"
    }
    lassign [parse $name $argv] opts pos
    body_$name $opts {*}$pos
}

# option OPTS NAME DEFAULT -- the value of option NAME in OPTS, or DEFAULT.
proc ::impulse::cmd::option {opts name {default {}}} {
    if {[dict exists $opts $name]} { return [dict get $opts $name] }
    return $default
}
