* ---------------------------------------------------------------------------
* stress_sw.sp : full-scale turn-ons of one channel switch
* ---------------------------------------------------------------------------
* The switch is the instance xdut, written by benches/stress.tcl.
* Off for 20 ns to charge C_B, on to 1.7 V at 20 ns with out held at 0.1 V,
* off at 40 ns, on to 0.1 V at 60 ns with out held at 1.7 V, off at 80 ns.
* The input moves only while the channel is off.

* supplies
Vdd      vdd       0  {vdd}
Vss      vss       0  0

* input, a stiff source
Vin      in        0  pwl(0 0.1   5n 0.1   6n 1.7   45n 1.7   46n 0.1)

* phases, 100 ps edges, phase 2 2 ns after phase 1, both off together
Vp1      phase1    0  pwl(0 0       20n 0       20.1n {vdd}  40n {vdd}  40.1n 0
+                           60n 0       60.1n {vdd}  80n {vdd}  80.1n 0)
Vp1b     phase1_b  0  pwl(0 {vdd}   20n {vdd}   20.1n 0      40n 0      40.1n {vdd}
+                           60n {vdd}   60.1n 0      80n 0      80.1n {vdd})
Vp2      phase2    0  pwl(0 0       22n 0       22.1n {vdd}  40n {vdd}  40.1n 0
+                           62n 0       62.1n {vdd}  80n {vdd}  80.1n 0)
Vp2b     phase2_b  0  pwl(0 {vdd}   22n {vdd}   22.1n 0      40n 0      40.1n {vdd}
+                           62n {vdd}   62.1n 0      80n 0      80.1n {vdd})

* load, at 0.1 V from the previous track
Cout     out       0  1.1p
.ic v(out)=0.1
