ronmux_sw on-resistance over a 5 us track
* ---------------------------------------------------------------------------
* sw_track.sp : on-resistance at the start and end of a long track
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Each input gets one period: channel off, then a 5 us track from the rise
* of phase 1. Ron is read with a current step 37 ns after phase 2, as in
* the ron bench, and again with a second step at the end of the track.
.param t_off     = 20n
.param t_track   = 5u
.param period    = {t_off + t_track}
.param t_boost   = 2n
.param t_step    = 45n
.param t_read    = 14n
.param t_window  = 2.5n
.param t_edge    = 100p
.param t_grid    = 100p
.param i_step    = 20u
.param t_late    = {period - t_read - 1n}
.param points    = 2
.csparam period   = {period}
.csparam t_step   = {t_step}
.csparam t_late   = {t_late}
.csparam t_read   = {t_read}
.csparam t_window = {t_window}
.csparam t_grid   = {t_grid}
.csparam i_step   = {i_step}
.csparam points   = {points}

* ---------------------------------------------------------------------------
* Supplies and input
* ---------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Input 0.9 V, then 1.7 V from 1 ns after the channel opens
Vin  source 0 pwl(0 0.9 {period+1n} 0.9 {period+1n+t_edge} 1.7)
Rsource source in 1

* ---------------------------------------------------------------------------
* Control phases
* ---------------------------------------------------------------------------

Vphase1    phase1   0 pulse(0     {vdd} {t_off}         {t_edge} {t_edge} {period-t_off-t_edge}         {period})
Vphase1_b  phase1_b 0 pulse({vdd} 0     {t_off}         {t_edge} {t_edge} {period-t_off-t_edge}         {period})
Vphase2    phase2   0 pulse(0     {vdd} {t_off+t_boost} {t_edge} {t_edge} {period-t_off-t_boost-t_edge} {period})
Vphase2_b  phase2_b 0 pulse({vdd} 0     {t_off+t_boost} {t_edge} {t_edge} {period-t_off-t_boost-t_edge} {period})

* ---------------------------------------------------------------------------
* Switch and load
* ---------------------------------------------------------------------------

Xdut in out phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw
Cout out 0 1.1p

* Current steps at the start and at the end of each track
Istart 0 out pulse(0 {i_step} {t_step} {t_edge} {t_edge} {t_read+0.5n-2*t_edge} {period})
Iend   0 out pulse(0 {i_step} {t_late} {t_edge} {t_edge} {t_read+0.5n-2*t_edge} {period})

.ic v(out)=0.9
.options reltol=1e-4

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
let t_stop = points*period
tran $&t_grid $&t_stop

* Averages are taken on a uniform grid, since meas would print every window
linearize v(in) v(out) v(xdut.gate)
let difference = v(out) - v(in)
let ron_start  = vector(points)
let ron_end    = vector(points)
let gate_start = vector(points)
let gate_end   = vector(points)
let droop      = vector(points)

let offset    = vector(2)
let offset[0] = t_step
let offset[1] = t_late
let ron       = vector(2)
let gate      = vector(2)

let k = 0
while k < points
  let j = 0
  while j < 2
    let before_end   = (k*period + offset[j] - 0.5n)/t_grid
    let before_start = before_end - t_window/t_grid
    let after_end    = (k*period + offset[j] + t_read)/t_grid
    let after_start  = after_end - t_window/t_grid
    let before       = mean(difference[before_start,before_end])
    let after        = mean(difference[after_start,after_end])
    let ron[j]       = (after - before)/i_step
    let gate[j]      = mean(v(xdut.gate)[before_start,before_end])
    let j = j + 1
  end
  let ron_start[k]  = ron[0]
  let ron_end[k]    = ron[1]
  let gate_start[k] = gate[0]
  let gate_end[k]   = gate[1]
  let droop[k]      = 1000*(gate[0] - gate[1])
  let k = k + 1
end

let k = 0
foreach name 0p9 1p7
  let point = ron_start[k]
  echo "ron_start_$name = $&point"
  let point = ron_end[k]
  echo "ron_end_$name = $&point"
  let point = gate_start[k]
  echo "gate_start_$name = $&point"
  let point = gate_end[k]
  echo "gate_end_$name = $&point"
  let point = droop[k]
  echo "gate_droop_mv_$name = $&point"
  let k = k + 1
end

let ron_track_start = vecmax(ron_start)
let ron_track_end   = vecmax(ron_end)
let gate_droop_mv   = vecmax(droop)
echo "ron_track_start = $&ron_track_start"
echo "ron_track_end = $&ron_track_end"
echo "gate_droop_mv = $&gate_droop_mv"
.endc

.end
