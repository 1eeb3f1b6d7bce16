* peer_input_ac.sp   ${cell} pin ${pin} capacitance by CharLib's AC fit at ${corner}
* ---------------------------------------------------------------------
* CharLib's input-capacitance circuit, run in batch. A 1 uA AC current
* drives the pin beside 10 GOhm to ground, and every other signal port
* sits on 1 pF and 10 GOhm. The capacitance is the least-squares slope of
* |I/V| / (2 pi) against frequency over CharLib's sweep. The options line
* is CharLib's include, or a comment for the run without it.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
${options}

* parameters
.param vdd     = ${vdd}

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* stimulus
Izz_pin    0   zz_pin   dc 0 ac 1u
Rzz_pin    0   zz_pin   10g

* cell
Xzz_dut    ${ports}    ${cell}

* load
${loads}

.control
set num_threads=1
set strict_errorhandling
ac dec 100 10 10g

* least-squares slope
let frequencies = real(frequency)
let admittances = 1u / abs(v(zz_pin)) / (2 * pi)
let frequency_mean = mean(frequencies)
let admittance_mean = mean(admittances)
let slope = mean((frequencies - frequency_mean) * (admittances - admittance_mean)) / mean((frequencies - frequency_mean) * (frequencies - frequency_mean))
echo session/capacitance = $&slope
echo session/complete = 1
.endc
.end
