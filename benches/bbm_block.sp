* ---------------------------------------------------------------------------
* bbm_block.sp : supplies, inputs, enable and load of the bbm bench
* ---------------------------------------------------------------------------
* The block is the instance xdut and the address lines sel0 to sel2 are
* written by benches/bbm.tcl, which walks sel from one period after en
* rises and reads the rise of en from bbm_enable.
*
* Run by hand on the schematic: header.spice holds the .lib line of
* sky130.lib.spice at the process, .temp and .param vdd, and cells.spice
* the .include lines of cells/ronmux_sw.spice, ronmux_dec.spice,
* ronmux_seldrv.spice and ronmux8.spice. Then, in a folder of its own,
*   SIGNOFF_DIR=$PWD SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice \
*     tclsh benches/bbm.tcl

.param bbm_enable = 20n

* The default reltol read the gaps 45 ps short and the turn-on from en 150 ps
* short at tt, against a run with 10 ps steps; 1e-4 comes within 4 ps of it.
* KLU's iterations on the extracted block take 0.6 of Sparse's with
* capacitance only and 0.1 with wire resistance too. Bypass, off by default
* in ngspice, reuses the model of a device whose voltages moved less than
* reltol; it halved the load time of the run at tt.
.options reltol=1e-4 bypass=1 klu

* supplies
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vref  vref 0  {vdd}
Vtop  top  0  0.9

* en low first, so that every C_B is charged
Ven   en   0  pwl(0 0  {bbm_enable} 0  {bbm_enable+100p} {vdd})

* stiff inputs, 0.1 V on even channels and 1.7 V on odd ones, so that
* every change of the walk is full scale
Vin0  in0  0  0.1
Vin1  in1  0  1.7
Vin2  in2  0  0.1
Vin3  in3  0  1.7
Vin4  in4  0  0.1
Vin5  in5  0  1.7
Vin6  in6  0  0.1
Vin7  in7  0  1.7

* sampling capacitor, not drawn yet
Cout  out  vss  1.1p
.ic v(out)=0.1
