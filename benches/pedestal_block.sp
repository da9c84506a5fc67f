* ---------------------------------------------------------------------------
* pedestal_block.sp : supplies, inputs and loads of the pedestal bench
* ---------------------------------------------------------------------------
* The block is the instance xdut, and en, the address lines and the device
* copies are written by benches/pedestal.tcl, which reads the three
* parameters below.
*
* Run by hand on the schematic: header.spice holds the .lib line of
* sky130.lib.spice at the process, .temp and .param vdd, and cells.spice
* the .include lines of cells/ronmux_sw.spice, ronmux_dec.spice,
* ronmux_seldrv.spice, ronmux_decap.spice, ronmux_mim.spice,
* ronmux_cap.spice and ronmux8.spice. Then, in a folder of its own,
*   SIGNOFF_DIR=$PWD SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice \
*     tclsh benches/pedestal.tcl

.param pedestal_vin    = 0.9
.param pedestal_source = 1k
.param pedestal_load   = 1p

* The step is about a millivolt on 0.9 V, and the default trtol of 7 let
* the integration error reach a fifth of it: with reltol at 1e-4, channel 0
* read -1.41 mV at tt against -1.170 mV with reltol at 1e-6. With trtol at
* 2 every channel came within 30 uV of the reltol 1e-6 run, at tt and at
* ff_1v98_m40, in a third of its time points.
.options reltol=1e-4 trtol=2 klu

* supplies
Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vref    vref   0  {vdd}
Vtop    top    0  0.9

* every input at 0.9 V through its own 1 kohm
Vsource source 0  {pedestal_vin}
Rin0    source in0  {pedestal_source}
Rin1    source in1  {pedestal_source}
Rin2    source in2  {pedestal_source}
Rin3    source in3  {pedestal_source}
Rin4    source in4  {pedestal_source}
Rin5    source in5  {pedestal_source}
Rin6    source in6  {pedestal_source}
Rin7    source in7  {pedestal_source}

* Tracking starts from the held value, so that each track settles only the
* last pedestal and the turn-on kick.
.ic v(out)={pedestal_vin}
