# Constraint grid tables of a run (not a test): the finished table sessions a run left in
# WORK/jobs/<id>/ (deck equal to what this tree writes, log complete) against a Liberty folder
# at the grid points: worst |difference| per table (ps) and transients per point.
#   tclsh bench/congrid.tcl WORK LIBDIR
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require impulse
lassign $argv work libdir
set worst 0; set nt 0; set np 0; set runs 0; set rows {}
foreach f [lsort [glob -directory [file join $::impulse::root cells] *.tcl]] {
  set cell [file rootname [file tail $f]]
  set desc [dict merge [impulse::cell::get $cell] [list name $cell]]
  if {![dict exists $desc constraints]} continue
  set ents [impulse::compare::tables [impulse::compare::our_cell tt $cell $libdir] tt]
  foreach j [impulse::constraint::jobs $desc tt] {
    set dir [file join $work jobs [dict get $j id]]
    if {![file exists $dir/deck.log] || [impulse::util::read_file $dir/deck.sp] ne [dict get $j deck]} continue
    if {[catch {impulse::run::check $dir/deck.sp [impulse::util::read_file $dir/deck.log] 0 {} [dict get $j names]} res]} continue
    lassign [impulse::constraint::job_table $j] ci dir
    set con [lindex [dict get $desc constraints] $ci]
    foreach x $ents { if {[dict get $x family] eq "constraint" && [dict get $x pin] eq [dict get $con pin] && [dict get $x related] eq [dict get $con related] && [dict get $x timing_type] eq [dict get $con timing_type] && [dict get $x when] eq [expr {[dict exists $con when] ? [dict get $con when] : ""}] && [dict get $x table] eq "${dir}_constraint"} { set e $x } }
    set tw 0; set k 0; set r 0
    foreach pt [dict get $j pointlist] v [impulse::constraint::point_values $j $res] {
      lassign $pt a b
      set i [impulse::compare::lsearch_same [dict get $e index_1] $a]
      set c [expr {[llength [dict get $e index_2]] ? [impulse::compare::lsearch_same [dict get $e index_2] $b] : 0}]
      set d [expr {abs($v - [lindex [dict get $e values] $i $c]) * 1e12}]
      if {$d > $tw} { set tw $d }
      incr r [dict get $res p${k}_runs]; incr k
    }
    incr nt; incr np $k; incr runs $r
    lappend rows [list $tw [dict get $j id] [format %.2f [expr {double($r)/$k}]]]
  }
}
puts "$nt finished grid tables, $np points, [format %.2f [expr {double($runs)/$np}]] transients per point"
foreach r [lrange [lsort -real -decreasing -index 0 $rows] 0 7] { puts [format "  %6.3f ps  %s  (%s runs/point)" {*}$r] }
