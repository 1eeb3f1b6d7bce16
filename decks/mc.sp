* mc.sp   Arcs at the Monte Carlo point under ${section}, seed ${seed}
* ---------------------------------------------------------------------
* Every arc is an instance of its own, driven by its own ramp, and one
* transient per sample holds them all. Each input rises at t1 and falls
* at t2. ngspice draws the section's values again at each mc_source, from
* the stream that setseed starts, in the order of the instances.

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

* instances, load and stimulus
${instances}

.control
set num_threads=1

let stride = ${stride}
let seed   = ${seed}
let sample = ${first}
while sample <= ${last}
  let start = stride*seed + sample
  setseed $&start
  mc_source
  tran ${step} ${tend} 0 ${max_step}

* delays and output levels, by instance and input edge
${measures}
  destroy all
  let sample = sample + 1
end
echo session/complete = 1
.endc
.end
