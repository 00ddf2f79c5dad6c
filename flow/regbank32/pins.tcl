# Pin placement
source flow/regbank32/settings.tcl
read_db $block/1_floorplan.odb

place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

write_db $block/2_pins.odb
