* ---------------------------------------------------------------------------
* settle_garbled.spice : a block netlist cut off inside a card
* ---------------------------------------------------------------------------

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bswitch0 in0 out i = v(in0,out)*(v(en)/v(vdd)/(500
.ends ronmux8
