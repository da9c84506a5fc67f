* ---------------------------------------------------------------------------
* stress_block_no_stop.sp : a stimulus that sets no stop time
* ---------------------------------------------------------------------------

.param stress_limit = 50p

Va    a    0  0
Vb    b    0  0
Vc    c    0  0
Vss   vss  0  0
