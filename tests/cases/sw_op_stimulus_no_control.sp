sw_op case: a bench without a control block
* ---------------------------------------------------------------------------
* sw_op_stimulus_no_control.sp : circuit cards only
* ---------------------------------------------------------------------------
Vin  source 0 0.1
.end
