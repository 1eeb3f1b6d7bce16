* arc.sp   ${cell} arcs at ${corner}
* ---------------------------------------------------------------------
* One session serves every arc of one cell at one corner. Each edge of
* each point is a transient of its own that starts from the DC operating
* point, because internal nodes of a stack (a21oi net2, held through an
* on PMOS) do not settle after an earlier edge and would speed the next.
* Side inputs hold their levels throughout.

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

* grid and arcs. Each vector ends in a spare entry, because ngspice
* cannot index a vector of length one.
compose slews    values ${slews}
compose loads    values ${loads}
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

* thresholds as shares of the swing, window and step counts
let vdd            = ${vdd}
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
      let mid = mid_rise*vdd
      let lo = lo_rise*vdd
      let hi = hi_rise*vdd
      let target = vdd
      let far = hi
    else
      set direction = fall
      let mid = mid_fall*vdd
      let lo = lo_fall*vdd
      let hi = hi_fall*vdd
      let target = 0
      let far = lo
    end

    let i = 0
    while i < length(slews) - 1
      let j = 0
      while j < length(loads) - 1

* window from slew, load and supply
        let ramp = slews[i]*spread
        let cload = loads[j]
        let t1 = lead
        let tstop = t1 + 2*ramp + lead + settle*cload/vdd
        let tend = tstop + lead
        let tstep = (tstop - t1)/points
        let extension = 0
        alterparam ramp = $&ramp
        alterparam load = $&cload
        alterparam t1 = $&t1
        reset
        tran $&tstep $&tend

* lengthen the window while the output has not passed its far threshold,
* because the edge cannot be probed before (sg13g2_mux2_1 at 0.90 V). A
* window that holds the edge is left as it was.
        meas tran reach find v(zz_out) at=$&tstop
        while abs(target - reach) > abs(target - far) & extension < extensions
          let tstop = t1 + 2*(tstop - t1)
          let tend = tstop + lead
          let tstep = (tstop - t1)/points
          tran $&tstep $&tend
          meas tran reach find v(zz_out) at=$&tstop
          let extension = extension + 1
        end

* rerun when the output edge holds too few steps. ngspice caps its step at
* tstep, and a strong cell's edge can be far shorter than the window that
* the input ramp and the load set.
        meas tran probe_lo when v(zz_out)=$&lo td=$&t1 $direction=1
        meas tran probe_hi when v(zz_out)=$&hi td=$&t1 $direction=1
        let edge_time = abs(probe_hi - probe_lo)
        if edge_time < steps_per_edge*tstep
          let tstep = edge_time/steps_per_edge
          tran $&tstep $&tend
        end

* lengthen the window while the output has not settled at its end. A weak
* pull-up at a slow corner can still be climbing after a window that
* follows the load alone (a21oi_1 at slow_1p08V_125C and 1 fF). The window
* grows until half the tolerance, because the check reads the printed,
* rounded level against the whole tolerance.
        meas tran final find v(zz_out) at=$&tstop
        while abs(final - target) > tolerance*vdd/2 & extension < extensions
          let tstop = t1 + 2*(tstop - t1)
          let tend = tstop + lead
          tran $&tstep $&tend
          meas tran final find v(zz_out) at=$&tstop
          let extension = extension + 1
        end

* crossings, levels and input charge
        let iin = switch0s[arc]*i(Vzz_in0) + switch1s[arc]*i(Vzz_in1) + switch2s[arc]*i(Vzz_in2) + switch3s[arc]*i(Vzz_in3) + switch4s[arc]*i(Vzz_in4) + switch5s[arc]*i(Vzz_in5)
        meas tran cross_mid when v(zz_out)=$&mid td=$&t1 $direction=1
        meas tran cross_lo  when v(zz_out)=$&lo  td=$&t1 $direction=1
        meas tran cross_hi  when v(zz_out)=$&hi  td=$&t1 $direction=1
        meas tran initial   find v(zz_out) at=$&t1
        meas tran final     find v(zz_out) at=$&tstop
        let ramp_end = t1 + ramp
        meas tran charge    integ iin from=$&t1 to=$&tstop
        meas tran charge_ramp integ iin from=$&t1 to=$&ramp_end
        let switch_end = ramp_end
        if cross_mid > ramp_end
          let switch_end = cross_mid
        end
        meas tran charge_switch integ iin from=$&t1 to=$&switch_end

        echo point/$&arc/$&i/$&j/t1_$&edge = $&t1
        echo point/$&arc/$&i/$&j/tstop_$&edge = $&tstop
        echo point/$&arc/$&i/$&j/ramp_$&edge = $&ramp
        echo point/$&arc/$&i/$&j/cross_mid_$&edge = $&cross_mid
        echo point/$&arc/$&i/$&j/cross_lo_$&edge = $&cross_lo
        echo point/$&arc/$&i/$&j/cross_hi_$&edge = $&cross_hi
        echo point/$&arc/$&i/$&j/initial_$&edge = $&initial
        echo point/$&arc/$&i/$&j/final_$&edge = $&final
        echo point/$&arc/$&i/$&j/charge_$&edge = $&charge
        echo point/$&arc/$&i/$&j/charge_ramp_$&edge = $&charge_ramp
        echo point/$&arc/$&i/$&j/charge_switch_$&edge = $&charge_switch
        destroy all
        let j = j + 1
      end
      let i = i + 1
    end
    let edge = edge + 1
  end
  let arc = arc + 1
end
echo session/complete = 1
.endc
.end
