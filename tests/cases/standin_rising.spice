* ---------------------------------------------------------------------------
* standin_rising.spice : channel resistance rising with the input
* ---------------------------------------------------------------------------

* Resistance 400 ohm + 200 ohm/V * vin, growing by 5 ohm/us per volt of
* input. The boost falls by 20 mV/us per volt of input.

* The channel conducts in proportion to phase 1, and its gate follows the
* top plate of C_B while phase 1 is high. The bottom plate is tied to in.
* Roff keeps out on a DC path while the channel is off.
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Bswitch  in        out  i = v(in,out)*v(phase1)/v(vdd)/(400 + 200*v(in) + 5e6*v(in)*time)
Roff     in        out  1G
Bboost   cb_top    vss  v = v(vdd) + v(in) - 20000*v(in)*time
Bgate    gate      vss  v = v(phase1)/v(vdd)*v(cb_top)
Rbottom  cb_bottom in   1k
.ends ronmux_sw
