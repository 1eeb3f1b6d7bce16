* after_disable.sp   sg13g2_ebufn_2 enable after a disable and a pull to 0 V, typ_1p20V_25C
* ---------------------------------------------------------------------
* TE_B rises with A high, a 4.87 kOhm pull takes the floating Z to 0 V
* and lets go, and TE_B falls over 4.18 ns (2.5074 ns from 20 to 80 %)
* with 6.718 fF on Z. The sequence is that of signoff's arcs deck.

* models
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

* supplies
Vvdd   vdd   0   1.2
Vvss   vss   0   0

* stimulus
Va     a     0   1.2
Vte    te    0   pwl(0 0 1.9583333e-09 0 2.0416667e-09 1.2 6.0895e-09 1.2 1.02685e-08 0)
Vp     p     0   pwl(0 0 2.4312e-09 0 2.4624e-09 0.000205524077 3.9288e-09 0.000205524077 3.96e-09 0)

* cell, load and pull
X1     z a te vdd vss   sg13g2_ebufn_2
C1     z     0   6.71813f
B1     z     0   i=v(p)*v(z)

.control
set num_threads=1
tran 5p 14n
meas tran net2 find v(x1.net2) at=6.08n
meas tran tz when v(z)=0.6 rise=1
let delay = tz - 8.179e-9
echo after_disable net2 = $&net2
echo after_disable delay = $&delay
.endc
.end
