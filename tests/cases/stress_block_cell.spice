* ---------------------------------------------------------------------------
* stress_block_cell.spice : a block of one device, with a stand-in model
* ---------------------------------------------------------------------------

* The device is a 1 Gohm resistor from drain to source, so that ngspice runs
* without the kit. Its pairs are vgs = b - c, vgd = b - a and vds = a - c.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Rleak d s 1g
.ends

.subckt blk a b c vss
X1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends blk
