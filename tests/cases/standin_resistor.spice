* ---------------------------------------------------------------------------
* standin_resistor.spice : fixed 500 ohm channel for the bench tests
* ---------------------------------------------------------------------------

* The gate and the plates of C_B are tied through resistors, so that they
* sit at phase 1, vdd and vss.
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Rswitch  in        out     500
Rgate    gate      phase1  1k
Rtop     cb_top    vdd     1k
Rbottom  cb_bottom vss     1k
.ends ronmux_sw
