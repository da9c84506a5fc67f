* ---------------------------------------------------------------------------
* standin_coupling.spice : 10 fF in parallel with 1 Mohm
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Ccouple  in        out     10f
Rleak    in        out     1Meg
Rgate    gate      phase1  1k
Rtop     cb_top    vdd     1k
Rbottom  cb_bottom vss     1k
.ends ronmux_sw
