* ---------------------------------------------------------------------------
* stress_block_loop.spice : a subcircuit that instantiates itself
* ---------------------------------------------------------------------------

.subckt blk a b vss
XN a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xagain b a vss blk
.ends blk
