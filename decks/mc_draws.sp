* mc_draws.sp   Section parameters as drawn under ${section}, seed ${seed}
* ---------------------------------------------------------------------
* Each parameter drives a source of its own, so the operating point of
* each sample prints the values that ngspice drew for it.

* models
.lib ${models} ${section}
.temp ${temp}

* parameters as sources
${sources}

.control
set num_threads=1

let stride = ${stride}
let seed   = ${seed}
let sample = ${first}
while sample <= ${last}
  let start = stride*seed + sample
  setseed $&start
  mc_source
  op
${echoes}
  destroy all
  let sample = sample + 1
end
echo session/complete = 1
.endc
.end
