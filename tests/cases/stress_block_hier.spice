* ---------------------------------------------------------------------------
* stress_block_hier.spice : a block of two leaves and a device of its own
* ---------------------------------------------------------------------------

* The second leaf takes a parameter, which the reader passes over.
.subckt leaf in out g vdd vss
XN in g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP in gb out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI gb g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 gb vss 1f
.ends leaf

.subckt blk a b out sel vdd vss
Xone a out sel vdd vss leaf
Xtwo b out selb vdd vss leaf params: w=2
XINV selb sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends blk
