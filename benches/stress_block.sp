* ---------------------------------------------------------------------------
* stress_block.sp : power-up, select walk and full-scale changes of ronmux8
* ---------------------------------------------------------------------------
* The block is the instance xdut, written by benches/stress.tcl, which reads
* the run's stop time and largest step from the two parameters below.
*
* Run by hand on the schematic: header.spice holds the .lib line of
* sky130.lib.spice at the process, .temp and .param vdd, and cells.spice
* the .include lines of cells/ronmux_sw.spice, ronmux_dec.spice,
* ronmux_seldrv.spice and ronmux8.spice. Then, in a folder of its own,
*   SIGNOFF_DIR=$PWD SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice \
*     tclsh benches/stress.tcl ronmux8 benches/stress_block.sp
* with the stimulus named from the project's root or by its whole path.
*
* 0 to 10 ns     vdd, en and sel = 3 rise together, the inputs with them
* 10 to 40 ns    channel 3 tracks 1.7 V before its first off phase (fix R4)
* 40 to 60 ns    en low, C_B charges
* 60 to 280 ns   walk 3 4 3 2 5 6 1 6 7 0 7, one change every 20 ns
* 285 ns         en low; the inputs swap levels and sel moves to 1
* 300 to 440 ns  en turns channel 1 on at 0.1 V with out at 1.7 V, then
*                walk 1 2 5 4 3 6 7, one change every 20 ns
* 445 ns         en low; sel moves to 0, now at 1.7 V, with out at 0.1 V
* 460 to 490 ns  en turns channel 0 on
* Odd inputs sit at 1.7 V and even ones at 0.1 V until the swap, so every
* change is full scale, both ways, and every switch sees both levels.

.param stress_stop  = 490n
.param stress_limit = 1n

* The boosted gate and the cascode node float while their devices are off.
* With the default reltol and 1 ns steps the trapezoidal rule rings on them
* (2.88 V on xswitch3.XPD at tt against 1.34 V with 10 ps steps), so reltol
* is tightened. KLU's iterations on the extracted block take 0.6 of
* Sparse's with capacitance only and 0.1 with wire resistance too. Bypass,
* off by default in ngspice, reuses the model of a device whose voltages
* moved less than reltol since its last evaluation; vmax and vpeak stayed
* within 0.1 mV at tt, ff_1v98_m40 and ff_1v98_125.
.options reltol=1e-4 bypass=1 klu

* supplies, rising from zero
Vdd    vdd   0  pwl(0 0  10n {vdd})
Vss    vss   0  0
Vref   vref  0  pwl(0 0  10n {vdd})
Vtop   top   0  0.9

* enable, high from power-up
Ven    en    0  pwl(0 0  10n {vdd}  40n {vdd}  40.1n 0  60n 0  60.1n {vdd}
+                 280n {vdd}  280.1n 0  300n 0  300.1n {vdd}
+                 440n {vdd}  440.1n 0  460n 0  460.1n {vdd})

* address, 3 from power-up
Vsel0  sel0  0  pwl(0 0  10n {vdd}
+                 80n {vdd}   80.1n 0      100n 0      100.1n {vdd}
+                 120n {vdd}  120.1n 0     140n 0      140.1n {vdd}
+                 160n {vdd}  160.1n 0     180n 0      180.1n {vdd}
+                 200n {vdd}  200.1n 0     220n 0      220.1n {vdd}
+                 240n {vdd}  240.1n 0     260n 0      260.1n {vdd}
+                 320n {vdd}  320.1n 0     340n 0      340.1n {vdd}
+                 360n {vdd}  360.1n 0     380n 0      380.1n {vdd}
+                 400n {vdd}  400.1n 0     420n 0      420.1n {vdd}
+                 445n {vdd}  445.1n 0)
Vsel1  sel1  0  pwl(0 0  10n {vdd}
+                 80n {vdd}   80.1n 0      100n 0      100.1n {vdd}
+                 140n {vdd}  140.1n 0     160n 0      160.1n {vdd}
+                 180n {vdd}  180.1n 0     200n 0      200.1n {vdd}
+                 240n {vdd}  240.1n 0     260n 0      260.1n {vdd}
+                 285n {vdd}  285.1n 0     320n 0      320.1n {vdd}
+                 340n {vdd}  340.1n 0     380n 0      380.1n {vdd}
+                 445n {vdd}  445.1n 0)
Vsel2  sel2  0  pwl(0 0  10n 0
+                 80n 0       80.1n {vdd}  100n {vdd}  100.1n 0
+                 140n 0      140.1n {vdd} 180n {vdd}  180.1n 0
+                 200n 0      200.1n {vdd} 240n {vdd}  240.1n 0
+                 260n 0      260.1n {vdd} 285n {vdd}  285.1n 0
+                 340n 0      340.1n {vdd} 380n {vdd}  380.1n 0
+                 400n 0      400.1n {vdd} 445n {vdd}  445.1n 0)

* inputs, stiff sources, levels swapped while every channel is off
Vin0   in0   0  pwl(0 0  10n 0.1  285n 0.1  285.1n 1.7)
Vin1   in1   0  pwl(0 0  10n 1.7  285n 1.7  285.1n 0.1)
Vin2   in2   0  pwl(0 0  10n 0.1  285n 0.1  285.1n 1.7)
Vin3   in3   0  pwl(0 0  10n 1.7  285n 1.7  285.1n 0.1)
Vin4   in4   0  pwl(0 0  10n 0.1  285n 0.1  285.1n 1.7)
Vin5   in5   0  pwl(0 0  10n 1.7  285n 1.7  285.1n 0.1)
Vin6   in6   0  pwl(0 0  10n 0.1  285n 0.1  285.1n 1.7)
Vin7   in7   0  pwl(0 0  10n 1.7  285n 1.7  285.1n 0.1)

* sampling capacitor, not drawn yet
Cout   out   vss  1.1p
