set project_dir $::env(PROJECT_DIR)
set block_dir $::env(BLOCK_DIR)
set out_dir $::env(OUT_DIR)
source $block_dir/config.tcl

set site_width 0.48
set row_height 3.78

# LIBRARIES
foreach lef [concat [list $tech_lef] $cell_lefs] {
    if {![file readable $lef]} {
        puts stderr "flow: LEF $lef is missing"
        exit 1
    }
    read_lef $lef
}
read_liberty $kit_liberty

# NETLIST
# Every cell of the netlist must have a LEF, because linking would otherwise turn an unknown cell into a
# black box with no pins.
set masters {}
set handle [open $netlist]
set text [read $handle]
close $handle
foreach {match master} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+[A-Za-z_][A-Za-z0-9_]*\s*\(} $text] {
    if {$master ni {module input output inout wire}} {
        lappend masters $master
    }
}
set unknown {}
foreach master [lsort -unique $masters] {
    if {[[ord::get_db] findMaster $master] == "NULL"} {
        lappend unknown $master
    }
}
if {[llength $unknown]} {
    puts stderr "flow: no LEF defines the netlist cells: [join $unknown {, }]"
    exit 1
}
read_verilog $netlist
link_design $design

# DIE AND CORE
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_w [expr {$core_width_sites * $site_width}]
set core_h [expr {$core_rows * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {$core_w + 2 * $core_x}] [expr {$core_h + 2 * $core_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]

# TRACKS
# The kit platform's tracks, but for Metal3, which keeps the technology LEF's pitch of 0.42 um with offset 0 so that
# its tracks lie on the cells' straps in every row. At the platform's 0.48 um the free track between two straps is
# off the grid in most rows.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

write_db $out_dir/1_floorplan.odb
