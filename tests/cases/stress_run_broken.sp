stress run case, a deck ngspice cannot read
* ---------------------------------------------------------------------------
* stress_run_broken.sp : a resistor with no value
* ---------------------------------------------------------------------------
Vpulse   a  0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Rload    a  0  noresistance
.control
set wr_singlescale
set wr_vecnames
tran 1e-11 9e-08 0 2e-11
let pulse_vgs = v(a)
wrdata stress.data pulse_vgs
.endc
.end
