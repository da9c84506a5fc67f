* sw_op case: a stand-in that ngspice cannot expand
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Rin   in    mid  300
Rout  mid   out  200
Rgate gate  mid  600
Xhide mid   vss  undefined_cell
.ends ronmux_sw
