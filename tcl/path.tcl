# ---------------------------------------------------------------------------
# path.tcl   Worst path and labelled paths of one mapped design
# ---------------------------------------------------------------------------
# settings.tcl in the run folder sets liberty, netlist, top, sdc and requests.
# Each request is {label start edge end {through pins} {port value ...}}.
source settings.tcl

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# constraints, read and reported in ns and pF
set_cmd_units -time ns -capacitance pF
read_sdc $sdc

# The kit's Liberty names default_wire_load "1k", the written one names no
# wire load. OpenSTA 3.1.0 applied neither default (0 wire capacitance on every
# net), but once set_wire_load_model named "1k" it added 4.47 fF to a net of
# fanout 2. Every net is therefore set to 0 pF of wire, so both libraries are
# timed on pin capacitance alone whatever the library or the SDC names.
set_load 0 [get_nets *]

# reports framed by marker lines
proc report_path {label args} {
    puts "@@ begin $label"
    report_checks -unconstrained -path_delay max -format full \
        -fields {slew cap input_pins} -digits 6 {*}$args
    puts "@@ end $label"
}

# worst path
report_path worst

# labelled paths
foreach request $requests {
    lassign $request label start edge end through case

    foreach {port value} $case {
        set_case_analysis $value [get_ports $port]
    }

    set options [list -${edge}_from [get_ports $start]]
    foreach pin $through {
        lappend options -through [get_pins $pin]
    }
    lappend options -to [get_ports $end]
    report_path $label {*}$options

    foreach {port value} $case {
        unset_case_analysis [get_ports $port]
    }
}
