* ---------------------------------------------------------------------------
* moscap_unknown.spice : an instance of a subcircuit the netlist lacks
* ---------------------------------------------------------------------------

.subckt moscap_unknown vref vss
Xdecap vref vss ronmux_decap
.ends moscap_unknown
