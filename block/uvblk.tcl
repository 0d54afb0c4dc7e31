# ==============================================================================
# uvblk.tcl  place and route UVBLK with OpenROAD
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set kit  $::env(PDK_ROOT)/ihp-sg13g2
set run  [expr {[info exists ::env(BLOCK_RUN)] ? $::env(BLOCK_RUN) : "$root/build/block"}]
file mkdir $run
file delete -force $run/uvblk.odb $run/uvblk.def

source $root/block/uvblk_helpers.tcl

# ---- template ----------------------------------------------------------------
set site_width    0.48
set row_height    26.46
set margin_x      0.48
set margin_y      1.00
set track_pitch   0.42
set rail_width    2.00
set bias_width    0.42
set vbp_y         2.94
set strap_width   1.44
set strap_pitch   9.60
set row_cells     {bias ITAIL_PD stage DLYE_X1}

# ---- libraries and netlist ---------------------------------------------------
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $root/build/lef/uvtau_site.lef
foreach {instance master} $row_cells {
  read_lef $root/build/lef/$master.lef
}
read_verilog $root/block/uvblk.v
link_design UVBLK

# ---- floorplan ---------------------------------------------------------------
set row_width 0.0
foreach {instance master} $row_cells {
  set row_width [expr {$row_width + [master_width $master]}]
}
set die_width  [expr {$row_width + 2 * $margin_x}]
set die_height [expr {$row_height + 2 * $margin_y}]
# initialize_floorplan snaps the core's lower edge to a whole row height, which
# would cost a margin of 26 um, so the die, the core and the row are made here.
floorplan_row uvtau_hv $margin_x $margin_y $row_width $die_width $die_height

# Horizontal tracks start from the row, so the cells' pins and bias tracks lie on them.
set track_offset [expr {fmod($margin_y, $track_pitch)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch $site_width -y_offset $track_offset -y_pitch $track_pitch
}

# ---- placement ---------------------------------------------------------------
# The row is packed by hand, so the bias tracks run on by abutment.
set x $margin_x
foreach {instance master} $row_cells {
  place_inst -name $instance -location [list $x $margin_y] -orientation R0 -status FIRM
  set x [expr {$x + [master_width $master]}]
}

# ---- abutment nets -----------------------------------------------------------
# VBN and VBP are joined by the cells' own Metal3 tracks, so they are kept
# from the router as special nets. VBP's port is a Metal3 bar from the die
# edge to the end of the track.
abutment_net VBN
abutment_net VBP
edge_pin VBP Metal3 0 [expr {$margin_y + $vbp_y - $bias_width / 2}] \
  $margin_x [expr {$margin_y + $vbp_y + $bias_width / 2}]

# ---- power grid --------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rows -voltage_domains CORE -pins Metal4
# VDD and VSS straps alternate every half pitch, centred on the row.
set strap_count  [expr {int($row_width / ($strap_pitch / 2))}]
set strap_offset [expr {round(50 * ($row_width - ($strap_count - 1) * $strap_pitch / 2)) / 100.0}]
add_pdn_stripe -grid rows -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid rows -layer Metal4 -width $strap_width -pitch $strap_pitch \
  -spacing [expr {$strap_pitch / 2 - $strap_width}] -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid rows -layers {Metal1 Metal4}
pdngen

# ---- signal pins -------------------------------------------------------------
set pin_height 0.20
foreach {pin side track} {
  PD    left  18
  IREF  left  22
  Y     left  26
  A     left  32
  YN    right 26
  AN    right 32
} {
  set y [expr {$margin_y + $track * $track_pitch}]
  set x [expr {$side eq "left" ? 0 : $die_width - $margin_x}]
  edge_pin $pin Metal3 $x [expr {$y - $pin_height / 2}] [expr {$x + $margin_x}] [expr {$y + $pin_height / 2}]
}

check_placement -verbose

# ---- routing -----------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $run/uvblk_route_drc.rpt -verbose 1
require_clean_route $run/uvblk_route_drc.rpt

# ---- views -------------------------------------------------------------------
write_db  $run/uvblk.odb
write_def $run/uvblk.def
