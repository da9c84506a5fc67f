ronmux8 channel 3 selected from power-up, before and after its first off phase
* ---------------------------------------------------------------------------
* powerup.sp : on-resistance of a channel selected from power-up
* ---------------------------------------------------------------------------

* Run by hand on the schematic, in a folder of its own with the .spiceinit
* that ronmux/ngspice.tcl writes: header.spice holds the .lib line of
* sky130.lib.spice at the process, .temp and .param vdd, and cells.spice
* the .include lines of cells/ronmux_sw.spice, ronmux_dec.spice,
* ronmux_seldrv.spice and ronmux8.spice. Then
*   { head -1 powerup.sp; echo .include header.spice; echo .include cells.spice;
*     tail -n +2 powerup.sp; } > run.sp; ngspice -b run.sp

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* This bench breaks the rule that every bench starts with en low: en and
* sel = 3 rise with the supply, as fix R4 of the design review asks. Channel
* 3 then tracks three inputs, low, mid and high, before its first off phase,
* en is low for t_reset, the 20 ns of the datasheet, and the same three
* inputs follow. rising = 0 walks them from the top down, --at rising=0.
.param t_rise    = 10n
.param t_point   = 20n
.param t_reset   = 20n
.param t_lead    = 15n
.param t_window  = 2n
.param t_edge    = 100p
.param t_ramp    = 1n
.param t_grid    = 100p
.param t_max     = 2n
.param dv        = 10m
.param v_low     = 0.1
.param v_mid     = 0.9
.param v_high    = 1.7
.param v_idle    = 0.9
.param rising    = 1
.param level1    = {rising*v_low + (1 - rising)*v_high}
.param level3    = {rising*v_high + (1 - rising)*v_low}
.param t_off     = {t_rise + 3*t_point}
.param t_on      = {t_off + t_reset}
.param t_after   = {t_on + t_lead}
.param t_stop    = {t_after + 3*t_point}
.csparam t_rise   = {t_rise}
.csparam t_point  = {t_point}
.csparam t_after  = {t_after}
.csparam t_window = {t_window}
.csparam t_grid   = {t_grid}
.csparam t_max    = {t_max}
.csparam t_stop   = {t_stop}
.csparam dv       = {dv}
.csparam rising   = {rising}

* ---------------------------------------------------------------------------
* Supplies, enable and address
* ---------------------------------------------------------------------------

Vdd   vdd  0 pwl(0 0  {t_rise} {vdd})
Vss   vss  0 0
Vref  vref 0 pwl(0 0  {t_rise} {vdd})
Vtop  top  0 0.9

* en high from power-up, then low for t_reset at t_off
Ven   en   0 pwl(0 0  {t_rise} {vdd}  {t_off} {vdd}  {t_off+t_edge} 0  {t_on} 0  {t_on+t_edge} {vdd})
Vsel0 sel0 0 pwl(0 0  {t_rise} {vdd})
Vsel1 sel1 0 pwl(0 0  {t_rise} {vdd})
Vsel2 sel2 0 0

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* The inputs rise with the supply. in3 returns to its first level while en
* is low.
Vin3  in3  0 pwl(0 0  {t_rise} {level1}
+ {t_rise+1*t_point}  {level1}  {t_rise+1*t_point+t_ramp}  {v_mid}
+ {t_rise+2*t_point}  {v_mid}   {t_rise+2*t_point+t_ramp}  {level3}
+ {t_off}             {level3}  {t_off+t_ramp}             {level1}
+ {t_after+1*t_point} {level1}  {t_after+1*t_point+t_ramp} {v_mid}
+ {t_after+2*t_point} {v_mid}   {t_after+2*t_point+t_ramp} {level3} )

Vin0  in0  0 pwl(0 0  {t_rise} {v_idle})
Vin1  in1  0 pwl(0 0  {t_rise} {v_idle})
Vin2  in2  0 pwl(0 0  {t_rise} {v_idle})
Vin4  in4  0 pwl(0 0  {t_rise} {v_idle})
Vin5  in5  0 pwl(0 0  {t_rise} {v_idle})
Vin6  in6  0 pwl(0 0  {t_rise} {v_idle})
Vin7  in7  0 pwl(0 0  {t_rise} {v_idle})

* ---------------------------------------------------------------------------
* Two blocks, out held dv below and dv above in3
* ---------------------------------------------------------------------------

* Before its first off phase the channel reads up to megohms, which a current
* step into the sampling capacitor cannot settle through within a run. The
* NMOS gate also creeps up after power-up, and the current that it couples
* into out, up to 80 nA at ss_1v62_m40, is more than the 10 nA that dv drives
* through a megohm. So two copies of the block share every input and see the
* same creep, one with out held dv below in3 and one dv above, and the
* difference of their out currents is the channel's alone.
Xminus in0 in1 in2 in3 in4 in5 in6 in7 out_minus top sel0 sel1 sel2 en vref vdd vss ronmux8
Xplus  in0 in1 in2 in3 in4 in5 in6 in7 out_plus  top sel0 sel1 sel2 en vref vdd vss ronmux8

Ebase  base      0    in3 0 1
Vminus out_minus base {-dv}
Vplus  out_plus  base {dv}

* With the trapezoidal rule the current of each out source rang by 1.4 uA
* from one time point to the next at ss_1v62_m40, which a window of a few
* points does not average out; Gear's method damps it.
.options reltol=1e-4 klu method=gear

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
tran $&t_grid $&t_stop 0 $&t_max

* i(vminus) is the current out of the lower copy's out pin, i(vplus) of the
* upper one's, so their difference is 2*dv over the channel's resistance.
* Points 0 to 2 are read before the first off phase, 3 to 5 after it, each
* over the t_window that ends 0.5 ns before the end of its point. drive is
* the NMOS gate above in3.
let difference = i(vminus) - i(vplus)
let drive      = (v(xminus.xswitch3.gate) + v(xplus.xswitch3.gate))/2 - v(in3)
linearize difference drive v(in3)
let ron   = vector(6)
let gate  = vector(6)
let vin   = vector(6)
let k = 0
while k < 6
  let origin = t_rise + k*t_point
  if k > 2
    let origin = t_after + (k - 3)*t_point
  end
  let window_end   = (origin + t_point - 0.5n)/t_grid
  let window_start = window_end - t_window/t_grid
  let ron[k]  = 2*dv/mean(difference[window_start,window_end])
  let gate[k] = mean(drive[window_start,window_end])
  let vin[k]  = mean(v(in3)[window_start,window_end])
  let reading = ron[k]
  if reading <= 0
    echo "Error: point $&k reads $&reading ohm, a channel that conducts backwards"
  end
  let k = k + 1
end

* points by input: low, mid and high are points 0, 1 and 2 when rising,
* else 2, 1 and 0
let ron_powerup     = 0
let ron_powerup_vin = 0
let ron_after       = 0
let ron_after_vin   = 0
let level = 0
foreach name 0p1 0p9 1p7
  let point = level*rising + (2 - level)*(1 - rising)
  let powerup = ron[point]
  let after   = ron[point + 3]
  let drive_powerup = gate[point]
  let drive_after   = gate[point + 3]
  echo "ron_powerup_$name = $&powerup"
  echo "ron_after_reset_$name = $&after"
  echo "drive_powerup_$name = $&drive_powerup"
  echo "drive_after_reset_$name = $&drive_after"
  if powerup > ron_powerup
    let ron_powerup     = powerup
    let ron_powerup_vin = vin[point]
  end
  if after > ron_after
    let ron_after     = after
    let ron_after_vin = vin[point + 3]
  end
  let level = level + 1
end
echo "ron_powerup = $&ron_powerup"
echo "ron_powerup_vin = $&ron_powerup_vin"
echo "ron_after_reset = $&ron_after"
echo "ron_after_reset_vin = $&ron_after_vin"
.endc

.end
