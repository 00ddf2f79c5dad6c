# Fillers, then the routed design out as netlist, DEF and ODB
source flow/regbank32/settings.tcl
read_db $block/6_route.odb

filler_placement $fillers
check_placement -verbose

# area and cell counts
set design [ord::get_db_block]
set core [$design getCoreArea]
set die [$design getDieArea]
set micron [$design getDbUnitsPerMicron]
set used 0.0
array set counts {}
foreach inst [$design getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {![info exists counts($name)]} { set counts($name) 0 }
  incr counts($name)
  if {[$master getType] ne "CORE_SPACER"} {
    set used [expr {$used + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
}
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts [format "block: die %.2f x %.2f um, core %.2f x %.2f um (%.1f um2)" \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}] \
  [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}] $core_area]
puts [format "block: cells without fillers %.1f um2, %.1f %% of the core" $used [expr {100 * $used / $core_area}]]
puts "block: cells [join [lmap name [lsort [array names counts]] {list $name $counts($name)}] {, }]"

write_verilog $block/regbank32.v
write_def $block/regbank32.def
write_db $block/regbank32.odb
