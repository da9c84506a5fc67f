stress run case, no data written
* ---------------------------------------------------------------------------
* stress_run_no_data.sp : the pulse run without wrdata
* ---------------------------------------------------------------------------
Vpulse   a  0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Rload    a  0  1k
.control
tran 1e-11 9e-08 0 2e-11
.endc
.end
