ronmux_sw candidate PMOS devices, off leakage and on-resistance
* ---------------------------------------------------------------------------
* sw_pmos.sp : transmission gate PMOS candidates at W = 10 um
* ---------------------------------------------------------------------------

* Models, temperature and vdd come from corner.spice, which make pmos writes.
.include corner.spice

* Off with the gate at vdd, source at 1.7 V and the drain at 0.1 V or 1 mV
* below the source. On with the gate at vss and 10 mV across at 1.4 V.
Vwell    well    0 {vdd}
Vgate    gate    0 {vdd}
Vsource  source  0 1.7
Vground  ground  0 0
Vinput   input   0 1.4

* ---------------------------------------------------------------------------
* Candidates
* ---------------------------------------------------------------------------

Vleak1   leak1   0 0.1
Vnear1   near1   0 1.699
Von1     on1     0 1.39
Xleak1   leak1   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.15
Xnear1   near1   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.15
Xon1     on1     ground  input  well sky130_fd_pr__pfet_01v8     w=10 l=0.15

Vleak2   leak2   0 0.1
Vnear2   near2   0 1.699
Von2     on2     0 1.39
Xleak2   leak2   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.18
Xnear2   near2   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.18
Xon2     on2     ground  input  well sky130_fd_pr__pfet_01v8     w=10 l=0.18

Vleak3   leak3   0 0.1
Vnear3   near3   0 1.699
Von3     on3     0 1.39
Xleak3   leak3   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.20
Xnear3   near3   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.20
Xon3     on3     ground  input  well sky130_fd_pr__pfet_01v8     w=10 l=0.20

Vleak4   leak4   0 0.1
Vnear4   near4   0 1.699
Von4     on4     0 1.39
Xleak4   leak4   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.25
Xnear4   near4   gate    source well sky130_fd_pr__pfet_01v8     w=10 l=0.25
Xon4     on4     ground  input  well sky130_fd_pr__pfet_01v8     w=10 l=0.25

Vleak5   leak5   0 0.1
Vnear5   near5   0 1.699
Von5     on5     0 1.39
Xleak5   leak5   gate    source well sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15
Xnear5   near5   gate    source well sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15
Xon5     on5     ground  input  well sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
op
let leak_na_std_0p15  = 1e9*abs(i(vleak1))
let g_off_us_std_0p15 = 1e6*abs(i(vnear1))/1m
let ron_std_0p15      = 10m/abs(i(von1))
echo "leak_na_std_0p15 = $&leak_na_std_0p15"
echo "g_off_us_std_0p15 = $&g_off_us_std_0p15"
echo "ron_std_0p15 = $&ron_std_0p15"
let leak_na_std_0p18  = 1e9*abs(i(vleak2))
let g_off_us_std_0p18 = 1e6*abs(i(vnear2))/1m
let ron_std_0p18      = 10m/abs(i(von2))
echo "leak_na_std_0p18 = $&leak_na_std_0p18"
echo "g_off_us_std_0p18 = $&g_off_us_std_0p18"
echo "ron_std_0p18 = $&ron_std_0p18"
let leak_na_std_0p20  = 1e9*abs(i(vleak3))
let g_off_us_std_0p20 = 1e6*abs(i(vnear3))/1m
let ron_std_0p20      = 10m/abs(i(von3))
echo "leak_na_std_0p20 = $&leak_na_std_0p20"
echo "g_off_us_std_0p20 = $&g_off_us_std_0p20"
echo "ron_std_0p20 = $&ron_std_0p20"
let leak_na_std_0p25  = 1e9*abs(i(vleak4))
let g_off_us_std_0p25 = 1e6*abs(i(vnear4))/1m
let ron_std_0p25      = 10m/abs(i(von4))
echo "leak_na_std_0p25 = $&leak_na_std_0p25"
echo "g_off_us_std_0p25 = $&g_off_us_std_0p25"
echo "ron_std_0p25 = $&ron_std_0p25"
let leak_na_hvt_0p15  = 1e9*abs(i(vleak5))
let g_off_us_hvt_0p15 = 1e6*abs(i(vnear5))/1m
let ron_hvt_0p15      = 10m/abs(i(von5))
echo "leak_na_hvt_0p15 = $&leak_na_hvt_0p15"
echo "g_off_us_hvt_0p15 = $&g_off_us_hvt_0p15"
echo "ron_hvt_0p15 = $&ron_hvt_0p15"
.endc

.end
