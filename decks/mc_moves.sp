* mc_moves.sp   One-sigma moves of ${title} under ${section}
* ---------------------------------------------------------------------
* Run 0 is the typical process. Each further run moves one parameter by
* one sigma and puts it back: a section parameter with alterparam and
* reset, a device's own parameter with alter.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd  = ${vdd}
.param t1   = ${t1}
.param t2   = ${t2}

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* instance, load and stimulus
${instances}

.control
set num_threads=1

let sample = 0
tran ${step} ${tend} 0 ${max_step}
${measures}
destroy all
${moves}
echo session/complete = 1
.endc
.end
