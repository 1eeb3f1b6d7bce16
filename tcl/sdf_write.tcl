# ---------------------------------------------------------------------------
# sdf_write.tcl   SDF of one mapped design
# ---------------------------------------------------------------------------
# settings.tcl in the run folder sets liberty, netlist, top and sdc.
source settings.tcl

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# constraints and the zero wire load of path.tcl
set_cmd_units -time ns -capacitance pF
read_sdc $sdc
set_load 0 [get_nets *]

write_sdf -digits 6 -no_timestamp -no_version design.sdf
