* input_capacitance.sp   ${cell} pin ${pin} on the reference driver at ${corner}
* ---------------------------------------------------------------------
* The pin is driven by the reference driver ${driver} from the same ramp
* as in driver_reference.sp, with the other inputs held at each side state
* and the output loaded as at the first grid point. Each edge of each
* state is a transient of its own from the DC operating point.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd     = ${vdd}
.param ramp    = ${ramp}
.param t1      = ${lead}
.param load    = ${load}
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

* stimulus
Vzz_drive  zz_drive 0   pwl(0 {vdd*from} {t1} {vdd*from} {t1+ramp} {vdd*to})
Vzz_in0    zz_in0   0   {vdd*level0}
Vzz_in1    zz_in1   0   {vdd*level1}
Vzz_in2    zz_in2   0   {vdd*level2}
Vzz_in3    zz_in3   0   {vdd*level3}
Vzz_in4    zz_in4   0   {vdd*level4}
Vzz_in5    zz_in5   0   {vdd*level5}

* driver and cell
Xzz_driver ${driver_ports}    ${driver}
Xzz_dut    ${ports}    ${cell}

* load
Czz_load   zz_out   0   {load}

.control
set num_threads=1
set strict_errorhandling

* side states. Each vector ends in a spare entry, because ngspice cannot
* index a vector of length one.
compose level0s  values ${level0}
compose level1s  values ${level1}
compose level2s  values ${level2}
compose level3s  values ${level3}
compose level4s  values ${level4}
compose level5s  values ${level5}

* thresholds as shares of the swing, window and step
let vdd   = ${vdd}
let mid   = ${pin_mid}*vdd
let lo    = ${pin_lower}*vdd
let hi    = ${pin_upper}*vdd
let tstop = ${tstop}
let tend  = ${tend}
let tstep = ${tstep}
let t1    = ${lead}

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

* edge 1: the driver's input rises and the pin falls, edge 2: the reverse
  let edge = 1
  while edge < 3
    let from = edge - 1
    let to = 2 - edge
    alterparam from = $&from
    alterparam to = $&to
    if edge = 1
      set direction = fall
    else
      set direction = rise
    end
    reset
    tran $&tstep $&tend

* pin crossings and levels
    meas tran cross_mid when v(zz_pin)=$&mid td=$&t1 $direction=1
    meas tran cross_lo  when v(zz_pin)=$&lo  td=$&t1 $direction=1
    meas tran cross_hi  when v(zz_pin)=$&hi  td=$&t1 $direction=1
    meas tran initial   find v(zz_pin) at=$&t1
    meas tran final     find v(zz_pin) at=$&tstop

    echo point/$&state/0/0/cross_mid_$&edge = $&cross_mid
    echo point/$&state/0/0/cross_lo_$&edge = $&cross_lo
    echo point/$&state/0/0/cross_hi_$&edge = $&cross_hi
    echo point/$&state/0/0/initial_$&edge = $&initial
    echo point/$&state/0/0/final_$&edge = $&final
    destroy all
    let edge = edge + 1
  end
  let state = state + 1
end
echo session/complete = 1
.endc
.end
