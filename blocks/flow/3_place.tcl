set project_dir $::env(PROJECT_DIR)
set block_dir $::env(BLOCK_DIR)
set out_dir $::env(OUT_DIR)
source $block_dir/config.tcl

read_db $out_dir/2_pdn.odb

# CELLS AND PINS
# Signal pins go on Metal2 and Metal3 around the die, where the first placement put their cells. PC, PC_N and VST
# have their pins on the Metal4 stripes.
global_placement -density $place_density -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $place_density
detailed_placement
check_placement -verbose

# GAPS
filler_placement $fillers
check_placement -verbose

write_db $out_dir/3_place.odb
