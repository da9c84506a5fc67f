ronmux8 sampling capacitance between the plates
* ---------------------------------------------------------------------------
* capacitance.sp : sampling capacitance from out to top at 1 MHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and control, every channel open
* ---------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vref  vref 0 {vdd}
Ven   en   0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0

Vin0  in0  0 0.9
Vin1  in1  0 0.9
Vin2  in2  0 0.9
Vin3  in3  0 0.9
Vin4  in4  0 0.9
Vin5  in5  0 0.9
Vin6  in6  0 0.9
Vin7  in7  0 0.9

* ---------------------------------------------------------------------------
* Plates
* ---------------------------------------------------------------------------

* out carries the AC, and top is held at 0.9 V and AC ground. The current
* in top's source is the transfer through the capacitor alone, since the
* bottom plate's own parasitic returns to vss.
Vout  out  0 dc 0.9 ac 1
Vtop  top  0 0.9

Xdut in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss ronmux8

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
ac lin 1 1e6 1e6
let c_sample = 1e12 * abs(imag(i(vtop))) / (2 * pi * real(frequency))
let c_sample_rounded = floor(c_sample * 1e4 + 0.5) / 1e4
echo "c_sample = $&c_sample_rounded"
.endc
.end
