# Parasitics of the routed bank by OpenRCX, out as SPEF
source flow/regbank32/settings.tcl
read_db $block/regbank32.odb

# The platform's rules file holds one process corner, so every PVT corner of the benches uses this one extraction.
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rcx_rules
write_spef $block/regbank32.spef
puts "block: wrote $block/regbank32.spef"

# route lengths by OpenROAD, a second look at the centre lines of the DEF
report_wire_length -net * -detailed_route -verbose
