* ---------------------------------------------------------------------------
* standin_off_rising.spice : off coupling and leakage rising with the input
* ---------------------------------------------------------------------------

* Conductance 1 uS and capacitance 10 fF at 0 V in, both growing by the
* same share per volt of input.
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Bleak    in        out     i = v(in,out)*1u*(1 + v(in))
Ccouple  in        out     c = '10f*(1 + v(in))'
Rgate    gate      phase1  1k
Rtop     cb_top    vdd     1k
Rbottom  cb_bottom vss     1k
.ends ronmux_sw
