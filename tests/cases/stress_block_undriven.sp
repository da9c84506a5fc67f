* ---------------------------------------------------------------------------
* stress_block_undriven.sp : a stimulus that leaves port c open
* ---------------------------------------------------------------------------

.param stress_stop  = 20n
.param stress_limit = 50p

Va    a    0  0
Vb    b    0  0
Vss   vss  0  0
