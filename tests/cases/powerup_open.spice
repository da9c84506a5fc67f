* ---------------------------------------------------------------------------
* powerup_open.spice : a block whose out conducts nowhere
* ---------------------------------------------------------------------------

* The gate node is there, but nothing joins out to any other net, so the
* two copies of the bench draw the same current.

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Xswitch3 in3   out  powerup_switch
.ends ronmux8

.subckt powerup_switch in out
Bgate    gate  0    v = v(in) + 0.5
.ends powerup_switch
