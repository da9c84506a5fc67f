* ---------------------------------------------------------------------------
* moscap_classes.spice : a capacitor, three kinds of dummy and a switch
* ---------------------------------------------------------------------------

.subckt moscap_classes in0 out vref phase1 phase1_b vdd vss
X0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
X1 in0 vss in0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 in0 vdd in0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
X3 out phase1_b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 well well well well sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 in0 phase1 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends moscap_classes
