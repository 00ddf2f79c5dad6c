# Power grid: Metal1 followpins on the cell rails, joined by Metal4 straps
source flow/regbank32/settings.tcl
read_db $block/3_tapcell.odb

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS

define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.36 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 20.16 -offset 4.32
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

write_db $block/4_pdn.odb
