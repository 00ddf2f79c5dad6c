# Floorplan of the register bank on itsy_site rows
source flow/regbank32/settings.tcl

read_lef $tech_lef
read_lef lef/itsy_site.lef
foreach cell $cells {
  read_lef lef/$cell.lef
}
read_verilog $netlist
link_design regbank32

initialize_floorplan -site itsy_site -die_area $die_area -core_area $core_area

# tracks, the vertical ones on the cells' pin columns
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

write_db $block/1_floorplan.odb
