pairs hand check, boosted gate of XMN
* ---------------------------------------------------------------------------
* pairs_gate.sp : boosted gate at 0.1 V in, 1.62 V supply
* ---------------------------------------------------------------------------
* models.sp is written beside this deck by the test. It loads the sky130 tt
* models and the switch netlist. The gate is read at the end of the on time
* and printed less the 0.1 V input.

.include models.sp
.temp 27

* supplies and input
Vdd        vdd       0  1.62
Vss        vss       0  0
Vin        in        0  0.1

* phase 1 at 20 ns, phase 2 at 22 ns
Vphase1    phase1    0  pwl(0 0     20n 0     20.1n 1.62)
Vphase1_b  phase1_b  0  pwl(0 1.62  20n 1.62  20.1n 0)
Vphase2    phase2    0  pwl(0 0     22n 0     22.1n 1.62)
Vphase2_b  phase2_b  0  pwl(0 1.62  22n 1.62  22.1n 0)

* switch and load, out from the other end of the range
Xdut in out phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw
Cout       out       0  1.1p
.ic v(out)=1.7

.control
tran 10p 40n 0 20p
meas tran gate_end find v(xdut.gate) at=40n
let boost = gate_end - 0.1
echo "boost = $&boost"
.endc

.end
