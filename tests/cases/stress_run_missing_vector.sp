stress run case, a vector of a node that does not exist
* ---------------------------------------------------------------------------
* stress_run_missing_vector.sp : one let names a node outside the circuit
* ---------------------------------------------------------------------------
Vpulse   a  0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Rload    a  0  1k
.control
set wr_singlescale
set wr_vecnames
tran 1e-11 9e-08 0 2e-11
let pulse_vgs = v(a)
let ghost_vgs = v("xdut.ghost")
wrdata stress.data pulse_vgs ghost_vgs
.endc
.end
