* driver_reference.sp   ${driver} into reference capacitors at ${corner}
* ---------------------------------------------------------------------
* The reference driver of the delay-matched pin capacitance, driven by
* the same ramp as in input_capacitance.sp, into each capacitor of a
* list. Each edge of each capacitor is a transient of its own that
* starts from the DC operating point.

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
.param cref    = 1f

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* stimulus
Vzz_drive  zz_drive 0   pwl(0 {vdd*from} {t1} {vdd*from} {t1+ramp} {vdd*to})

* driver
Xzz_driver ${driver_ports}    ${driver}

* load
Czz_ref    zz_pin   0   {cref}

.control
set num_threads=1
set strict_errorhandling

* capacitors. The vector ends in a spare entry, because ngspice cannot
* index a vector of length one.
compose caps values ${caps}

* thresholds as shares of the swing, window and step
let vdd   = ${vdd}
let mid   = ${pin_mid}*vdd
let lo    = ${pin_lower}*vdd
let hi    = ${pin_upper}*vdd
let tstop = ${tstop}
let tend  = ${tend}
let tstep = ${tstep}
let t1    = ${lead}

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

  let k = 0
  while k < length(caps) - 1
    let cref = caps[k]
    alterparam cref = $&cref
    reset
    tran $&tstep $&tend

* pin crossings and levels
    meas tran cross_mid when v(zz_pin)=$&mid td=$&t1 $direction=1
    meas tran cross_lo  when v(zz_pin)=$&lo  td=$&t1 $direction=1
    meas tran cross_hi  when v(zz_pin)=$&hi  td=$&t1 $direction=1
    meas tran initial   find v(zz_pin) at=$&t1
    meas tran final     find v(zz_pin) at=$&tstop

    echo point/0/$&k/0/cross_mid_$&edge = $&cross_mid
    echo point/0/$&k/0/cross_lo_$&edge = $&cross_lo
    echo point/0/$&k/0/cross_hi_$&edge = $&cross_hi
    echo point/0/$&k/0/initial_$&edge = $&initial
    echo point/0/$&k/0/final_$&edge = $&final
    destroy all
    let k = k + 1
  end
  let edge = edge + 1
end
echo session/complete = 1
.endc
.end
