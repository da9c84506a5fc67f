ronmux_sw on-resistance over repeated tracks with a short off pulse
* ---------------------------------------------------------------------------
* sw_refresh.sp : bootstrap recharge in the minimum en low pulse
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* The channel starts off for the power-up minimum, then repeats a 5 us track
* and an off pulse of t_low, measured from the start of the falling edges to
* the start of the rising edge of phase 1. t_low is set with --at t_low=...
* Ron is read with a current step 37 ns after phase 2, as in the ron bench,
* and again at the end of every track.
.param t_power   = 20n
.param t_track   = 5u
.param t_low     = 20n
.param period    = {t_track + t_low}
.param t_boost   = 2n
.param t_step    = 25n
.param t_late    = {t_track - 15n}
.param t_read    = 14n
.param t_window  = 2.5n
.param t_edge    = 100p
.param t_grid    = 100p
.param t_max     = 1n
.param i_step    = 20u
.param cycles    = 10
.csparam t_power  = {t_power}
.csparam t_low    = {t_low}
.csparam period   = {period}
.csparam t_step   = {t_step}
.csparam t_late   = {t_late}
.csparam t_read   = {t_read}
.csparam t_window = {t_window}
.csparam t_grid   = {t_grid}
.csparam t_max    = {t_max}
.csparam i_step   = {i_step}
.csparam cycles   = {cycles}

* ---------------------------------------------------------------------------
* Supplies and control
* ---------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Vss  vss 0 0

Vphase1    phase1   0 pulse(0     {vdd} {t_power}         {t_edge} {t_edge} {t_track-t_edge}         {period})
Vphase1_b  phase1_b 0 pulse({vdd} 0     {t_power}         {t_edge} {t_edge} {t_track-t_edge}         {period})
Vphase2    phase2   0 pulse(0     {vdd} {t_power+t_boost} {t_edge} {t_edge} {t_track-t_boost-t_edge} {period})
Vphase2_b  phase2_b 0 pulse({vdd} 0     {t_power+t_boost} {t_edge} {t_edge} {t_track-t_boost-t_edge} {period})

* ---------------------------------------------------------------------------
* Switches at the inputs of highest ron
* ---------------------------------------------------------------------------

* 0.8 V is the peak of the ron bench at ss_1v62_125 and 1.4 V at ss_1v62_m40
Vin_0p8      source_0p8 0 0.8
Rsource_0p8  source_0p8 in_0p8 1
Xdut_0p8     in_0p8 out_0p8 phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw
Cout_0p8     out_0p8 0 1.1p
Istart_0p8   0 out_0p8 pulse(0 {i_step} {t_power+t_step} {t_edge} {t_edge} {t_read+0.5n-2*t_edge} {period})
Iend_0p8     0 out_0p8 pulse(0 {i_step} {t_power+t_late} {t_edge} {t_edge} {t_read+0.5n-2*t_edge} {period})

Vin_1p4      source_1p4 0 1.4
Rsource_1p4  source_1p4 in_1p4 1
Xdut_1p4     in_1p4 out_1p4 phase1 phase1_b phase2 phase2_b vdd vss ronmux_sw
Cout_1p4     out_1p4 0 1.1p
Istart_1p4   0 out_1p4 pulse(0 {i_step} {t_power+t_step} {t_edge} {t_edge} {t_read+0.5n-2*t_edge} {period})
Iend_1p4     0 out_1p4 pulse(0 {i_step} {t_power+t_late} {t_edge} {t_edge} {t_read+0.5n-2*t_edge} {period})

.ic v(out_0p8)=0.8 v(out_1p4)=1.4
.options reltol=1e-4

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
let t_stop = t_power + cycles*period
tran $&t_grid $&t_stop 0 $&t_max

* Averages are taken on a uniform grid, since meas would print every window
linearize v(in_0p8) v(out_0p8) v(xdut_0p8.gate) v(xdut_0p8.cb_top) v(xdut_0p8.cb_bottom) v(in_1p4) v(out_1p4) v(xdut_1p4.gate) v(xdut_1p4.cb_top) v(xdut_1p4.cb_bottom)

* Worst of the two reads in a cycle, first and last cycle, for each input
let first  = vector(2)
let last   = vector(2)
let change = vector(2)
let step   = vector(2)
let worst  = vector(2)
let j      = 0

foreach input 0p8 1p4
  let difference = v(out_$input) - v(in_$input)
  let charge     = v(xdut_{$input}.cb_top) - v(xdut_{$input}.cb_bottom)
  let ron_start  = vector(cycles)
  let ron_end    = vector(cycles)
  let gate_start = vector(cycles)
  let gate_end   = vector(cycles)
  let cb_charged = vector(cycles)

  let k = 0
  while k < cycles
    let origin        = t_power + k*period
    let before_end    = (origin + t_step - 0.5n)/t_grid
    let before_start  = before_end - t_window/t_grid
    let after_end     = (origin + t_step + t_read)/t_grid
    let after_start   = after_end - t_window/t_grid
    let before        = mean(difference[before_start,before_end])
    let after         = mean(difference[after_start,after_end])
    let ron_start[k]  = (after - before)/i_step
    let gate_start[k] = mean(v(xdut_{$input}.gate)[before_start,before_end])
    let before_end    = (origin + t_late - 0.5n)/t_grid
    let before_start  = before_end - t_window/t_grid
    let after_end     = (origin + t_late + t_read)/t_grid
    let after_start   = after_end - t_window/t_grid
    let before        = mean(difference[before_start,before_end])
    let after         = mean(difference[after_start,after_end])
    let ron_end[k]    = (after - before)/i_step
    let gate_end[k]   = mean(v(xdut_{$input}.gate)[before_start,before_end])

    * C_B's charge at the rise of phase 1, after the preceding off pulse
    let rise          = origin/t_grid
    let cb_charged[k] = charge[rise]
    let k = k + 1
  end

  let k = 0
  while k < cycles
    let cycle = k + 1
    let point = ron_start[k]
    echo "ron_start_{$input}_c$&cycle = $&point"
    let point = ron_end[k]
    echo "ron_end_{$input}_c$&cycle = $&point"
    let point = gate_start[k]
    echo "gate_start_{$input}_c$&cycle = $&point"
    let point = gate_end[k]
    echo "gate_end_{$input}_c$&cycle = $&point"
    let point = cb_charged[k]
    echo "cb_charge_{$input}_c$&cycle = $&point"
    let k = k + 1
  end

  let cycle_worst = max(ron_start, ron_end)
  let final       = cycles - 1
  let first[j]    = cycle_worst[0]
  let last[j]     = cycle_worst[final]
  let change[j]   = cycle_worst[final] - cycle_worst[0]
  let step[j]     = abs(cycle_worst[final] - cycle_worst[final - 1])
  let worst[j]    = vecmax(cycle_worst)
  let j = j + 1
end

let ron_first  = vecmax(first)
let ron_last   = vecmax(last)
let ron_max    = vecmax(worst)
let ron_change = vecmax(change)
let ron_step   = vecmax(step)
echo "ron_first = $&ron_first"
echo "ron_last = $&ron_last"
echo "ron_max = $&ron_max"
echo "ron_change = $&ron_change"
echo "ron_step = $&ron_step"
.endc

.end
