* ---------------------------------------------------------------------------
* standin_falling.spice : channel resistance falling with the input
* ---------------------------------------------------------------------------

* Resistance 800 ohm - 200 ohm/V * vin, growing by 5 ohm/us per volt below
* 1.8 V. The boost falls by 20 mV/us per volt below 1.8 V.

* The channel conducts in proportion to phase 1, and its gate follows the
* top plate of C_B while phase 1 is high. The bottom plate is tied to in.
* Roff keeps out on a DC path while the channel is off.
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Bswitch  in        out  i = v(in,out)*v(phase1)/v(vdd)/(800 - 200*v(in) + 5e6*(1.8 - v(in))*time)
Roff     in        out  1G
Bboost   cb_top    vss  v = v(vdd) + v(in) - 20000*(1.8 - v(in))*time
Bgate    gate      vss  v = v(phase1)/v(vdd)*v(cb_top)
Rbottom  cb_bottom in   1k
.ends ronmux_sw
