* ---------------------------------------------------------------------------
* bottom_plate_garbled.spice : a capacitor with a value that is no number
* ---------------------------------------------------------------------------

.subckt array top bottom vss
C0 bottom vss twenty
.ends
