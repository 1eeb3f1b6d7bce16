# ---------------------------------------------------------------------------
# design.tcl   Mapped design, its constraints and zero wire load
# ---------------------------------------------------------------------------
# The caller's settings.tcl sets liberty, netlist, top and sdc, and sdf
# where the delays are to come from an SDF.

# design
read_liberty $liberty
read_verilog $netlist
link_design $top
if {[info exists sdf]} {
    read_sdf $sdf
}

# constraints, read and reported in ns and pF
set_cmd_units -time ns -capacitance pF
read_sdc $sdc

# The kit's Liberty names default_wire_load "1k", the written one names no
# wire load. OpenSTA 3.1.0 applied neither default (0 wire capacitance on every
# net), but once set_wire_load_model named "1k" it added 4.47 fF to a net of
# fanout 2. Every net is therefore set to 0 pF of wire, so both libraries are
# timed on pin capacitance alone whatever the library or the SDC names.
set_load 0 [get_nets *]
