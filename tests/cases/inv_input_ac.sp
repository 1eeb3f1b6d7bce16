* inv_input_ac.sp   sg13g2_inv_1 input capacitance by AC small signal
* ---------------------------------------------------------------------
* Second method for the charge-over-swing capacitance of pin A. The
* input is biased at each rail in turn and driven by a 1 mV AC source.

* models
.lib ${models} mos_tt
.include ${netlist}
.temp 25

* parameters
.param vdd  = 1.2
.param bias = 0

* supplies
Vzz_vdd    zz_vdd   0   {vdd}
Vzz_vss    zz_vss   0   0

* stimulus
Vzz_in0    zz_in0   0   dc {bias*vdd} ac 1m

* cell
Xzz_dut    zz_out zz_in0 zz_vdd zz_vss    sg13g2_inv_1

* load
Czz_load   zz_out   0   1f

.control
set num_threads=1
set strict_errorhandling
foreach level 0 1
  alterparam bias = $$level
  reset
  ac lin 1 1meg 1meg
  let capacitance = abs(imag(i(Vzz_in0)))/(2*pi*1e6*1e-3)
  echo ac/$$level = $$&capacitance
  destroy all
end
.endc
.end
