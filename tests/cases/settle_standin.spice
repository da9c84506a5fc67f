* ---------------------------------------------------------------------------
* settle_standin.spice : behavioural block with known settling
* ---------------------------------------------------------------------------

* Channel k conducts through r, 500 ohm, from its decode of sel0 to sel2
* and en, taken as fractions of vdd. It opens as soon as its decode falls and
* closes when its phase2 line rises. The phase lines are the decode through
* RC filters of 1.4427 and 2.8854 ns, squared off at half of vdd, so they
* rise RC * ln(2) = 1.0 and 2.0 ns after the middle of a select or enable
* edge. out has 1 pF to top and nothing else, so the ac point reads 1 pF.
* The 1 fF on each phase line makes ngspice place its time points along the
* rise, which it would step over with nothing to charge.
*
* Through the 1 kohm source each step settles with a time constant of
* 1.5 kohm * 1 pF = 1.5 ns, and into 0.1 % 1.5 ns * ln(1000) = 10.36 ns after
* phase 2 rises: 12.36 ns after the edge at every event.

.subckt settle_channel in out d phase1 phase2 vdd vss r=500
Rd1    d      n1   1.4427k
Cd1    n1     vss  1p
Rd2    d      n2   2.8854k
Cd2    n2     vss  1p
Bp1    phase1 vss  v = v(vdd)/2*(1 + tanh(200*(v(n1) - 0.5)))
Bp2    phase2 vss  v = v(vdd)/2*(1 + tanh(200*(v(n2) - 0.5)))
Cp1    phase1 vss  1f
Cp2    phase2 vss  1f
Bsw    in     out  i = v(in,out)*min(v(d), v(phase2)/v(vdd))/r
.ends settle_channel

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
Bdecode0  d0  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*(1 - v(sel1)/v(vdd))*(1 - v(sel2)/v(vdd))
Bdecode1  d1  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*(1 - v(sel1)/v(vdd))*(1 - v(sel2)/v(vdd))
Bdecode2  d2  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*v(sel1)/v(vdd)*(1 - v(sel2)/v(vdd))
Bdecode3  d3  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*v(sel1)/v(vdd)*(1 - v(sel2)/v(vdd))
Bdecode4  d4  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*(1 - v(sel1)/v(vdd))*v(sel2)/v(vdd)
Bdecode5  d5  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*(1 - v(sel1)/v(vdd))*v(sel2)/v(vdd)
Bdecode6  d6  vss  v = v(en)/v(vdd)*(1 - v(sel0)/v(vdd))*v(sel1)/v(vdd)*v(sel2)/v(vdd)
Bdecode7  d7  vss  v = v(en)/v(vdd)*v(sel0)/v(vdd)*v(sel1)/v(vdd)*v(sel2)/v(vdd)
Xchannel0 in0 out d0 phase1_0 phase2_0 vdd vss settle_channel r=500
Xchannel1 in1 out d1 phase1_1 phase2_1 vdd vss settle_channel r=500
Xchannel2 in2 out d2 phase1_2 phase2_2 vdd vss settle_channel r=500
Xchannel3 in3 out d3 phase1_3 phase2_3 vdd vss settle_channel r=500
Xchannel4 in4 out d4 phase1_4 phase2_4 vdd vss settle_channel r=500
Xchannel5 in5 out d5 phase1_5 phase2_5 vdd vss settle_channel r=500
Xchannel6 in6 out d6 phase1_6 phase2_6 vdd vss settle_channel r=500
Xchannel7 in7 out d7 phase1_7 phase2_7 vdd vss settle_channel r=500
Cload     out  top  1p
Rout      out  vss  1G
.ends ronmux8
