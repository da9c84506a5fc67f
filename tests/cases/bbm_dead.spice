* ---------------------------------------------------------------------------
* bbm_dead.spice : behavioural block whose channel 5 never turns on
* ---------------------------------------------------------------------------

* The gate of a channel is vdd*(2*x - 1), x being the lowest of en and
* its address lines as a fraction of vdd. out sits at 0.1 V, so the
* channel counts as on above a gate of 0.4 V, where x is 0.611. A line
* that changes over a 100 ps edge turns the old channel off 38.9 ps into
* the edge and the new one on 61.1 ps into it: every gap is 22.2 ps and
* every turn-on 11.1 ps after the middle of the edge. The gate is linear
* in time between the corners of the edge, where ngspice has its time
* points, so the crossings are exact. phase1_b sits at twice vdd, so that
* the PMOS drive stays below the NMOS drive and the larger of the two has
* no corner of its own.
* Channel 5 has its first address line on vss.

.subckt bbm_switch a0 a1 a2 en vdd vss
Blow low vss v = min(min(v(a0), v(a1)), min(v(a2), v(en)))/v(vdd)
Bgate gate vss v = v(vdd)*(2*v(low) - 1)
Rlow low vss 1meg
Rgate gate vss 1meg
.ends bbm_switch

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bline0 s0_b vss v = v(vdd) - v(sel0)
Bline1 s1_b vss v = v(vdd) - v(sel1)
Bline2 s2_b vss v = v(vdd) - v(sel2)
Xswitch0 s0_b s1_b s2_b en vdd vss bbm_switch
Xswitch1 sel0 s1_b s2_b en vdd vss bbm_switch
Xswitch2 s0_b sel1 s2_b en vdd vss bbm_switch
Xswitch3 sel0 sel1 s2_b en vdd vss bbm_switch
Xswitch4 s0_b s1_b sel2 en vdd vss bbm_switch
Xswitch5 vss s1_b sel2 en vdd vss bbm_switch
Xswitch6 s0_b sel1 sel2 en vdd vss bbm_switch
Xswitch7 sel0 sel1 sel2 en vdd vss bbm_switch
Bphase0 phase1_b_0 vss v = 2*v(vdd)
Bphase1 phase1_b_1 vss v = 2*v(vdd)
Bphase2 phase1_b_2 vss v = 2*v(vdd)
Bphase3 phase1_b_3 vss v = 2*v(vdd)
Bphase4 phase1_b_4 vss v = 2*v(vdd)
Bphase5 phase1_b_5 vss v = 2*v(vdd)
Bphase6 phase1_b_6 vss v = 2*v(vdd)
Bphase7 phase1_b_7 vss v = 2*v(vdd)
Rout out vss 1G
.ends ronmux8
