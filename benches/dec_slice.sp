ronmux_dec break-before-make at a channel change
* ---------------------------------------------------------------------------
* dec_slice.sp : decoder slice timing and break-before-make gap
* ---------------------------------------------------------------------------

* Models, temperature and vdd come from corner.spice, and the netlists of
* ronmux_sw, ronmux_dec and ronmux_seldrv from cells.spice, both written
* into the run folder by the loop that runs this deck.
.include corner.spice
.include cells.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* en rises at t_enable with sel = 0, then sel0 toggles every period. The
* inputs swap half-way, so that each direction of the change is seen with
* the old channel low and high.
.param t_edge    = 100p
.param t_enable  = 20n
.param period    = 40n
.param t_swap    = 130n
.param t_end     = 230n
.param window    = 10n
.param v_on      = 0.3
.csparam t_edge   = {t_edge}
.csparam t_enable = {t_enable}
.csparam period   = {period}
.csparam t_end    = {t_end}
.csparam window   = {window}
.csparam v_on     = {v_on}
.csparam v_half   = {vdd/2}
.csparam v_low    = {vdd/10}
.csparam v_high   = {vdd*9/10}

* ---------------------------------------------------------------------------
* Supplies, control and inputs
* ---------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vss   vss  0 0

Ven   en   0 pwl(0 0 {t_enable} 0 {t_enable+t_edge} {vdd})
Vsel0 sel0 0 pwl(0 0
+ {t_enable+1*period} 0     {t_enable+1*period+t_edge} {vdd}
+ {t_enable+2*period} {vdd} {t_enable+2*period+t_edge} 0
+ {t_enable+3*period} 0     {t_enable+3*period+t_edge} {vdd}
+ {t_enable+4*period} {vdd} {t_enable+4*period+t_edge} 0 )
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0

Vina  ina  0 pwl(0 0.1 {t_swap} 0.1 {t_swap+t_edge} 1.7)
Vinb  inb  0 pwl(0 1.7 {t_swap} 1.7 {t_swap+t_edge} 0.1)

* ---------------------------------------------------------------------------
* Select lines of a column of sixteen slices
* ---------------------------------------------------------------------------

Xdriver sel0 sel1 sel2 sel3 en s0 s0_b s1 s1_b s2 s2_b s3 s3_b en_b vdd vss ronmux_seldrv

* metal3 line of each select line over the column
Cs0   s0   vss 50f
Cs0_b s0_b vss 50f
Cs1   s1   vss 50f
Cs1_b s1_b vss 50f
Cs2   s2   vss 50f
Cs2_b s2_b vss 50f
Cs3   s3   vss 50f
Cs3_b s3_b vss 50f
Cen_b en_b vss 50f

* channels A (address 0) and B (address 1), each with its switch
Xa     s0_b s1_b s2_b s3_b en_b phase1_a phase1_b_a phase2_a phase2_b_a vdd vss ronmux_dec
Xb     s0   s1_b s2_b s3_b en_b phase1_b phase1_b_b phase2_b phase2_b_b vdd vss ronmux_dec
Xsw_a  ina out phase1_a phase1_b_a phase2_a phase2_b_a vdd vss ronmux_sw
Xsw_b  inb out phase1_b phase1_b_b phase2_b phase2_b_b vdd vss ronmux_sw
Cout   out vss 1p

* the other fourteen slices load the lines and stay off
X2     s0_b s1   s2_b s3_b en_b q1_2  q1b_2  q2_2  q2b_2  vdd vss ronmux_dec
X3     s0   s1   s2_b s3_b en_b q1_3  q1b_3  q2_3  q2b_3  vdd vss ronmux_dec
X4     s0_b s1_b s2   s3_b en_b q1_4  q1b_4  q2_4  q2b_4  vdd vss ronmux_dec
X5     s0   s1_b s2   s3_b en_b q1_5  q1b_5  q2_5  q2b_5  vdd vss ronmux_dec
X6     s0_b s1   s2   s3_b en_b q1_6  q1b_6  q2_6  q2b_6  vdd vss ronmux_dec
X7     s0   s1   s2   s3_b en_b q1_7  q1b_7  q2_7  q2b_7  vdd vss ronmux_dec
X8     s0_b s1_b s2_b s3   en_b q1_8  q1b_8  q2_8  q2b_8  vdd vss ronmux_dec
X9     s0   s1_b s2_b s3   en_b q1_9  q1b_9  q2_9  q2b_9  vdd vss ronmux_dec
X10    s0_b s1   s2_b s3   en_b q1_10 q1b_10 q2_10 q2b_10 vdd vss ronmux_dec
X11    s0   s1   s2_b s3   en_b q1_11 q1b_11 q2_11 q2b_11 vdd vss ronmux_dec
X12    s0_b s1_b s2   s3   en_b q1_12 q1b_12 q2_12 q2b_12 vdd vss ronmux_dec
X13    s0   s1_b s2   s3   en_b q1_13 q1b_13 q2_13 q2b_13 vdd vss ronmux_dec
X14    s0_b s1   s2   s3   en_b q1_14 q1b_14 q2_14 q2b_14 vdd vss ronmux_dec
X15    s0   s1   s2   s3   en_b q1_15 q1b_15 q2_15 q2b_15 vdd vss ronmux_dec

.options reltol=1e-3

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* A channel is on while its NMOS gate is v_on above the lower of in and out,
* or its PMOS gate v_on below the higher. Event 0 is the first turn-on from
* en; events 1 to 4 are the sel0 changes A to B, B to A, A to B, B to A.
.control
tran 50p $&t_end
let low_a   = (v(ina) + v(out) - abs(v(ina) - v(out))) / 2
let high_a  = (v(ina) + v(out) + abs(v(ina) - v(out))) / 2
let low_b   = (v(inb) + v(out) - abs(v(inb) - v(out))) / 2
let high_b  = (v(inb) + v(out) + abs(v(inb) - v(out))) / 2
let vgs_a   = v(xsw_a.gate) - low_a
let vsg_a   = high_a - v(phase1_b_a)
let vgs_b   = v(xsw_b.gate) - low_b
let vsg_b   = high_b - v(phase1_b_b)
let on_a    = (vgs_a + vsg_a + abs(vgs_a - vsg_a)) / 2
let on_b    = (vgs_b + vsg_b + abs(vgs_b - vsg_b)) / 2

* event 0
let edge = t_enable + t_edge / 2
meas tran first_on when on_a=$&v_on rise=1 td=$&edge
let t_en_on = (first_on - edge) * 1e9
echo "t_en_on_ns = $&t_en_on"

let gap_worst  = 1e3
let on_worst   = 0
let on1_worst  = 0
let on2_worst  = 1e3
let off_worst  = 0
let edge_worst = 0
let select_worst = 0
let event = 1
while event <= 4
  let edge = t_enable + event * period + t_edge / 2
  let stop = edge + window
  if event % 2 = 1
    let old_d = v(xa.d)
    let new_d = v(xb.d)
    let old_1 = v(phase1_a)
    let new_1 = v(phase1_b)
    let new_2 = v(phase2_b)
    let new_1b = v(phase1_b_b)
    let old_1b = v(phase1_b_a)
    let old_on = on_a
    let new_on = on_b
  else
    let old_d = v(xb.d)
    let new_d = v(xa.d)
    let old_1 = v(phase1_b)
    let new_1 = v(phase1_a)
    let new_2 = v(phase2_a)
    let new_1b = v(phase1_b_a)
    let old_1b = v(phase1_b_b)
    let old_on = on_b
    let new_on = on_a
  end
  meas tran d_fall  when old_d=$&v_half  fall=1 td=$&edge
  meas tran p1_fall when old_1=$&v_half  fall=1 td=$&edge
  meas tran d_rise  when new_d=$&v_half  rise=1 td=$&edge
  meas tran p1_rise when new_1=$&v_half  rise=1 td=$&edge
  meas tran p2_rise when new_2=$&v_half  rise=1 td=$&edge
  meas tran old_off when old_on=$&v_on   fall=last from=$&edge to=$&stop
  meas tran new_on  when new_on=$&v_on   rise=1 td=$&edge
  meas tran a_low   when new_1=$&v_low    rise=1 td=$&edge
  meas tran a_high  when new_1=$&v_high   rise=1 td=$&edge
  meas tran b_high  when new_1b=$&v_high  fall=1 td=$&edge
  meas tran b_low   when new_1b=$&v_low   fall=1 td=$&edge
  meas tran c_low   when new_2=$&v_low    rise=1 td=$&edge
  meas tran c_high  when new_2=$&v_high   rise=1 td=$&edge
  meas tran e_low   when old_1b=$&v_low   rise=1 td=$&edge
  meas tran e_high  when old_1b=$&v_high  rise=1 td=$&edge
  meas tran s_true  when v(s0)=$&v_half   cross=1 td=$&edge
  meas tran s_comp  when v(s0_b)=$&v_half cross=1 td=$&edge
  let t_select = (s_true - edge) * 1e9
  let skew     = (s_true - s_comp) * 1e9
  let edges = vector(4)
  let edges[0] = a_high - a_low
  let edges[1] = b_low - b_high
  let edges[2] = c_high - c_low
  let edges[3] = e_high - e_low
  let t_edges = vecmax(edges) * 1e9
  let t_on1     = (p1_rise - d_rise) * 1e9
  let t_on2     = (p2_rise - p1_rise) * 1e9
  let t_off     = (p1_fall - d_fall) * 1e9
  let gap       = (new_on - old_off) * 1e9
  let t_turn_on = (new_on - edge) * 1e9
  echo "t_on1_ns_$&event = $&t_on1"
  echo "t_on2_ns_$&event = $&t_on2"
  echo "t_off_ns_$&event = $&t_off"
  echo "gap_ns_$&event = $&gap"
  echo "t_turn_on_ns_$&event = $&t_turn_on"
  echo "t_edge_ns_$&event = $&t_edges"
  echo "t_select_ns_$&event = $&t_select"
  echo "skew_ns_$&event = $&skew"
  if t_edges > edge_worst
    let edge_worst = t_edges
  end
  if t_select > select_worst
    let select_worst = t_select
  end
  if gap < gap_worst
    let gap_worst = gap
  end
  if t_turn_on > on_worst
    let on_worst = t_turn_on
  end
  if t_on1 > on1_worst
    let on1_worst = t_on1
  end
  if t_on2 < on2_worst
    let on2_worst = t_on2
  end
  if t_off > off_worst
    let off_worst = t_off
  end
  let event = event + 1
end

echo "t_on1_ns = $&on1_worst"
echo "t_on2_ns = $&on2_worst"
echo "t_off_ns = $&off_worst"
echo "gap_ns = $&gap_worst"
echo "t_turn_on_ns = $&on_worst"
echo "t_edge_ns = $&edge_worst"
echo "t_select_ns = $&select_worst"
.endc

.end
