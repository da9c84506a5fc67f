* ---------------------------------------------------------------------------
* stress_block_below.sp : later pairs of the block below a held value
* ---------------------------------------------------------------------------
* vgs = b is 2.1 V for 1.01 ns, held 2.1 V by hand. a sits at 0.5 V, so
* vgd = b - a peaks at 1.6 V and vds = a at 0.5 V, both below 2.1 V.

.param stress_stop  = 20n
.param stress_limit = 50p

Va    a    0  0.5
Vb    b    0  pwl(0 0  1n 0  1.1n 2.1  2.11n 2.1  2.21n 0)
Vc    c    0  0
Vss   vss  0  0
