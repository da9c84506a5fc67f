sw_op case: a control block that is not closed
* ---------------------------------------------------------------------------
* sw_op_stimulus_no_endc.sp : control block without .endc
* ---------------------------------------------------------------------------
Vin  source 0 0.1
.control
tran 1n 10n
.end
