* ---------------------------------------------------------------------------
* pairs_sw.sp : one full-scale turn-on of one channel switch
* ---------------------------------------------------------------------------
* The switch is the instance xdut and the parameters come from the header,
* both written by benches/pairs.tcl. Off for t_off to charge C_B, phase 1
* at t_off, phase 2 t_boost later, on to t_stop. out starts at vstart, the
* other end of the range from the input.

* supplies
Vdd        vdd       0  {vdd}
Vss        vss       0  0

* input, a stiff source
Vin        in        0  {vin}

* phases, phase 2 t_boost after phase 1
Vphase1    phase1    0  pwl(0 0      {t_off}         0      {t_off+t_edge}         {vdd})
Vphase1_b  phase1_b  0  pwl(0 {vdd}  {t_off}         {vdd}  {t_off+t_edge}         0)
Vphase2    phase2    0  pwl(0 0      {t_off+t_boost} 0      {t_off+t_boost+t_edge} {vdd})
Vphase2_b  phase2_b  0  pwl(0 {vdd}  {t_off+t_boost} {vdd}  {t_off+t_boost+t_edge} 0)

* load, held at the other end of the range by the previous track
Cout       out       0  1.1p
.ic v(out)={vstart}
