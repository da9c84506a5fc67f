* ---------------------------------------------------------------------------
* standin_ageing.spice : channel resistance growing over time
* ---------------------------------------------------------------------------

* Resistance 500 ohm, growing by 10 ohm/us from time zero. The boost falls
* by 20 mV/us.

* The channel conducts in proportion to phase 1, and its gate follows the
* top plate of C_B while phase 1 is high. The bottom plate is tied to in.
* Roff keeps out on a DC path while the channel is off.
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Bswitch  in        out  i = v(in,out)*v(phase1)/v(vdd)/(500 + 1e7*time)
Roff     in        out  1G
Bboost   cb_top    vss  v = v(vdd) + v(in) - 20000*time
Bgate    gate      vss  v = v(phase1)/v(vdd)*v(cb_top)
Rbottom  cb_bottom in   1k
.ends ronmux_sw
