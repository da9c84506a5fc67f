ronmux8 off-channel isolation at 10 MHz
* ---------------------------------------------------------------------------
* isolation.sp : transfer from each input to out, every channel off
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Three blocks, in and out at 0.1, 0.9 and 1.7 V
* ---------------------------------------------------------------------------

* Every channel is off, so out has no DC path of its own. A 1 Gohm resistor
* holds it at the bias of its block, 13 kohm of the load's reactance at
* 10 MHz being small beside it. Each input sits at the same bias and in
* turn carries the AC.
Vdd    vdd    0 {vdd}
Vss    vss    0 0
Vref   vref   0 {vdd}
Vtop   top    0 0.9
Ven    en     0 0
Vsel0  sel0   0 0
Vsel1  sel1   0 0
Vsel2  sel2   0 0

Vb_0p1 b_0p1  0 0.1
Vb_0p9 b_0p9  0 0.9
Vb_1p7 b_1p7  0 1.7

Vi0_0p1 i0_0p1 0 dc 0.1 ac 0
Vi1_0p1 i1_0p1 0 dc 0.1 ac 0
Vi2_0p1 i2_0p1 0 dc 0.1 ac 0
Vi3_0p1 i3_0p1 0 dc 0.1 ac 0
Vi4_0p1 i4_0p1 0 dc 0.1 ac 0
Vi5_0p1 i5_0p1 0 dc 0.1 ac 0
Vi6_0p1 i6_0p1 0 dc 0.1 ac 0
Vi7_0p1 i7_0p1 0 dc 0.1 ac 0
Rout_0p1 out_0p1 b_0p1 1e9
Xdut_0p1 i0_0p1 i1_0p1 i2_0p1 i3_0p1 i4_0p1 i5_0p1 i6_0p1 i7_0p1 out_0p1 top sel0 sel1 sel2 en vref vdd vss ronmux8

Vi0_0p9 i0_0p9 0 dc 0.9 ac 0
Vi1_0p9 i1_0p9 0 dc 0.9 ac 0
Vi2_0p9 i2_0p9 0 dc 0.9 ac 0
Vi3_0p9 i3_0p9 0 dc 0.9 ac 0
Vi4_0p9 i4_0p9 0 dc 0.9 ac 0
Vi5_0p9 i5_0p9 0 dc 0.9 ac 0
Vi6_0p9 i6_0p9 0 dc 0.9 ac 0
Vi7_0p9 i7_0p9 0 dc 0.9 ac 0
Rout_0p9 out_0p9 b_0p9 1e9
Xdut_0p9 i0_0p9 i1_0p9 i2_0p9 i3_0p9 i4_0p9 i5_0p9 i6_0p9 i7_0p9 out_0p9 top sel0 sel1 sel2 en vref vdd vss ronmux8

Vi0_1p7 i0_1p7 0 dc 1.7 ac 0
Vi1_1p7 i1_1p7 0 dc 1.7 ac 0
Vi2_1p7 i2_1p7 0 dc 1.7 ac 0
Vi3_1p7 i3_1p7 0 dc 1.7 ac 0
Vi4_1p7 i4_1p7 0 dc 1.7 ac 0
Vi5_1p7 i5_1p7 0 dc 1.7 ac 0
Vi6_1p7 i6_1p7 0 dc 1.7 ac 0
Vi7_1p7 i7_1p7 0 dc 1.7 ac 0
Rout_1p7 out_1p7 b_1p7 1e9
Xdut_1p7 i0_1p7 i1_1p7 i2_1p7 i3_1p7 i4_1p7 i5_1p7 i6_1p7 i7_1p7 out_1p7 top sel0 sel1 sel2 en vref vdd vss ronmux8

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* One operating point serves every AC run, since only the AC magnitudes move.
.control
op
set worst = -1000
foreach bias 0p1 0p9 1p7
  foreach channel 0 1 2 3 4 5 6 7
    alter vi{$channel}_{$bias} ac = 1
    ac lin 1 10e6 10e6
    let gain = db(v(out_{$bias}))
    echo "isolation_db_c{$channel}_{$bias} = $&gain"
    if gain > $worst
      set worst = "$&gain"
    end
    destroy
    alter vi{$channel}_{$bias} ac = 0
  end
end
echo "isolation_db = $worst"
.endc
.end
