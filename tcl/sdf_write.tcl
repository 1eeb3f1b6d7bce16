# ---------------------------------------------------------------------------
# sdf_write.tcl   SDF of one mapped design
# ---------------------------------------------------------------------------
# settings.tcl in the run folder sets liberty, netlist, top and sdc.
source settings.tcl
source [file join [file dirname [info script]] design.tcl]

write_sdf -digits 6 -no_timestamp -no_version design.sdf
