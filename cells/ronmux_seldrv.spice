* ---------------------------------------------------------------------------
* ronmux_seldrv.spice : select-line driver of the decoder column, hand-written
* ---------------------------------------------------------------------------

.subckt ronmux_seldrv sel0 sel1 sel2 sel3 en s0 s0_b s1 s1_b s2 s2_b s3 s3_b en_b vdd vss

* address bit 0, true line through two stages and complement through one
XNF0      sel0_b      sel0         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPF0      sel0_b      sel0         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNT0      s0          sel0_b       vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPT0      s0          sel0_b       vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNC0      s0_b        sel0         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPC0      s0_b        sel0         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15

* address bit 1, true line through two stages and complement through one
XNF1      sel1_b      sel1         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPF1      sel1_b      sel1         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNT1      s1          sel1_b       vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPT1      s1          sel1_b       vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNC1      s1_b        sel1         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPC1      s1_b        sel1         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15

* address bit 2, true line through two stages and complement through one
XNF2      sel2_b      sel2         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPF2      sel2_b      sel2         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNT2      s2          sel2_b       vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPT2      s2          sel2_b       vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNC2      s2_b        sel2         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPC2      s2_b        sel2         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15

* address bit 3, true line through two stages and complement through one
XNF3      sel3_b      sel3         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPF3      sel3_b      sel3         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNT3      s3          sel3_b       vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPT3      s3          sel3_b       vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XNC3      s3_b        sel3         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPC3      s3_b        sel3         vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15

* enable, one stage
XNE       en_b        en           vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPE       en_b        en           vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15

.ends
