* ---------------------------------------------------------------------------
* standin_garbled.spice : a channel expression cut off mid-line
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Bswitch  in        out     i = v(in,out)/(400 + 200*v(in)
Rgate    gate      phase1  1k
Rtop     cb_top    vdd     1k
Rbottom  cb_bottom vss     1k
.ends ronmux_sw
