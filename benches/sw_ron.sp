ronmux_sw on-resistance over the input range
* ---------------------------------------------------------------------------
* sw_ron.sp : on-resistance of the channel switch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Each input point takes one period: channel off, phase 1, phase 2,
* settling, then the current step. Both phases fall at the period's end.
* The boost creeps up for tens of ns above 1 V in, as the bottom-plate
* switch runs into its limit, so ron is read at a fixed 37 ns after phase 2.
.param period    = 60n
.param t_off     = 20n
.param t_boost   = 2n
.param t_step    = 45n
.param t_read    = 14n
.param t_window  = 2.5n
.param t_edge    = 100p
.param t_grid    = 100p
.param i_step    = 20u
.param points    = 17
.csparam period   = {period}
.csparam t_step   = {t_step}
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

* Input staircase, 0.1 to 1.7 V, each step 1 ns after the channel opens
Vin  source 0 pwl(
+ 0                   0.1
+ {1*period+1n}       0.1   {1*period+1n+t_edge}  0.2
+ {2*period+1n}       0.2   {2*period+1n+t_edge}  0.3
+ {3*period+1n}       0.3   {3*period+1n+t_edge}  0.4
+ {4*period+1n}       0.4   {4*period+1n+t_edge}  0.5
+ {5*period+1n}       0.5   {5*period+1n+t_edge}  0.6
+ {6*period+1n}       0.6   {6*period+1n+t_edge}  0.7
+ {7*period+1n}       0.7   {7*period+1n+t_edge}  0.8
+ {8*period+1n}       0.8   {8*period+1n+t_edge}  0.9
+ {9*period+1n}       0.9   {9*period+1n+t_edge}  1.0
+ {10*period+1n}      1.0   {10*period+1n+t_edge} 1.1
+ {11*period+1n}      1.1   {11*period+1n+t_edge} 1.2
+ {12*period+1n}      1.2   {12*period+1n+t_edge} 1.3
+ {13*period+1n}      1.3   {13*period+1n+t_edge} 1.4
+ {14*period+1n}      1.4   {14*period+1n+t_edge} 1.5
+ {15*period+1n}      1.5   {15*period+1n+t_edge} 1.6
+ {16*period+1n}      1.6   {16*period+1n+t_edge} 1.7 )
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

* Current step, removed 0.5 ns before the channel opens
Iprobe 0 out pulse(0 {i_step} {t_step} {t_edge} {t_edge} {period-t_step-0.5n-2*t_edge} {period})

.ic v(out)=0.1
.options reltol=1e-4

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
let t_stop = points*period
tran $&t_grid $&t_stop

* Averages are taken on a uniform grid, since meas would print every window
linearize v(source) v(in) v(out) v(xdut.gate)
let difference = v(out) - v(in)
let ron        = vector(points)
let vin        = vector(points)
let gate       = vector(points)

let k = 0
while k < points
  let before_end   = (k*period + t_step - 0.5n)/t_grid
  let before_start = before_end - t_window/t_grid
  let after_end    = (k*period + t_step + t_read)/t_grid
  let after_start  = after_end - t_window/t_grid
  let before       = mean(difference[before_start,before_end])
  let after        = mean(difference[after_start,after_end])
  let ron[k]       = (after - before)/i_step
  let vin[k]       = mean(v(source)[after_start,after_end])
  let gate[k]      = mean(v(xdut.gate)[after_start,after_end])
  let k = k + 1
end

let ron_max     = vecmax(ron)
let ron_max_vin = 0
let k = 0
while k < points
  if ron[k] = ron_max
    let ron_max_vin = vin[k]
  end
  let k = k + 1
end

let k = 0
foreach name 0p1 0p2 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4 1p5 1p6 1p7
  let point = ron[k]
  echo "ron_$name = $&point"
  let point = gate[k]
  echo "gate_$name = $&point"
  let k = k + 1
end
echo "ron_max = $&ron_max"
echo "ron_max_vin = $&ron_max_vin"
.endc

.end
