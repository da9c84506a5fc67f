stress run case, stops before the stop time
* ---------------------------------------------------------------------------
* stress_run_short.sp : the same pulse, run to 10 ns only
* ---------------------------------------------------------------------------
Vpulse   a  0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Rload    a  0  1k
.control
set wr_singlescale
set wr_vecnames
tran 1e-11 1e-08 0 2e-11
let pulse_vgs = v(a)
wrdata stress.data pulse_vgs
.endc
.end
