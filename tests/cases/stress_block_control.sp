* ---------------------------------------------------------------------------
* stress_block_control.sp : a stimulus with a control block of its own
* ---------------------------------------------------------------------------

.param stress_stop  = 20n
.param stress_limit = 50p

Va    a    0  0
Vb    b    0  0
Vc    c    0  0
Vss   vss  0  0
.control
tran 1n 20n
.endc
