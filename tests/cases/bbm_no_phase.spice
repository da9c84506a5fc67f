* ---------------------------------------------------------------------------
* bbm_no_phase.spice : flat block without the phase1_b line of channel 2
* ---------------------------------------------------------------------------

* Channel 2 calls its phase1_b line by a name of its own.

.subckt ronmux8 in0 in1 in2 in3 in4 in5 in6 in7 out top sel0 sel1 sel2 en vref vdd vss
X0 in0 xswitch0_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 in0 phase1_b_0__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R0 xswitch0_gate xswitch0_gate__a_1 12.5
R1 phase1_b_0 phase1_b_0__a_2 8.1
C0 xswitch0_gate__a_1 vss 1.5f
X2 in1 xswitch1_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 in1 phase1_b_1__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R2 xswitch1_gate xswitch1_gate__a_1 12.5
R3 phase1_b_1 phase1_b_1__a_2 8.1
C1 xswitch1_gate__a_1 vss 1.5f
X4 in2 xswitch2_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 in2 xdecoder2_nb__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R4 xswitch2_gate xswitch2_gate__a_1 12.5
R5 xdecoder2_nb xdecoder2_nb__a_2 8.1
C2 xswitch2_gate__a_1 vss 1.5f
X6 in3 xswitch3_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 in3 phase1_b_3__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R6 xswitch3_gate xswitch3_gate__a_1 12.5
R7 phase1_b_3 phase1_b_3__a_2 8.1
C3 xswitch3_gate__a_1 vss 1.5f
X8 in4 xswitch4_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X9 in4 phase1_b_4__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R8 xswitch4_gate xswitch4_gate__a_1 12.5
R9 phase1_b_4 phase1_b_4__a_2 8.1
C4 xswitch4_gate__a_1 vss 1.5f
X10 in5 xswitch5_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X11 in5 phase1_b_5__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R10 xswitch5_gate xswitch5_gate__a_1 12.5
R11 phase1_b_5 phase1_b_5__a_2 8.1
C5 xswitch5_gate__a_1 vss 1.5f
X12 in6 xswitch6_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X13 in6 phase1_b_6__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R12 xswitch6_gate xswitch6_gate__a_1 12.5
R13 phase1_b_6 phase1_b_6__a_2 8.1
C6 xswitch6_gate__a_1 vss 1.5f
X14 in7 xswitch7_gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X15 in7 phase1_b_7__a_2 out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
R14 xswitch7_gate xswitch7_gate__a_1 12.5
R15 phase1_b_7 phase1_b_7__a_2 8.1
C7 xswitch7_gate__a_1 vss 1.5f
.ends
