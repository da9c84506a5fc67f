* ---------------------------------------------------------------------------
* powerup_ageing.spice : resistance growing with time
* ---------------------------------------------------------------------------

* Channel 3 conducts in proportion to en and to its address, decoded from
* sel0 to sel2 as fractions of vdd. Roff keeps out on a DC path. The stand-in
* of C_B charges at a fixed rate while en is below half of vdd, and the
* channel takes its second resistance once C_B is within 1 % of vdd. The
* gate sits 0.5 V above the input, plus the charge of C_B.
* C_B charges in 5 ns; 100 kohm and 300 ohm, each growing by 0.1 % per ns.

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bon3     on3   vss  v = v(en)*v(sel0)*v(sel1)*(max(v(vdd), 1m) - v(sel2))/max(v(vdd), 1m)**4
Xswitch3 in3   out  on3  en  vdd  vss  powerup_switch
Roff     out   vss  1G
.ends ronmux8

.subckt powerup_switch in out on en vdd vss
Ccb      cb    vss  1p
Rcb      cb    vss  1T
Bcharge  vss   cb   i = v(en) < 0.5*v(vdd) ? min(1p*v(vdd)/5n, 0.1*(v(vdd) - v(cb))) : 0
Bgate    gate  vss  v = v(in) + 0.5 + v(cb)
Bswitch  in    out  i = v(in,out)*v(on)/(v(cb) > 0.99*v(vdd) ? 300*(1 + 1e6*time) : 1e5*(1 + 1e6*time))
.ends powerup_switch
