ronmux_sw off coupling and leakage
* ---------------------------------------------------------------------------
* sw_off.sp : coupling and leakage of the open channel switch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and control, channel off
* ---------------------------------------------------------------------------

Vdd        vdd      0 {vdd}
Vss        vss      0 0
Vphase1    phase1   0 0
Vphase1_b  phase1_b 0 {vdd}
Vphase2    phase2   0 0
Vphase2_b  phase2_b 0 {vdd}

* ---------------------------------------------------------------------------
* Coupling, in and out at one bias
* ---------------------------------------------------------------------------

* One switch per bias, so that one operating point and one AC run serve all
Vin_0p1   in_0p1  0 dc 0.1 ac 1
Vout_0p1  out_0p1 0 dc 0.1
Xdut_0p1  in_0p1 out_0p1 phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw

Vin_0p9   in_0p9  0 dc 0.9 ac 1
Vout_0p9  out_0p9 0 dc 0.9
Xdut_0p9  in_0p9 out_0p9 phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw

Vin_1p7   in_1p7  0 dc 1.7 ac 1
Vout_1p7  out_1p7 0 dc 1.7
Xdut_1p7  in_1p7 out_1p7 phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw

* ---------------------------------------------------------------------------
* Leakage, full scale across the switch
* ---------------------------------------------------------------------------

Vin_high   in_high   0 1.7
Vout_low   out_low   0 0.1
Xdut_high  in_high out_low phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw

Vin_low    in_low    0 0.1
Vout_high  out_high  0 1.7
Xdut_low   in_low out_high phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
op
let leak_in_high = 1e9*abs(i(vout_low))
let leak_in_low  = 1e9*abs(i(vout_high))
echo "i_off_in_high_na = $&leak_in_high"
echo "i_off_in_low_na = $&leak_in_low"
let i_off_na = max(leak_in_high, leak_in_low)
echo "i_off_na = $&i_off_na"

* The current into each out source is the transfer from its input, which
* carries 1 V of AC. At 1 Hz the magnitude of its real part is the off
* conductance. At 10 MHz the real part also holds the gate pull-down
* network, so only the imaginary part is taken as coupling capacitance. Its
* sign follows the devices' charge model, and the magnitude is kept.
ac lin 1 1 1
let g_off = vector(3)
let k = 0
foreach name 0p1 0p9 1p7
  let g_off[k] = 1e6*abs(real(i(vout_$name)))
  let point    = g_off[k]
  echo "g_off_us_$name = $&point"
  let k = k + 1
end
let g_off_us = vecmax(g_off)
echo "g_off_us = $&g_off_us"

ac lin 1 10meg 10meg
let couple = vector(3)
let k = 0
foreach name 0p1 0p9 1p7
  let couple[k] = 1e15*abs(imag(i(vout_$name)))/(2*pi*real(frequency))
  let point     = couple[k]
  echo "c_couple_ff_$name = $&point"
  let k = k + 1
end
let c_couple_ff = vecmax(couple)
echo "c_couple_ff = $&c_couple_ff"
.endc

.end
