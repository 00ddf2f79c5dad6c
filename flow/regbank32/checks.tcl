# Checks that stop the bank's flow

# Rows that hold no TAP. tapcell starts odd rows two tap distances in, so a narrow core leaves them bare.
proc rows_without_tap {} {
  set block [ord::get_db_block]
  set bare {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    set taps 0
    foreach inst [$block getInsts] {
      if {[[$inst getMaster] getType] ne "CORE_WELLTAP"} { continue }
      set place [$inst getBBox]
      if {[$place yMin] == [$box yMin] && [$place xMin] >= [$box xMin] && [$place xMax] <= [$box xMax]} {
        incr taps
      }
    }
    puts "block: [$row getName] has $taps taps"
    if {$taps == 0} { lappend bare [$row getName] }
  }
  return $bare
}

proc require_no_violations {count report} {
  if {![string is integer -strict $count] || $count < 0} {
    error "the router gave no violation count ('$count')"
  }
  puts "block: detailed route left $count violations"
  if {$count != 0} {
    error "detailed route left $count violations, listed in $report"
  }
}
