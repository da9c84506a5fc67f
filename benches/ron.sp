ronmux8 on-resistance of every channel over the input range
* ---------------------------------------------------------------------------
* ron.sp : on-resistance of every channel of the block
* ---------------------------------------------------------------------------

* Run by hand on the schematic, in a folder of its own with the .spiceinit
* that ronmux/ngspice.tcl writes: header.spice holds the .lib line of
* sky130.lib.spice at the process, .temp and .param vdd, and cells.spice
* the .include lines of cells/ronmux_sw.spice, ronmux_dec.spice,
* ronmux_seldrv.spice and ronmux8.spice. Then
*   { head -1 ron.sp; echo .include header.spice; echo .include cells.spice;
*     tail -n +2 ron.sp; } > run.sp; ngspice -b run.sp

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* One period per channel: en low for t_off while sel moves on, then a track
* of 18 points. Points 0 to 16 step the input from 0.1 to 1.7 V, and the
* probe current swings from one side of 20 uA to the other half-way through
* each point. Point 17, the end point, returns to 0.9 V and is read at the
* end of the track, which lasts 5 us at the 125 C corners (fix R3 of the
* design review) and only as long as the staircase elsewhere. Its input
* steps by 0.8 V, so at every corner it settles t_settle longer than the
* other points.
.param t_edge    = 100p
.param t_ramp    = 1n
.param t_off     = 20n
.param t_sel     = 2n
.param t_lead    = 15n
.param t_point   = 20n
.param t_window  = 2n
.param t_grid    = 100p
.param t_max     = 50n
.param t_track   = 5u
.param i_step    = 20u
.param v_idle    = 0.9
.param hot       = 0
.param points    = 18
.param channels  = 8
.param t_settle  = 10n
.param t_hold    = {t_settle + hot*(t_track + 0.5n - t_lead - points*t_point - t_settle)}
.param t_start   = {t_off + t_lead}
.param t_last    = {t_start + points*t_point + t_hold}
.param period    = {t_last + t_edge}
.csparam t_off    = {t_off}
.csparam t_start  = {t_start}
.csparam t_last   = {t_last}
.csparam t_point  = {t_point}
.csparam t_hold   = {t_hold}
.csparam t_window = {t_window}
.csparam t_grid   = {t_grid}
.csparam t_max    = {t_max}
.csparam i_step   = {i_step}
.csparam points   = {points}
.csparam channels = {channels}
.csparam period   = {period}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vref vref 0 {vdd}

* top plate held as the ADC holds it
Vtop top  0 0.9

* ---------------------------------------------------------------------------
* Enable and address
* ---------------------------------------------------------------------------

* en falls at the end of each period, sel moves on t_sel later
Ven   en   0 pwl(0 0  {t_off} 0  {t_off+t_edge} {vdd}  {t_last} {vdd}  {period} 0) r=0
Vsel0 sel0 0 pulse(0 {vdd} {1*period+t_sel} {t_edge} {t_edge} {1*period-t_edge} {2*period})
Vsel1 sel1 0 pulse(0 {vdd} {2*period+t_sel} {t_edge} {t_edge} {2*period-t_edge} {4*period})
Vsel2 sel2 0 pulse(0 {vdd} {4*period+t_sel} {t_edge} {t_edge} {4*period-t_edge} {8*period})

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* Each input sits at v_idle and steps through the staircase in its own
* period, 0.1 to 1.7 V and then 0.9 V for the end point, so that a wrong
* channel would pull out away from the staircase. One staircase through
* behavioural sources would do, but KLU then took six times the iterations.
.subckt ron_input node delay=0
Vstep node 0 pwl(
+ 0                        {v_idle}
+ {t_sel}                  {v_idle}  {t_sel+t_edge}              0.1
+ {t_start+1*t_point}      0.1       {t_start+1*t_point+t_ramp}  0.2
+ {t_start+2*t_point}      0.2       {t_start+2*t_point+t_ramp}  0.3
+ {t_start+3*t_point}      0.3       {t_start+3*t_point+t_ramp}  0.4
+ {t_start+4*t_point}      0.4       {t_start+4*t_point+t_ramp}  0.5
+ {t_start+5*t_point}      0.5       {t_start+5*t_point+t_ramp}  0.6
+ {t_start+6*t_point}      0.6       {t_start+6*t_point+t_ramp}  0.7
+ {t_start+7*t_point}      0.7       {t_start+7*t_point+t_ramp}  0.8
+ {t_start+8*t_point}      0.8       {t_start+8*t_point+t_ramp}  0.9
+ {t_start+9*t_point}      0.9       {t_start+9*t_point+t_ramp}  1.0
+ {t_start+10*t_point}     1.0       {t_start+10*t_point+t_ramp} 1.1
+ {t_start+11*t_point}     1.1       {t_start+11*t_point+t_ramp} 1.2
+ {t_start+12*t_point}     1.2       {t_start+12*t_point+t_ramp} 1.3
+ {t_start+13*t_point}     1.3       {t_start+13*t_point+t_ramp} 1.4
+ {t_start+14*t_point}     1.4       {t_start+14*t_point+t_ramp} 1.5
+ {t_start+15*t_point}     1.5       {t_start+15*t_point+t_ramp} 1.6
+ {t_start+16*t_point}     1.6       {t_start+16*t_point+t_ramp} 1.7
+ {t_start+17*t_point}     1.7       {t_start+17*t_point+t_ramp} {v_idle}
+ {channels*period}       {v_idle} ) td={delay}
.ends ron_input

Xin0 in0 ron_input delay={0*period}
Xin1 in1 ron_input delay={1*period}
Xin2 in2 ron_input delay={2*period}
Xin3 in3 ron_input delay={3*period}
Xin4 in4 ron_input delay={4*period}
Xin5 in5 ron_input delay={5*period}
Xin6 in6 ron_input delay={6*period}
Xin7 in7 ron_input delay={7*period}

* ---------------------------------------------------------------------------
* Block and load
* ---------------------------------------------------------------------------

Xdut in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss ronmux8

* sampling capacitor, not drawn yet
Cout out vss 1.1p

* Probe current, on while en is high. It swings at the middle of each point
* and stays at one side from one point into the next, so that each point
* costs two edges, its input step and its swing. A current source takes no
* repeat, so the waveform is a voltage that a transconductance follows.
Vprobe probe 0 pwl(
+ 0                             0
+ {t_off}                       0   {t_off+t_edge}                       -1
+ {t_start+0.5*t_point}         -1  {t_start+0.5*t_point+t_ramp}         1
+ {t_start+1.5*t_point}         1   {t_start+1.5*t_point+t_ramp}         -1
+ {t_start+2.5*t_point}         -1  {t_start+2.5*t_point+t_ramp}         1
+ {t_start+3.5*t_point}         1   {t_start+3.5*t_point+t_ramp}         -1
+ {t_start+4.5*t_point}         -1  {t_start+4.5*t_point+t_ramp}         1
+ {t_start+5.5*t_point}         1   {t_start+5.5*t_point+t_ramp}         -1
+ {t_start+6.5*t_point}         -1  {t_start+6.5*t_point+t_ramp}         1
+ {t_start+7.5*t_point}         1   {t_start+7.5*t_point+t_ramp}         -1
+ {t_start+8.5*t_point}         -1  {t_start+8.5*t_point+t_ramp}         1
+ {t_start+9.5*t_point}         1   {t_start+9.5*t_point+t_ramp}         -1
+ {t_start+10.5*t_point}        -1  {t_start+10.5*t_point+t_ramp}        1
+ {t_start+11.5*t_point}        1   {t_start+11.5*t_point+t_ramp}        -1
+ {t_start+12.5*t_point}        -1  {t_start+12.5*t_point+t_ramp}        1
+ {t_start+13.5*t_point}        1   {t_start+13.5*t_point+t_ramp}        -1
+ {t_start+14.5*t_point}        -1  {t_start+14.5*t_point+t_ramp}        1
+ {t_start+15.5*t_point}        1   {t_start+15.5*t_point+t_ramp}        -1
+ {t_start+16.5*t_point}        -1  {t_start+16.5*t_point+t_ramp}        1
+ {t_start+17.5*t_point+t_hold} 1   {t_start+17.5*t_point+t_hold+t_ramp} -1
+ {t_last}                      -1  {period}                             0 ) r=0
Gprobe 0 out probe 0 {i_step}

.ic v(out)={v_idle}

* KLU's iterations on the extracted block take 0.6 of Sparse's with
* capacitance only and 0.1 with wire resistance too. Bypass, off by default
* in ngspice, reuses the model of a device whose voltages moved less than
* reltol since its last evaluation, and seven of the eight channels sit
* still. chgtol, the floor of the charge against which the truncation
* error is taken, goes from 1e-14 to 3e-14 C for 11 % fewer iterations. The
* two read every point within 0.3 % of a run at reltol 1e-5 at tt and at
* ss_1v62_m40; chgtol 1e-13 was 0.6 % off at ss_1v62_m40.
.options reltol=1e-4 chgtol=3e-14 bypass=1 klu

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
* The track of the end point grows to 5 us at 125 C, which needs a reset
if $temp > 100
  alterparam hot = 1
  reset
end

* only the nodes that the measurement reads
save out in0 in1 in2 in3 in4 in5 in6 in7
let t_stop = channels*period
tran $&t_grid $&t_stop 0 $&t_max

* Averages are taken on a uniform grid, since meas would print every window.
* The current swings by -2*s, where s is the side at which a point starts.
* The mean of the two windows is the tracking error, which stays near zero
* only if the addressed channel is the one that conducts.
linearize v(out) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
let ron    = vector(channels*points)
let vin    = vector(channels*points)
let offset = vector(channels*points)
let k = 0
foreach input in0 in1 in2 in3 in4 in5 in6 in7
  let difference = v(out) - v($input)
  let j = 0
  let side = -i_step
  while j < points
    let origin = k*period + t_start + j*t_point
    if j = points - 1
      let origin = origin + t_hold
    end
    let before_end   = (origin + 0.5*t_point - 0.5n)/t_grid
    let before_start = before_end - t_window/t_grid
    let after_end    = (origin + t_point - 0.5n)/t_grid
    let after_start  = after_end - t_window/t_grid
    let before       = mean(difference[before_start,before_end])
    let after        = mean(difference[after_start,after_end])
    let ron[k*points + j]    = (after - before)/(-2*side)
    let offset[k*points + j] = abs(after + before)/2
    let vin[k*points + j]    = mean(v($input)[after_start,after_end])
    let side = -side
    let j = j + 1
  end
  let k = k + 1
end

* worst point, the first of equal ones
let ron_max         = vecmax(ron)
let ron_max_channel = -1
let ron_max_vin     = 0
let k = channels*points - 1
while k >= 0
  if ron[k] = ron_max
    let ron_max_channel = floor(k/points)
    let ron_max_vin     = vin[k]
  end
  let k = k - 1
end

* end points, and the track that leads to them
let ron_end = vector(channels)
let k = 0
while k < channels
  let ron_end[k] = ron[k*points + points - 1]
  let k = k + 1
end
let ron_end_max    = vecmax(ron_end)
let t_track_us     = (t_last - 0.5n - t_off)*1e6
let track_error_mv = vecmax(offset)*1e3

* one line per point, ron_c3_0p7 for channel 3 at 0.7 V
let k = 0
foreach channel c0_ c1_ c2_ c3_ c4_ c5_ c6_ c7_
  foreach name 0p1 0p2 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4 1p5 1p6 1p7 end
    let point = ron[k]
    echo "ron_$channel$name = $&point"
    let k = k + 1
  end
end
echo "ron_end_max = $&ron_end_max"
echo "t_track_us = $&t_track_us"
echo "track_error_mv = $&track_error_mv"
echo "ron_max = $&ron_max"
echo "ron_max_channel = $&ron_max_channel"
echo "ron_max_vin = $&ron_max_vin"
.endc

.end
