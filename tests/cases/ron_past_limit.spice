* ---------------------------------------------------------------------------
* ron_past_limit.spice : one channel just past the ron limit
* ---------------------------------------------------------------------------

* Channel k conducts in proportion to en and to its address, decoded from
* sel0 to sel2 as fractions of vdd. Roff keeps out on a DC path.
* Channel 6 is 1005 ohm, the others 500 ohm.

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bon0     on0  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*(1 - v(sel1)/v(vdd))*(1 - v(sel2)/v(vdd))
Bon1     on1  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*(1 - v(sel1)/v(vdd))*(1 - v(sel2)/v(vdd))
Bon2     on2  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*v(sel1)/v(vdd)*(1 - v(sel2)/v(vdd))
Bon3     on3  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*v(sel1)/v(vdd)*(1 - v(sel2)/v(vdd))
Bon4     on4  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*(1 - v(sel1)/v(vdd))*v(sel2)/v(vdd)
Bon5     on5  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*(1 - v(sel1)/v(vdd))*v(sel2)/v(vdd)
Bon6     on6  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*v(sel1)/v(vdd)*v(sel2)/v(vdd)
Bon7     on7  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*v(sel1)/v(vdd)*v(sel2)/v(vdd)
Bswitch0 in0  out  i = v(in0,out)*v(on0)/(500)
Bswitch1 in1  out  i = v(in1,out)*v(on1)/(500)
Bswitch2 in2  out  i = v(in2,out)*v(on2)/(500)
Bswitch3 in3  out  i = v(in3,out)*v(on3)/(500)
Bswitch4 in4  out  i = v(in4,out)*v(on4)/(500)
Bswitch5 in5  out  i = v(in5,out)*v(on5)/(500)
Bswitch6 in6  out  i = v(in6,out)*v(on6)/(1005)
Bswitch7 in7  out  i = v(in7,out)*v(on7)/(500)
Roff     out  vss  1G
.ends ronmux8
