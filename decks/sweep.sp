* sweep.sp   ${cell} arcs over supply at ${corner}
* ---------------------------------------------------------------------
* One session serves every arc of one cell at one process and temperature,
* at one slew and load, over the supplies from the highest down. Each edge
* at each supply is a transient of its own from the DC operating point, as
* in arc.sp. The input swings rail to rail and every threshold is a share
* of the supply of its point.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd     = ${vdd}
.param ramp    = 100p
.param t1      = 100p
.param load    = 1f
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

* load
Czz_load   zz_out   0   {load}

.control
set num_threads=1
set strict_errorhandling

* supplies, from the highest down, and arcs. Each vector ends in a spare
* entry, because ngspice cannot index a vector of length one.
compose supplies values ${supplies}
compose rises    values ${rises}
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

* reference point, thresholds as shares of the swing, window and step counts
let slew           = ${slew}
let cload          = ${load}
let mid_rise       = ${output_rise}
let mid_fall       = ${output_fall}
let lo_rise        = ${lower_rise}
let hi_rise        = ${upper_rise}
let lo_fall        = ${lower_fall}
let hi_fall        = ${upper_fall}
let spread         = ${ramp_per_slew}
let lead           = ${lead}
let settle         = ${settle}
let points         = ${points_per_window}
let steps_per_edge = ${steps_per_edge}
let tolerance      = ${settle_tolerance}
let extensions     = ${extensions}
let growth         = ${growth}

let ramp = slew*spread
let t1 = lead
alterparam ramp = $&ramp
alterparam load = $&cload
alterparam t1 = $&t1

let arc = 0
while arc < length(rises) - 1

* side levels and switching input
  let value = level0s[arc]
  alterparam level0 = $&value
  let value = level1s[arc]
  alterparam level1 = $&value
  let value = level2s[arc]
  alterparam level2 = $&value
  let value = level3s[arc]
  alterparam level3 = $&value
  let value = level4s[arc]
  alterparam level4 = $&value
  let value = level5s[arc]
  alterparam level5 = $&value
  let value = switch0s[arc]
  alterparam switch0 = $&value
  let value = switch1s[arc]
  alterparam switch1 = $&value
  let value = switch2s[arc]
  alterparam switch2 = $&value
  let value = switch3s[arc]
  alterparam switch3 = $&value
  let value = switch4s[arc]
  alterparam switch4 = $&value
  let value = switch5s[arc]
  alterparam switch5 = $&value

* edge 1: the input rises, edge 2: it falls
  let edge = 1
  while edge < 3
    let from = edge - 1
    let to = 2 - edge
    alterparam from = $&from
    alterparam to = $&to
    if rises[arc] = to
      set direction = rise
      let sign = 1
    else
      set direction = fall
      let sign = -1
    end

* the settling time of the supply above, which the next window follows
    let follow = 0
    let k = 0
    while k < length(supplies) - 1
      let vdd = supplies[k]
      alterparam vdd = $&vdd
      if sign > 0
        let mid = mid_rise*vdd
        let lo = lo_rise*vdd
        let hi = hi_rise*vdd
        let target = vdd
      else
        let mid = mid_fall*vdd
        let lo = lo_fall*vdd
        let hi = hi_fall*vdd
        let target = 0
      end
      let near = target - sign*tolerance*vdd/2

* window from the ramp and load, or from the supply above where that is
* longer. A step of 50 mV near 0.6 V about doubles the delay.
      let tstop = t1 + 2*ramp + lead + settle*cload/vdd
      if t1 + growth*follow > tstop
        let tstop = t1 + growth*follow
      end
      let tend = tstop + lead
      let tstep = (tstop - t1)/points
      let extension = 0
      reset
      tran $&tstep $&tend

* lengthen the window while the output has not settled at its end. The
* edge is probed only after, because at a low supply the output may not
* reach its far threshold in the first window.
      meas tran final find v(zz_out) at=$&tstop
      while abs(final - target) > tolerance*vdd/2 & extension < extensions
        let tstop = t1 + 2*(tstop - t1)
        let tend = tstop + lead
        let tstep = (tstop - t1)/points
        tran $&tstep $&tend
        meas tran final find v(zz_out) at=$&tstop
        let extension = extension + 1
      end

* rerun when the output edge holds too few steps
      if abs(final - target) <= tolerance*vdd/2
        meas tran probe_lo when v(zz_out)=$&lo td=$&t1 $direction=1
        meas tran probe_hi when v(zz_out)=$&hi td=$&t1 $direction=1
        let edge_time = abs(probe_hi - probe_lo)
        if edge_time < steps_per_edge*tstep
          let tstep = edge_time/steps_per_edge
          tran $&tstep $&tend
        end
      end

* levels, and the crossings of an output that has settled
      meas tran initial find v(zz_out) at=$&t1
      meas tran final   find v(zz_out) at=$&tstop
      echo point/$&arc/$&k/0/t1_$&edge = $&t1
      echo point/$&arc/$&k/0/tstop_$&edge = $&tstop
      echo point/$&arc/$&k/0/ramp_$&edge = $&ramp
      echo point/$&arc/$&k/0/initial_$&edge = $&initial
      echo point/$&arc/$&k/0/final_$&edge = $&final
      echo point/$&arc/$&k/0/extensions_$&edge = $&extension
      if abs(final - target) <= tolerance*vdd/2
        meas tran cross_mid when v(zz_out)=$&mid  td=$&t1 $direction=1
        meas tran cross_lo  when v(zz_out)=$&lo   td=$&t1 $direction=1
        meas tran cross_hi  when v(zz_out)=$&hi   td=$&t1 $direction=1
        meas tran settled   when v(zz_out)=$&near td=$&t1 $direction=1
        let follow = settled - t1
        echo point/$&arc/$&k/0/cross_mid_$&edge = $&cross_mid
        echo point/$&arc/$&k/0/cross_lo_$&edge = $&cross_lo
        echo point/$&arc/$&k/0/cross_hi_$&edge = $&cross_hi
      end
      destroy all
      let k = k + 1
    end
    let edge = edge + 1
  end
  let arc = arc + 1
end
echo session/complete = 1
.endc
.end
