* ---------------------------------------------------------------------------
* settle_missing.spice : a netlist without the block
* ---------------------------------------------------------------------------

* Only a four-channel block is defined, so the deck's ronmux8 is unknown.
.subckt ronmux4 in0 in1 in2 in3 out top sel0 sel1 en vref vdd vss
Rswitch0 in0 out 500
.ends ronmux4
