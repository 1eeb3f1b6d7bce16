* chain.sp   Cell chains under local mismatch
* ---------------------------------------------------------------------
.lib cornerMOSlv.lib ${section}
.include sg13g2_stdcell.spice
.temp ${temp}
.option noinit

* ---------------------------------------------------------------------
* Supply and input ramp
* ---------------------------------------------------------------------
vdd    zz_vdd   0   ${vdd}
vin    zz_in    0   pwl(0 0  ${t_rise0} 0  ${t_rise1} ${vdd}  ${t_fall0} ${vdd}  ${t_fall1} 0)

* ---------------------------------------------------------------------
* Chains of ${cell}
* ---------------------------------------------------------------------
${chains}

* ---------------------------------------------------------------------
* Crossing times at half supply
* ---------------------------------------------------------------------
${measures}

.control
set num_threads=1

* "set rndseed" gives no repeatable draws in ngspice 45, so the seed is
* given with setseed and the circuit read again before the first sample.
setseed ${seed}
mc_source

let sample = 0
while sample < ${samples}
  tran ${t_step} ${t_stop} 0 ${t_max}
  echo "zz_sample = $$&sample"
  setplot const
  destroy all
  let sample = sample + 1
  mc_source
end
.endc
.end
