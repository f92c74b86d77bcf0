# ============================================================================
# export_svg.tcl  Datasheet SVG of the loaded sheet
# ============================================================================
# Sourced by make svg with the sheet loaded and svg_file set. In batch mode
# xschem leaves texts out of its zoom box, so the extents are read from the
# sheet itself.

set scale  0.5
set margin 40

# sheet extents
set x1 1e9
set y1 1e9
set x2 -1e9
set y2 -1e9
proc extend {xa ya xb yb} {
  global x1 y1 x2 y2
  set x1 [expr {min($x1, $xa, $xb)}]
  set y1 [expr {min($y1, $ya, $yb)}]
  set x2 [expr {max($x2, $xa, $xb)}]
  set y2 [expr {max($y2, $ya, $yb)}]
}

set fd [open [xschem get schname]]
set record {}
foreach line [split [read $fd] \n] {
  append record $line \n
  if {![info complete $record]} continue
  switch -- [lindex $record 0] {
    N {
      extend [lindex $record 1] [lindex $record 2] [lindex $record 3] [lindex $record 4]
    }
    C {
      set x [lindex $record 2]
      set y [lindex $record 3]
      extend [expr {$x - 100}] [expr {$y - 45}] [expr {$x + 100}] [expr {$y + 45}]
    }
    T {
      lassign [lrange $record 1 7] text x y rot flip xscale yscale
      set width 0
      foreach row [split $text \n] {
        set width [expr {max($width, [string length $row])}]
      }
      set width [expr {$width * 31 * $xscale}]
      set height [expr {[llength [split $text \n]] * 60 * $yscale}]
      if {$flip} {
        set x [expr {$x - $width}]
      }
      extend $x $y [expr {$x + $width}] [expr {$y + $height}]
    }
  }
  set record {}
}
close $fd
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
set width  [expr {round(($x2 - $x1) * $scale)}]
set height [expr {round(($y2 - $y1) * $scale)}]

xschem line_width 1
xschem print svg $svg_file $width $height $x1 $y1 $x2 $y2

# The rppd symbol prints its resistance formula unevaluated, a line as long as
# a ladder is wide, so that text is dropped. A viewBox lets the page scale it.
set fd [open $svg_file]
set svg [read $fd]
close $fd
set kept {}
foreach line [split $svg \n] {
  if {[string match {*>R=expr_eng(*} $line]} continue
  lappend kept $line
}
set svg [join $kept \n]
regsub {<svg ([^>]*)width="(\d+)" height="(\d+)"} $svg \
  {<svg \1width="\2" height="\3" viewBox="0 0 \2 \3"} svg
set fd [open $svg_file w]
puts -nonewline $fd $svg
close $fd
