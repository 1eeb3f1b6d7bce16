# ---------------------------------------------------------------------------
# sdf_read.tcl   A fresh OpenSTA reads the SDF back
# ---------------------------------------------------------------------------
# settings.tcl in the run folder sets liberty, netlist, top, sdc and sdf,
# whose delays stand in place of the library's.
source settings.tcl
source [file join [file dirname [info script]] design.tcl]

report_checks -unconstrained -path_delay max -format full -digits 6
