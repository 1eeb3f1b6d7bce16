* no_temp.sp   A deck that forgets its temperature
* ---------------------------------------------------------------------
.lib ${models} ${section}
.include ${netlist}
Vzz_vdd    zz_vdd   0   ${vdd}
.end
