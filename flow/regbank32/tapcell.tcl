# Taps at the tap distance in staggered rows
source flow/regbank32/settings.tcl
source flow/regbank32/checks.tcl
read_db $block/2_pins.odb

tapcell -distance $tap_distance -tapcell_master TAP -endcap_master FILL1

set bare [rows_without_tap]
if {[llength $bare] > 0} {
  error "rows without a TAP: $bare"
}

write_db $block/3_tapcell.odb
