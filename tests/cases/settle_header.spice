* ---------------------------------------------------------------------------
* settle_header.spice : supply and temperature of the stand-in runs
* ---------------------------------------------------------------------------

.param vdd=1.8
.temp 27
