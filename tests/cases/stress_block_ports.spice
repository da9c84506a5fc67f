* ---------------------------------------------------------------------------
* stress_block_ports.spice : an instance with a node too few
* ---------------------------------------------------------------------------

.subckt leaf in out g vdd vss
XN in g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf

.subckt blk a out sel vdd vss
Xone a out sel vdd leaf
.ends blk
