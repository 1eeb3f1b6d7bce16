* output_capacitance.sp   ${cell} floating output capacitance at ${corner}
* ---------------------------------------------------------------------
* With the output floating, a source ramps it over the full swing, once
* up and once down, each from its own operating point. The charge it
* delivers over the swing is the output's capacitance for that edge.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd     = ${vdd}
.param ramp    = ${ramp}
.param t1      = ${lead}
.param from    = 0
.param to      = 1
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

* output source
Vzz_out    zz_out   0   pwl(0 {vdd*from} {t1} {vdd*from} {t1+ramp} {vdd*to})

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

let t1    = ${lead}
let ramp  = ${ramp}
let tstop = t1 + ramp + ${settle}
let tstep = ramp/${steps_per_edge}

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

* edge 1: the output rises, edge 2: it falls
  let edge = 1
  while edge < 3
    let from = edge - 1
    let to = 2 - edge
    alterparam from = $&from
    alterparam to = $&to
    reset
    tran $&tstep $&tstop
    meas tran charge integ i(Vzz_out) from=$&t1 to=$&tstop
    echo point/$&state/0/0/charge_$&edge = $&charge
    destroy all
    let edge = edge + 1
  end
  let state = state + 1
end
echo session/complete = 1
.endc
.end
