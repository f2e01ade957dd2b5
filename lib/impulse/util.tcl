# impulse::util -- errors, atomic writes, deck templates.
namespace eval ::impulse {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
namespace eval ::impulse::util {
    namespace export fail write_atomic read_file fill_template template_path workdir
}

# fail MSG -- raise a one-line error under the IMPULSE error code.
# Every user-facing error goes through here so the CLI can print it without a stack trace.
proc ::impulse::util::fail {msg} {
    return -code error -errorcode IMPULSE [string map {\n { }} $msg]
}

# read_file PATH -- the whole file, or a one-line error naming it.
proc ::impulse::util::read_file {path} {
    if {![file readable $path]} { fail "$path: file not found or not readable" }
    set f [open $path r]
    try { return [read $f] } finally { close $f }
}

# write_atomic PATH TEXT -- write to PATH.tmp.<pid>, then rename over PATH,
# so a reader never sees a half-written file and a failed write loses nothing.
proc ::impulse::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp.[pid]
    set f [open $tmp w]
    try {
        puts -nonewline $f $text
    } on error {msg opts} {
        close $f; file delete -force $tmp
        return -options $opts $msg
    }
    close $f
    file rename -force $tmp $path
    return $path
}

# template_path NAME -- a deck template shipped under templates/.
proc ::impulse::util::template_path {name} {
    return [file join $::impulse::root templates $name]
}

# fill_template NAME VALUES -- read templates/NAME and replace each {{KEY}} by the
# value of KEY in the dict VALUES. A placeholder left unfilled is an error, as is
# a value whose key the template does not use (a typo would otherwise pass silently).
proc ::impulse::util::fill_template {name values} {
    set path [template_path $name]
    set text [read_file $path]
    set map {}
    dict for {k v} $values {
        if {[string first "{{$k}}" $text] < 0} { fail "$path: template has no placeholder {{$k}}" }
        lappend map "{{$k}}" $v
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Za-z0-9_]+)\}\}} $text -> key]} {
        fail "$path: placeholder {{$key}} left unfilled"
    }
    return $text
}

# workdir ?SUB? -- the ignored folder for decks, raw results and caches.
proc ::impulse::util::workdir {{sub {}}} {
    if {[info exists ::env(IMPULSE_WORK)]} { set w $::env(IMPULSE_WORK) } else { set w [file join $::impulse::root work] }
    set d [file join $w {*}$sub]
    file mkdir $d
    return $d
}
