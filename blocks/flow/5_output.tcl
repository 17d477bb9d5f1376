set project_dir $::env(PROJECT_DIR)
set block_dir $::env(BLOCK_DIR)
set out_dir $::env(OUT_DIR)
source $block_dir/config.tcl

read_db $out_dir/4_route.odb

# DATABASE, DEF AND NETLIST
write_db $out_dir/$design.odb
write_def $out_dir/$design.def
write_verilog $out_dir/$design.v

# AREA
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set cells 0
set fill 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {[$master getWidth] * [$master getHeight] / 1e6}]
    if {[$inst getSourceType] eq "DIST"} {
        incr fill
    } else {
        incr cells
        set area [expr {$area + $cell_area}]
    }
}
set core_area [expr {[$core dx] * [$core dy] / 1e6}]
puts [format "flow: die %.2f x %.2f um, core %.2f x %.2f um, %d cells of %.2f um2 (utilisation %.1f%%), %d fill cells" \
    [expr {[$die dx] / 1e3}] [expr {[$die dy] / 1e3}] [expr {[$core dx] / 1e3}] [expr {[$core dy] / 1e3}] \
    $cells $area [expr {100 * $area / $core_area}] $fill]
