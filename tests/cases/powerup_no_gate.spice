* ---------------------------------------------------------------------------
* powerup_no_gate.spice : a channel without a gate node
* ---------------------------------------------------------------------------

* Channel 3 is a plain 500 ohm resistor inside xswitch3, so the bench finds
* no xswitch3.gate to read.

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Xswitch3 in3   out  powerup_switch
Roff     out   vss  1G
.ends ronmux8

.subckt powerup_switch in out
Rswitch  in    out  500
.ends powerup_switch
