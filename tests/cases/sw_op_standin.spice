* sw_op case: resistors in place of the switch, with a gate node
* With gate floating the path is Rin + Rout = 500 ohm. With gate held by a
* source it is Rout + Rin || Rgate = 200 + 300 * 600 / 900 = 400 ohm.
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Rin   in    mid  300
Rout  mid   out  200
Rgate gate  mid  600
.ends ronmux_sw
