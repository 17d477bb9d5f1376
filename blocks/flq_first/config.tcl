# BLOCK
set design flq_first
set netlist $block_dir/flq_first.v

# LIBRARIES
set kit_cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set tech_lef $kit_cells/lef/sg13g2_tech.lef
set cell_lefs [list \
    $kit_cells/lef/sg13g2_stdcell.lef \
    $project_dir/lef/flq_bufn_1.lef \
    $project_dir/lef/flq_bufp_1.lef \
    $project_dir/lef/flq_xor2n_1.lef \
    $project_dir/lef/flq_and2n_1.lef \
    $project_dir/lef/flq_tap_1.lef]
set kit_liberty $kit_cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The core starts a whole number of sites and rows from the die origin, so that the Metal3 tracks (offset 0) fall
# on the straps of every row. The core is 12 rows high because the platform's TopMetal2 stripes at 13.6 um need
# more height than eight rows give, and 82 sites wide, which puts the cells at 70.7% of it.
set core_width_sites 82
set core_rows 12
set margin_sites 39
set margin_rows 5

# PLACEMENT
set netlist_tap flq_tap_1
set fillers {flq_tap_1 sg13g2_fill_1}

# ROUTING
set route_iterations 20
