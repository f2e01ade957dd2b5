# make release VERSION=x.y: refuse while UNMET.md holds a row; otherwise write the release's
# notes at the top of CHANGELOG.md, commit them and tag the commit vX.Y.
#   tclsh scripts/release.tcl VERSION
# Refusals (one line, exit 1): no or malformed VERSION, a row in UNMET.md, uncommitted
# changes, an existing tag vX.Y. Nothing is written before every check has passed.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require impulse

proc git {args} {
    if {[catch {exec git -C $::root {*}$args 2>@1} out]} { impulse::util::fail "git $args: [lindex [split $out \n] 0]" }
    return $out
}

proc main {argv} {
    set version [lindex $argv 0]
    if {[llength $argv] != 1 || ![regexp {^[0-9]+\.[0-9]+$} $version]} {
        impulse::util::fail "VERSION must be MAJOR.MINOR (make release VERSION=1.0), got '[join $argv]'"
    }
    set unmet [file join $::root UNMET.md]
    set rows [impulse::release::unmet_rows $unmet]
    if {[llength $rows]} {
        impulse::util::fail "refused: $unmet holds [llength $rows] unmet figure(s): [join [lmap r $rows { dict get $r figure }] {; }]"
    }
    if {[string trim [git status --porcelain]] ne ""} { impulse::util::fail "refused: uncommitted changes in $::root (git status)" }
    if {[git tag --list v$version] ne ""} { impulse::util::fail "refused: tag v$version exists" }
    set notes [impulse::release::notes $::root $version [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
    set log [file join $::root CHANGELOG.md]
    set old [expr {[file exists $log] ? [impulse::util::read_file $log] : "# Changelog\n\nRelease notes written by `make release` (scripts/release.tcl) from the reports.\n\n"}]
    # the new release goes first, after the file's own header
    set at [string first "\n## " $old]
    if {$at < 0} { set text "[string trimright $old \n]\n\n$notes" } else {
        set text "[string range $old 0 $at]$notes[string range $old [expr {$at + 1}] end]"
    }
    impulse::util::write_atomic $log $text
    git add CHANGELOG.md
    git commit -q -m "Release v$version: notes in CHANGELOG.md (scripts/release.tcl)"
    git tag -a v$version -m "impulse-ledger v$version"
    puts stderr "release: tagged v$version, notes in $log"
}

if {[catch {main $argv} msg opts]} {
    if {[dict get $opts -errorcode] eq "IMPULSE"} { puts stderr "release: $msg"; exit 1 }
    puts stderr "release: internal error: $::errorInfo"; exit 3
}
