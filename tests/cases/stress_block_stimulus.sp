* ---------------------------------------------------------------------------
* stress_block_stimulus.sp : known pair voltages for the block reduction
* ---------------------------------------------------------------------------
* vgs = b is 2.1 V for 1.01 ns, held 2.1 V by hand.
* vds = a is a triangle to 2.4 V, rising in 1 ns and falling in 2 ns, held
* 1.6 V by hand, then a swing to -1 V and to 1.5 V.

.param stress_stop  = 20n
.param stress_limit = 50p

Va    a    0  pwl(0 0  5n 0  6n 2.4  8n 0  10n -1  12n 1.5  14n 0)
Vb    b    0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Vc    c    0  0
Vss   vss  0  0
