stress run case, a pulse to the stop time
* ---------------------------------------------------------------------------
* stress_run_full.sp : 2.1 V held 1.01 ns, run to 90 ns
* ---------------------------------------------------------------------------
Vpulse   a  0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Rload    a  0  1k
.control
set wr_singlescale
set wr_vecnames
tran 1e-11 9e-08 0 2e-11
let pulse_vgs = v(a)
let pulse_vds = -0.5 * v(a)
wrdata stress.data pulse_vgs pulse_vds
.endc
.end
