* ---------------------------------------------------------------------------
* standin_past_limit.spice : fixed channel 5 ohm above the ron limit
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Rswitch  in        out     1005
Rgate    gate      phase1  1k
Rtop     cb_top    vdd     1k
Rbottom  cb_bottom vss     1k
.ends ronmux_sw
