* output_ac.sp   ${cell} floating output capacitance, small signal at ${corner}
* ---------------------------------------------------------------------
* The second method of the floating output's capacitance. A source
* biases the output at half the supply and its small-signal current at
* one frequency gives the capacitance, for each state of the inputs.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd     = ${vdd}
.param level0  = 0
.param level1  = 0
.param level2  = 0
.param level3  = 0
.param level4  = 0
.param level5  = 0

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* input levels
Vzz_in0    zz_in0   0   {vdd*level0}
Vzz_in1    zz_in1   0   {vdd*level1}
Vzz_in2    zz_in2   0   {vdd*level2}
Vzz_in3    zz_in3   0   {vdd*level3}
Vzz_in4    zz_in4   0   {vdd*level4}
Vzz_in5    zz_in5   0   {vdd*level5}

* cell
Xzz_dut    ${ports}    ${cell}

* output bias and small signal
Vzz_out    zz_out   0   dc {vdd/2} ac 1

.control
set num_threads=1
set strict_errorhandling

* input levels per state. Each vector ends in a spare entry, because
* ngspice cannot index a vector of length one.
compose level0s  values ${level0}
compose level1s  values ${level1}
compose level2s  values ${level2}
compose level3s  values ${level3}
compose level4s  values ${level4}
compose level5s  values ${level5}

let frequency = ${frequency}

let state = 0
while state < length(level0s) - 1
  let value = level0s[state]
  alterparam level0 = $&value
  let value = level1s[state]
  alterparam level1 = $&value
  let value = level2s[state]
  alterparam level2 = $&value
  let value = level3s[state]
  alterparam level3 = $&value
  let value = level4s[state]
  alterparam level4 = $&value
  let value = level5s[state]
  alterparam level5 = $&value
  reset
  ac lin 1 $&frequency $&frequency
  let capacitance = -imag(i(Vzz_out))/(2*pi*frequency)
  echo point/$&state/0/0/capacitance = $&capacitance
  destroy all
  let state = state + 1
end
echo session/complete = 1
.endc
.end
