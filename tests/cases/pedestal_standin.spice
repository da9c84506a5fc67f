* ---------------------------------------------------------------------------
* pedestal_standin.spice : behavioural block with known pedestals
* ---------------------------------------------------------------------------

* Each channel is a conductance of 10 mS times its on fraction, the product
* of en and its address lines as fractions of vdd. A kick node of each
* channel couples to out through 10 fF and sits at kick volts while the
* channel is addressed and late is high. late is en through 1 kohm and
* 1.4427 pF, squared up at half of vdd, so it crosses 1 ns after en; the
* kick falls after the channel has opened and moves out by
* -kick * 10 fF / 1.08 pF, the 1 pF capacitor and eight kick capacitors.
* The kicks give pedestals of -1.00, 2.00, -3.00, 0.50, -4.00, 5.01, -0.25
* and 1.25 mV on channels 0 to 7. The NMOS gate of a channel is 2.5 V and
* its phase1_b 0 V while it is on.

.subckt pedestal_switch a0 a1 a2 en late in out phase1_b vdd vss kick=0
Baddress address vss v = v(a0)*v(a1)*v(a2)/(v(vdd)*v(vdd)*v(vdd))
Bon      on      vss v = v(address)*v(en)/v(vdd)
Bgate    gate    vss v = 2.5*v(on)
Bphase   phase1_b vss v = v(vdd)*(1 - v(on))
Bswitch  in      out i = (v(in) - v(out))*v(on)*10m
Bkick    kick    vss v = kick*v(address)*v(late)/v(vdd)
Ckick    kick    out 10f
.ends pedestal_switch

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bline0 s0_b vss v = v(vdd) - v(sel0)
Bline1 s1_b vss v = v(vdd) - v(sel1)
Bline2 s2_b vss v = v(vdd) - v(sel2)
Rdelay en delay 1k
Cdelay delay vss 1.4427p
Blate  late vss v = v(vdd)*(1 + tanh(50*(v(delay) - v(vdd)/2)))/2
Xswitch0 s0_b s1_b s2_b en late in0 out phase1_b_0 vdd vss pedestal_switch kick=0.108
Xswitch1 sel0 s1_b s2_b en late in1 out phase1_b_1 vdd vss pedestal_switch kick=-0.216
Xswitch2 s0_b sel1 s2_b en late in2 out phase1_b_2 vdd vss pedestal_switch kick=0.324
Xswitch3 sel0 sel1 s2_b en late in3 out phase1_b_3 vdd vss pedestal_switch kick=-0.054
Xswitch4 s0_b s1_b sel2 en late in4 out phase1_b_4 vdd vss pedestal_switch kick=0.432
Xswitch5 sel0 s1_b sel2 en late in5 out phase1_b_5 vdd vss pedestal_switch kick=-0.54108
Xswitch6 s0_b sel1 sel2 en late in6 out phase1_b_6 vdd vss pedestal_switch kick=0.027
Xswitch7 sel0 sel1 sel2 en late in7 out phase1_b_7 vdd vss pedestal_switch kick=-0.135
Cmim   top out 1p
Rhold  out top 1T
.ends ronmux8
