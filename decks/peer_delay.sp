* peer_delay.sp   ${cell} ${pin} ${direction} by CharLib's delay circuit at ${corner}
* ---------------------------------------------------------------------
* CharLib's delay trial, run in batch. The pin ramps rail to rail over
* the fed slew after one slew's wait, the other inputs sit on sources at
* the rails and the output drives the load alone. Step, stop time and
* thresholds are CharLib's. The options line is the shunt, or a comment
* for the run without it.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
${options}
.options trtol = 1

* parameters
.param vdd     = ${vdd}

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0
Vzz_high   zz_high  0   {vdd}
Vzz_low    zz_low   0   0

* stimulus
Vzz_pin    zz_pin   0   pwl(0 ${start} ${t_start} ${start} ${t_end} ${end})

* cell
Xzz_dut    ${ports}    ${cell}

* load
Czz_load   zz_out   0   ${load}

.control
set num_threads=1
set strict_errorhandling
tran ${step} ${t_stop}
meas tran delay      trig v(zz_pin) val=${input_level} ${input_edge}=1 targ v(zz_out) val=${output_level} ${output_edge}=1
meas tran transition trig v(zz_out) val=${first_level} ${output_edge}=1 targ v(zz_out) val=${second_level} ${output_edge}=1
echo session/delay = $&delay
echo session/transition = $&transition
echo session/complete = 1
.endc
.end
