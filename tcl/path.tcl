# ---------------------------------------------------------------------------
# path.tcl   Worst path and labelled paths of one mapped design
# ---------------------------------------------------------------------------
# settings.tcl in the run folder sets liberty, netlist, top, sdc and requests.
# Each request is {label start edge end {through pins} {port value ...}}.
source settings.tcl
source [file join [file dirname [info script]] design.tcl]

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
