* operating_point.sp   sg13g2_ebufn_2 enable from Z held at 0 V by .ic, typ_1p20V_25C
* ---------------------------------------------------------------------
* As decks/enable.sp: Z is held at 0 V on the operating point only,
* and TE_B falls over 4.18 ns (2.5074 ns from 20 to 80 %) with A high
* and 6.718 fF on Z.

* models
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

* supplies
Vvdd   vdd   0   1.2
Vvss   vss   0   0

* stimulus
Va     a     0   1.2
Vte    te    0   pwl(0 1.2 6.0895e-09 1.2 1.02685e-08 0)

* cell and load
X1     z a te vdd vss   sg13g2_ebufn_2
C1     z     0   6.71813f
.ic v(z) = 0

.control
set num_threads=1
tran 5p 14n
meas tran net2 find v(x1.net2) at=6.08n
meas tran tz when v(z)=0.6 rise=1
let delay = tz - 8.179e-9
echo operating_point net2 = $&net2
echo operating_point delay = $&delay
.endc
.end
