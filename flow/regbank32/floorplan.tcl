# Floorplan of the register bank on itsy_site rows
source flow/regbank32/settings.tcl

read_lef $tech_lef
read_lef lef/itsy_site.lef
foreach cell $cells {
  read_lef lef/$cell.lef
}
read_verilog $netlist
link_design regbank32

# Rows start flipped, so the top and bottom rows, whose taps tapcell does not stagger, meet their
# neighbours across VSS. Across VDD a TAP one TAP width beside the TAP of the next row leaves the
# pSD bands of their neighbours touching at a corner, which breaks pSD.a and pSD.b.
initialize_floorplan -site itsy_site -die_area $die_area -core_area $core_area -flip_sites itsy_site

# tracks, the vertical ones on the cells' pin columns
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

write_db $block/1_floorplan.odb
