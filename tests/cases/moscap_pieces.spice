* ---------------------------------------------------------------------------
* moscap_pieces.spice : capacitors on pieces of extracted nets, "rc" form
* ---------------------------------------------------------------------------

* X0 has its drain and source on two pieces of vss; X1 is a pfet capacitor
* on vdd, whose drive ngspice gives as source-gate.
.subckt moscap_pieces vref vdd vss
X0 vss__label2xt1 vref__label0xt0 vss__label2xt2 vss__label2xt0 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1 vdd__label1xt1 vref__label0xt1 vdd__label1xt1 vdd__label1xt0 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=2
Rw0 vref vref__label0xt0 42.1
Rw1 vref vref__label0xt1 37.5
Rw2 vss vss__label2xt0 3.2
Rw3 vss vss__label2xt1 18.6
Rw4 vss__label2xt1 vss__label2xt2 25.4
Rw5 vdd vdd__label1xt0 4.7
Rw6 vdd__label1xt0 vdd__label1xt1 21.3
Cw0 vref__label0xt0 vss 1.83e-15
Cw1 vref__label0xt1 vdd 1.21e-15
.ends moscap_pieces
