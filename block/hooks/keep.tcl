# ------------------------------------------------------------------------------
# keep.tcl    Floorplan hooks that keep the netlist's own buffers
# ------------------------------------------------------------------------------

# REMOVE_ABC_BUFFERS makes the floorplan step remove every buffer, and the
# block places BUF_X4 on purpose, so its instances are held as dont_touch
# before that step (PRE_FLOORPLAN_TCL) and let go after it (POST_FLOORPLAN_TCL).
# They must be let go because global_connect skips a dont_touch instance, which
# leaves its VPWR and VGND pins off the supply nets.
set kept [get_cells -filter "ref_name == BUF_X4" *]
if { [llength $kept] == 0 } {
  error "keep.tcl: the netlist has no BUF_X4 to keep"
}
if { [info exists ::ignis_kept] } {
  unset_dont_touch $kept
} else {
  set_dont_touch $kept
  set ::ignis_kept 1
}
