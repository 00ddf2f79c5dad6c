# Global and detailed placement
source flow/regbank32/settings.tcl
read_db $block/4_pdn.odb

global_placement -density $place_density
detailed_placement
check_placement -verbose

write_db $block/5_place.odb
