ronmux_decap capacitance per area at two gate biases
* ---------------------------------------------------------------------------
* decap_ac.sp : decoupling capacitance per area, small signal
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One array at each gate bias
* ---------------------------------------------------------------------------

Vdd         vdd       0 {vdd}
Vss         vss       0 0

Vvref_1p8   vref_1p8  0 dc 1.8 ac 1
Xdut_1p8    vref_1p8 vss ronmux_decap

Vvref_0     vref_0    0 dc 0 ac 1
Xdut_0      vref_0 vss ronmux_decap

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
ac lin 1 1e6 1e6

* LVS holds the drawn array to its schematic, 24 fingers of 5.0 by 4.3 um
let gate_area = 516
let c_1p8 = -imag(i(vvref_1p8)) / (2 * pi * real(frequency))
let c_0   = -imag(i(vvref_0)) / (2 * pi * real(frequency))
let c_array_1p8_pf     = 1e12 * c_1p8
let c_area_1p8_ff_um2  = 1e15 * c_1p8 / gate_area
let c_area_0_ff_um2    = 1e15 * c_0 / gate_area
echo "c_array_1p8_pf = $&c_array_1p8_pf"
echo "c_area_1p8_ff_um2 = $&c_area_1p8_ff_um2"
echo "c_area_0_ff_um2 = $&c_area_0_ff_um2"
.endc
.end
