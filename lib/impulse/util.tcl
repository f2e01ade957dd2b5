# impulse::util -- errors, atomic writes, deck templates.
namespace eval ::impulse {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
namespace eval ::impulse::util {
    namespace export fail numbered write_atomic read_file fill_template template_path workdir check_writable
}

# fail NUM MSG -- raise a one-line error `IMPULSE-NUM MSG` under the IMPULSE error code.
# Every user-facing error goes through here so the CLI can print it without a stack trace;
# NUM (four digits) is its stable number, listed with cause and fix in docs/errors.md.
proc ::impulse::util::fail {num msg} {
    return -code error -errorcode IMPULSE [numbered $num $msg]
}

# numbered NUM MSG -- MSG as one line starting with `IMPULSE-NUM `, for fail and for messages
# collected before they are raised (a failed session's, in the pool). A MSG that carries a
# number already (an error passed on with its deck put in front, as the session checks and the
# pool do) keeps that number, moved to the front: the inner error is the one to look up.
proc ::impulse::util::numbered {num msg} {
    if {![regexp {^[0-9]{4}$} $num]} { return -code error "impulse::util::fail: '$num' is not a four-digit error number (message: $msg)" }
    set msg [string map {\n { }} $msg]
    if {[regexp -indices {IMPULSE-([0-9]{4}) } $msg all n]} {
        set num [string range $msg {*}$n]
        set msg [string replace $msg {*}$all]
    }
    return "IMPULSE-$num $msg"
}

# read_file PATH -- the whole file, or a one-line error naming it (missing, a folder, unreadable).
proc ::impulse::util::read_file {path} {
    if {[file isdirectory $path]} { fail 0101 "$path: is a folder, expected a file" }
    if {![file readable $path]} { fail 0102 "$path: file not found or not readable" }
    if {[catch {
        set f [open $path r]
        try { read $f } finally { close $f }
    } text]} { fail 0103 "$path: cannot read: $text" }
    return $text
}

# write_atomic PATH TEXT -- write to PATH.tmp.<pid>, then rename over PATH,
# so a reader never sees a half-written file and a failed write loses nothing. Any failure
# (folder not writable, disk full at write or close, rename refused) removes the tmp file and
# is a one-line error naming PATH; PATH itself is then unchanged.
proc ::impulse::util::write_atomic {path text} {
    set tmp $path.tmp.[pid]
    if {[catch {
        file mkdir [file dirname $path]
        set f [open $tmp w]
        try {
            puts -nonewline $f $text
        } finally {
            # close flushes: a full disk shows here, not at puts
            close $f
        }
        file rename -force $tmp $path
    } msg]} {
        catch { file delete -force $tmp }
        fail 0104 "$path: cannot write: $msg"
    }
    return $path
}

# check_writable DIR -- create DIR if needed and write, flush and remove a small probe file in
# it; a folder that is read-only or full is a one-line error naming DIR. Called before the
# first session of a run, so a bad output folder costs no simulation. Returns DIR.
proc ::impulse::util::check_writable {dir} {
    if {[file exists $dir] && ![file isdirectory $dir]} { fail 0105 "$dir: output folder is a file" }
    set probe [file join $dir .impulse-probe.[pid]]
    if {[catch {
        file mkdir $dir
        set f [open $probe w]
        try { puts -nonewline $f [string repeat x 4096] } finally { close $f }
        file delete $probe
    } msg]} {
        catch { file delete -force $probe }
        fail 0106 "$dir: output folder not writable: $msg"
    }
    return $dir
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
        if {[string first "{{$k}}" $text] < 0} { fail 0107 "$path: template has no placeholder {{$k}}" }
        lappend map "{{$k}}" $v
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Za-z0-9_]+)\}\}} $text -> key]} {
        fail 0108 "$path: placeholder {{$key}} left unfilled"
    }
    return $text
}

# workdir ?SUB? -- the ignored folder for decks, raw results and caches.
proc ::impulse::util::workdir {{sub {}}} {
    if {[info exists ::env(IMPULSE_WORK)]} { set w $::env(IMPULSE_WORK) } else { set w [file join $::impulse::root work] }
    set d [file join $w {*}$sub]
    if {[catch {file mkdir $d} msg]} { fail 0109 "$d: cannot create work folder: $msg" }
    return $d
}
