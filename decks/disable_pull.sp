* disable_pull.sp   ${cell} disable arcs through a pull resistor at ${corner}
* ---------------------------------------------------------------------
* The second method of the disable delay. The output is pulled through
* rpull toward the rail opposite to the level it is driven to, and
* carries no load beyond its own. Delay is taken where it has moved a
* set share of the swing from its driven level.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd     = ${vdd}
.param ramp    = 100p
.param t1      = 100p
.param rpull   = ${rpull}
.param pullto  = 1
.param from    = 0
.param to      = 1
.param level0  = 0
.param level1  = 0
.param level2  = 0
.param level3  = 0
.param level4  = 0
.param level5  = 0
.param switch0 = 0
.param switch1 = 0
.param switch2 = 0
.param switch3 = 0
.param switch4 = 0
.param switch5 = 0

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* stimulus
Vzz_in0    zz_in0   0   pwl(0 {vdd*(level0+switch0*from)} {t1} {vdd*(level0+switch0*from)} {t1+ramp} {vdd*(level0+switch0*to)})
Vzz_in1    zz_in1   0   pwl(0 {vdd*(level1+switch1*from)} {t1} {vdd*(level1+switch1*from)} {t1+ramp} {vdd*(level1+switch1*to)})
Vzz_in2    zz_in2   0   pwl(0 {vdd*(level2+switch2*from)} {t1} {vdd*(level2+switch2*from)} {t1+ramp} {vdd*(level2+switch2*to)})
Vzz_in3    zz_in3   0   pwl(0 {vdd*(level3+switch3*from)} {t1} {vdd*(level3+switch3*from)} {t1+ramp} {vdd*(level3+switch3*to)})
Vzz_in4    zz_in4   0   pwl(0 {vdd*(level4+switch4*from)} {t1} {vdd*(level4+switch4*from)} {t1+ramp} {vdd*(level4+switch4*to)})
Vzz_in5    zz_in5   0   pwl(0 {vdd*(level5+switch5*from)} {t1} {vdd*(level5+switch5*from)} {t1+ramp} {vdd*(level5+switch5*to)})

* cell
Xzz_dut    ${ports}    ${cell}

* pull network
Rzz_pull   zz_out   zz_pull   {rpull}
Vzz_pull   zz_pull  0         {vdd*pullto}

.control
set num_threads=1
set strict_errorhandling

* slews and states. Each vector ends in a spare entry, because ngspice
* cannot index a vector of length one.
compose slews    values ${slews}
compose rises    values ${rises}
compose froms    values ${froms}
compose level0s  values ${level0}
compose level1s  values ${level1}
compose level2s  values ${level2}
compose level3s  values ${level3}
compose level4s  values ${level4}
compose level5s  values ${level5}
compose switch0s values ${switch0}
compose switch1s values ${switch1}
compose switch2s values ${switch2}
compose switch3s values ${switch3}
compose switch4s values ${switch4}
compose switch5s values ${switch5}

* thresholds as shares of the swing, window and step counts
let vdd            = ${vdd}
let share          = ${share}
let lo_rise        = ${lower_rise}
let hi_rise        = ${upper_rise}
let lo_fall        = ${lower_fall}
let hi_fall        = ${upper_fall}
let spread         = ${ramp_per_slew}
let lead           = ${lead}
let release        = ${release}
let points         = ${points_per_window}
let steps_per_edge = ${steps_per_edge}

let state = 0
while state < length(rises) - 1

* side levels, disabling pin and the pull's rail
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
  let value = switch0s[state]
  alterparam switch0 = $&value
  let value = switch1s[state]
  alterparam switch1 = $&value
  let value = switch2s[state]
  alterparam switch2 = $&value
  let value = switch3s[state]
  alterparam switch3 = $&value
  let value = switch4s[state]
  alterparam switch4 = $&value
  let value = switch5s[state]
  alterparam switch5 = $&value
  let from = froms[state]
  let to = 1 - from
  let pullto = rises[state]
  alterparam from = $&from
  alterparam to = $&to
  alterparam pullto = $&pullto

* measurements are suffixed 1 for a rising disabling pin, 2 for a falling one
  let edge = 1 + from
  if rises[state] = 1
    set direction = rise
    let lo = lo_rise*vdd
    let hi = hi_rise*vdd
    let toward = 1
  else
    set direction = fall
    let lo = lo_fall*vdd
    let hi = hi_fall*vdd
    let toward = -1
  end

  let i = 0
  while i < length(slews) - 1

* window from the slew and the pull's settling time
    let ramp = slews[i]*spread
    let t1 = lead
    let tstop = t1 + 2*ramp + lead + release
    let tend = tstop + lead
    let tstep = (tstop - t1)/points
    if ramp/steps_per_edge < tstep
      let tstep = ramp/steps_per_edge
    end
    alterparam ramp = $&ramp
    alterparam t1 = $&t1
    reset
    tran $&tstep $&tend

* driven level, its release and the pull's own edge
    let iin = switch0s[state]*i(Vzz_in0) + switch1s[state]*i(Vzz_in1) + switch2s[state]*i(Vzz_in2) + switch3s[state]*i(Vzz_in3) + switch4s[state]*i(Vzz_in4) + switch5s[state]*i(Vzz_in5)
    meas tran initial find v(zz_out) at=$&t1
    let moved = initial + toward*share*vdd
    meas tran cross_share when v(zz_out)=$&moved td=$&t1 $direction=1
    meas tran cross_lo    when v(zz_out)=$&lo    td=$&t1 $direction=1
    meas tran cross_hi    when v(zz_out)=$&hi    td=$&t1 $direction=1
    meas tran final       find v(zz_out) at=$&tstop
    let ramp_end = t1 + ramp
    meas tran charge      integ iin from=$&t1 to=$&tstop
    meas tran charge_ramp integ iin from=$&t1 to=$&ramp_end
    let switch_end = ramp_end
    if cross_share > ramp_end
      let switch_end = cross_share
    end
    meas tran charge_switch integ iin from=$&t1 to=$&switch_end

    echo point/$&state/$&i/0/t1_$&edge = $&t1
    echo point/$&state/$&i/0/tstop_$&edge = $&tstop
    echo point/$&state/$&i/0/ramp_$&edge = $&ramp
    echo point/$&state/$&i/0/cross_share_$&edge = $&cross_share
    echo point/$&state/$&i/0/cross_lo_$&edge = $&cross_lo
    echo point/$&state/$&i/0/cross_hi_$&edge = $&cross_hi
    echo point/$&state/$&i/0/initial_$&edge = $&initial
    echo point/$&state/$&i/0/final_$&edge = $&final
    echo point/$&state/$&i/0/charge_$&edge = $&charge
    echo point/$&state/$&i/0/charge_ramp_$&edge = $&charge_ramp
    echo point/$&state/$&i/0/charge_switch_$&edge = $&charge_switch
    destroy all
    let i = i + 1
  end
  let state = state + 1
end
echo session/complete = 1
.endc
.end
