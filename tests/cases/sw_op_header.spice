* sw_op case: header of a run without a kit
.temp 27
.param vdd=1.8
