# Global placement puts each tie from the stock repair beside its one load. The ties of one master
# in each square of the core are merged onto the one nearest their centre before detailed placement.
set tie_fanout 16
set tie_bin_um 5.0

# TIE CELLS BY SQUARE
set block [ord::get_db_block]
set bin [expr { $tie_bin_um * [$block getDbUnitsPerMicron] }]

proc tie_output { tie } {
  foreach iterm [$tie getITerms] {
    if { [$iterm isOutputSignal] } {
      return $iterm
    }
  }
  return NULL
}

set groups [dict create]
set count 0
foreach inst [$block getInsts] {
  # The placement stage clears the flow's tie-cell variables, so ties are known by their LEF class.
  set master [$inst getMaster]
  if { [lsearch -exact {CORE_TIEHIGH CORE_TIELOW} [$master getType]] < 0 } {
    continue
  }
  set master [$master getName]
  set output [tie_output $inst]
  if { $output eq "NULL" || [$output getNet] eq "NULL" } {
    continue
  }
  set net [$output getNet]

  # A tie that drives a port stays as it is.
  if { [llength [$net getBTerms]] > 0 } {
    continue
  }
  set box [$inst getBBox]
  set x [expr { ([$box xMin] + [$box xMax]) / 2 }]
  set y [expr { ([$box yMin] + [$box yMax]) / 2 }]
  set key [list $master [expr { int($x / $bin) }] [expr { int($y / $bin) }]]
  dict lappend groups $key [list $x $y $inst $net]
  incr count
}

# MERGE EACH SQUARE
set kept 0
foreach key [lsort [dict keys $groups]] {
  set members [lsort -integer -index 0 [dict get $groups $key]]
  for { set first 0 } { $first < [llength $members] } { incr first $tie_fanout } {
    set chunk [lrange $members $first [expr { $first + $tie_fanout - 1 }]]
    set sum_x 0
    set sum_y 0
    foreach member $chunk {
      lassign $member x y
      set sum_x [expr { $sum_x + $x }]
      set sum_y [expr { $sum_y + $y }]
    }
    set centre_x [expr { $sum_x / [llength $chunk] }]
    set centre_y [expr { $sum_y / [llength $chunk] }]
    set keeper [lindex $chunk 0]
    foreach member $chunk {
      lassign $member x y
      lassign $keeper keeper_x keeper_y
      if { abs($x - $centre_x) + abs($y - $centre_y)
           < abs($keeper_x - $centre_x) + abs($keeper_y - $centre_y) } {
        set keeper $member
      }
    }
    set keeper_inst [lindex $keeper 2]
    set keeper_net [lindex $keeper 3]
    foreach member $chunk {
      lassign $member x y inst net
      if { $inst eq $keeper_inst } {
        continue
      }
      foreach iterm [$net getITerms] {
        if { [$iterm getInst] ne $inst } {
          $iterm disconnect
          $iterm connect $keeper_net
        }
      }
      odb::dbInst_destroy $inst
      odb::dbNet_destroy $net
    }
    incr kept
  }
}
puts "Tie merging: $count ties, $kept kept, at most $tie_fanout loads each in $tie_bin_um um squares"
