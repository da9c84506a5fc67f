* ---------------------------------------------------------------------------
* ron_falling.spice : channel resistance falling with channel and input
* ---------------------------------------------------------------------------

* Channel k conducts in proportion to en and to its address, decoded from
* sel0 to sel2 as fractions of vdd. Roff keeps out on a DC path.
* Resistance 800 ohm - 20 ohm per channel number - 200 ohm/V * vin.

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bon0     on0  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*(1 - v(sel1)/v(vdd))*(1 - v(sel2)/v(vdd))
Bon1     on1  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*(1 - v(sel1)/v(vdd))*(1 - v(sel2)/v(vdd))
Bon2     on2  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*v(sel1)/v(vdd)*(1 - v(sel2)/v(vdd))
Bon3     on3  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*v(sel1)/v(vdd)*(1 - v(sel2)/v(vdd))
Bon4     on4  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*(1 - v(sel1)/v(vdd))*v(sel2)/v(vdd)
Bon5     on5  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*(1 - v(sel1)/v(vdd))*v(sel2)/v(vdd)
Bon6     on6  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*v(sel1)/v(vdd)*v(sel2)/v(vdd)
Bon7     on7  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*v(sel1)/v(vdd)*v(sel2)/v(vdd)
Bswitch0 in0  out  i = v(in0,out)*v(on0)/(800 - 200*v(in0))
Bswitch1 in1  out  i = v(in1,out)*v(on1)/(780 - 200*v(in1))
Bswitch2 in2  out  i = v(in2,out)*v(on2)/(760 - 200*v(in2))
Bswitch3 in3  out  i = v(in3,out)*v(on3)/(740 - 200*v(in3))
Bswitch4 in4  out  i = v(in4,out)*v(on4)/(720 - 200*v(in4))
Bswitch5 in5  out  i = v(in5,out)*v(on5)/(700 - 200*v(in5))
Bswitch6 in6  out  i = v(in6,out)*v(on6)/(680 - 200*v(in6))
Bswitch7 in7  out  i = v(in7,out)*v(on7)/(660 - 200*v(in7))
Roff     out  vss  1G
.ends ronmux8
