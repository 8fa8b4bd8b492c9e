# ==============================================================================
# flow.tcl  Placement and routing of the block avrel_pipe
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build block]
set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
file mkdir $out

# views
read_lef $tech
read_lef [file join $root lef avrel_site.lef]
foreach lef [lsort [glob [file join $root build lef avr_*.lef]]] {
  read_lef $lef
}
read_liberty [file join $root build lib avrel_typ_1p2V_3p3V_25C.lib]
read_verilog [file join $root block avrel_pipe.v]
link_design avrel_pipe

# floorplan: three rows of 80 sites; rows start at whole row heights from the die origin
initialize_floorplan -site avrel_site -die_area {0 0 48.0 46.2} -core_area {4.8 9.24 43.2 36.96}
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
set_routing_layers -signal Metal1-Metal4

# pins and placement
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
filler_placement avr_fill
check_placement

# power grid
source [file join $root block pdn.tcl]
pdngen

# routing
global_route
detailed_route -or_seed 1 -output_drc [file join $out route_drc.rpt]

write_db  [file join $out avrel_pipe.odb]
write_def [file join $out avrel_pipe.def]
