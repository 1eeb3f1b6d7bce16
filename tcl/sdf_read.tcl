# ---------------------------------------------------------------------------
# sdf_read.tcl   A fresh OpenSTA reads the SDF back
# ---------------------------------------------------------------------------
# settings.tcl in the run folder sets liberty, netlist, top, sdc and sdf.
source settings.tcl

# design, with the delays of the SDF in place of the library's
read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdf $sdf

set_cmd_units -time ns -capacitance pF
read_sdc $sdc
set_load 0 [get_nets *]
report_checks -unconstrained -path_delay max -format full -digits 6
