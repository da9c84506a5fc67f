* ---------------------------------------------------------------------------
* ronmux_sw.spice : bootstrapped channel switch, hand-written
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss

* transmission gate
XMN       in          gate         out        vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 nf=2
XMP       in          phase1_b     out        vdd    sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15 nf=2

* bootstrap capacitor, top plate first
XCB       cb_top      cb_bottom                      sky130_fd_pr__cap_mim_m3_1   w=7.25 l=11

* bottom plate to vss while off, to the input in phase 2
XRESET    cb_bottom   phase2_b     vss        vss    sky130_fd_pr__nfet_01v8      w=1.5  l=0.15
XBOTTOM   in          phase2       cb_bottom  vss    sky130_fd_pr__nfet_01v8_lvt  w=2.0  l=0.15

* top plate precharge and boost switch, in the boosted well
XPRE      vdd         gate         cb_top     cb_top sky130_fd_pr__pfet_01v8      w=0.84 l=0.5  nf=2
XBOOST    gate        boost_drive  cb_top     cb_top sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=2

* boost switch drive
XUP       boost_drive phase1       vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15
XDN       boost_drive phase1       cb_bottom  vss    sky130_fd_pr__nfet_01v8      w=1.5  l=0.3 

* gate pull-down through a cascode, which keeps the boosted gate off the thin pull-down
XCAS      gate        vdd          cascode    vss    sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  nf=2
XPD       cascode     phase1_b     vss        vss    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15

* end dummies, source and drain on one net and the gate tied off
XDUMMY1   in          vss          in         vss    sky130_fd_pr__nfet_01v8      w=2.0  l=0.15
XDUMMY2   in          vss          in         vss    sky130_fd_pr__nfet_01v8      w=2.0  l=0.15
XDUMMY3   cb_bottom   vss          cb_bottom  vss    sky130_fd_pr__nfet_01v8_lvt  w=2.0  l=0.15
XDUMMY4   boost_drive vss          boost_drive vss   sky130_fd_pr__nfet_01v8      w=1.5  l=0.15
XDUMMY5   in          vdd          in         vdd    sky130_fd_pr__pfet_01v8_hvt  w=6    l=0.15
XDUMMY6   in          vdd          in         vdd    sky130_fd_pr__pfet_01v8_hvt  w=6    l=0.15
XDUMMY7   boost_drive vdd          boost_drive vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15
XDUMMY8   gate        cb_top       gate       cb_top sky130_fd_pr__pfet_01v8      w=1    l=0.15
XDUMMY9   gate        cb_top       gate       cb_top sky130_fd_pr__pfet_01v8      w=1    l=0.15
XDUMMY10  cascode     vss          cascode    vss    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15

.ends
