set project_dir $::env(PROJECT_DIR)
set block_dir $::env(BLOCK_DIR)
set out_dir $::env(OUT_DIR)
source $block_dir/config.tcl

read_db $out_dir/3_place.odb
set_thread_count $::env(THREADS)

# GLOBAL ROUTE
set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -verbose

# DETAILED ROUTE
detailed_route -output_drc $out_dir/4_route_drc.rpt \
    -droute_end_iter $route_iterations -verbose 1
puts "flow: [detailed_route_num_drvs] detailed-route violations"
check_antennas -report_file $out_dir/4_route_antenna.rpt

write_db $out_dir/4_route.odb
