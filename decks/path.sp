* path.sp   ${design} path from ${start} ${start_edge} at ${corner}, vector ${vector}
* ---------------------------------------------------------------------
* One transient per deck. The start input ramps once from rail to rail,
* and every other input holds its level of the vector. The window is
* doubled and the transient rerun while a path node has not settled at
* its rail at the window's end, up to a fixed count of extensions.

* models
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* parameters
.param vdd     = ${vdd}
.param ramp    = ${ramp}
.param t1      = ${lead}

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* stimulus
${stimulus}

* cells
${cells}

* loads
${loads}

.control
set num_threads=1
set strict_errorhandling

* path nodes and their final levels. The vector ends in a spare entry,
* because ngspice cannot index a vector of length one.
set nodes = ( ${nodes} )
compose rises values ${rises}

* thresholds as shares of the swing, window and step counts
let vdd            = ${vdd}
let mid_rise       = ${output_rise}
let mid_fall       = ${output_fall}
let lo_rise        = ${lower_rise}
let hi_rise        = ${upper_rise}
let lo_fall        = ${lower_fall}
let hi_fall        = ${upper_fall}
let t1             = ${lead}
let ramp           = ${ramp}
let window         = ${window}
let tolerance      = ${tolerance}
let extensions     = ${extensions}
let points         = ${points_per_window}
let steps_per_edge = ${steps_per_edge}

* loop state. Vectors made before the first transient stay in the
* constant plot and are seen from every later one.
let extension = 0
let settled   = 0
let k         = 0
let tstop     = 0
let tend      = 0
let tstep     = 0
let edge_time = 0
let lo        = 0
let mid       = 0
let hi        = 0

* window, doubled until every node has settled. Each transient runs one
* lead time past the window, because a level found at the last time point
* can fall out of interval.
while 1
  let tstop = t1 + window
  let tend = tstop + t1
  let tstep = window/points
  tran $&tstep $&tend
  let settled = 1
  let k = 0
  foreach node $nodes
    meas tran final find v($node) at=$&tstop
    if abs(final - vdd*rises[k]) > tolerance*vdd
      let settled = 0
    end
    let k = k + 1
  end
  if settled = 1 | extension = extensions
    break
  end
  let window = 2*window
  let extension = extension + 1
end

* rerun when the fastest node edge holds too few steps. A failed
* measurement keeps the value set before it, so a missed level reads
* outside the window.
if settled = 1
  let edge_time = window
  let k = 0
  foreach node $nodes
    if rises[k] = 1
      set direction = rise
      let lo = lo_rise*vdd
      let hi = hi_rise*vdd
    else
      set direction = fall
      let lo = lo_fall*vdd
      let hi = hi_fall*vdd
    end
    let probe_lo = -1
    let probe_hi = 1
    meas tran probe_lo when v($node)=$&lo td=$&t1 $direction=1
    meas tran probe_hi when v($node)=$&hi td=$&t1 $direction=1
    if abs(probe_hi - probe_lo) < edge_time
      let edge_time = abs(probe_hi - probe_lo)
    end
    let k = k + 1
  end
  if edge_time < steps_per_edge*tstep
    let tstep = edge_time/steps_per_edge
    tran $&tstep $&tend
  end
end

* levels and crossings of every node
let k = 0
foreach node $nodes
  meas tran initial find v($node) at=$&t1
  meas tran final   find v($node) at=$&tstop
  echo point/$&k/0/0/initial = $&initial
  echo point/$&k/0/0/final = $&final
  if settled = 1
    if rises[k] = 1
      set direction = rise
      let mid = mid_rise*vdd
      let lo = lo_rise*vdd
      let hi = hi_rise*vdd
    else
      set direction = fall
      let mid = mid_fall*vdd
      let lo = lo_fall*vdd
      let hi = hi_fall*vdd
    end
    let cross_mid = -1
    let cross_lo = -1
    let cross_hi = -1
    meas tran cross_mid when v($node)=$&mid td=$&t1 $direction=1
    meas tran cross_lo  when v($node)=$&lo  td=$&t1 $direction=1
    meas tran cross_hi  when v($node)=$&hi  td=$&t1 $direction=1
    echo point/$&k/0/0/cross_mid = $&cross_mid
    echo point/$&k/0/0/cross_lo = $&cross_lo
    echo point/$&k/0/0/cross_hi = $&cross_hi
  end
  let k = k + 1
end
echo session/t1 = $&t1
echo session/ramp = $&ramp
echo session/tstop = $&tstop
echo session/tstep = $&tstep
echo session/extension = $&extension
echo session/complete = 1
.endc
.end
