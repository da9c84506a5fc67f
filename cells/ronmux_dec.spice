* ---------------------------------------------------------------------------
* ronmux_dec.spice : break-before-make decoder slice, hand-written
* ---------------------------------------------------------------------------

.subckt ronmux_dec a0 a1 a2 a3 en_b phase1 phase1_b phase2 phase2_b vdd vss

* address decode, d = a0 a1 a2 a3 and not en_b
XNA0      low01       a0           vss        vss    sky130_fd_pr__nfet_01v8      w=0.84 l=0.15
XNA1      n01         a1           low01      vss    sky130_fd_pr__nfet_01v8      w=0.84 l=0.15
XPA0      n01         a0           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XPA1      n01         a1           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XNA2      n23         a2           low23      vss    sky130_fd_pr__nfet_01v8      w=0.84 l=0.15
XNA3      low23       a3           vss        vss    sky130_fd_pr__nfet_01v8      w=0.84 l=0.15
XPA2      n23         a2           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XPA3      n23         a3           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XND1      d           n01          vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XND2      d           n23          vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XND3      d           en_b         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPD3      high2       en_b         high1      vdd    sky130_fd_pr__pfet_01v8      w=1.0  l=0.15
XPD2      vdd         n23          high2      vdd    sky130_fd_pr__pfet_01v8      w=1.0  l=0.15
XPD1      d           n01          high1      vdd    sky130_fd_pr__pfet_01v8      w=1.0  l=0.15

* stack keepers, each stack node at a rail while its stack is off
XKA0      low01       a0           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XKA3      low23       a3           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XKD1      high1       n23          vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XKD2      high2       n23          vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XKD3      high1       en_b         vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15

* phase 1 delay, slow on the rising edge of d and fast on its fall
XNC1      c1          d            r1         vss    sky130_fd_pr__nfet_01v8      w=0.42 l=0.3
XRC1      r1          vdd          vss        vss    sky130_fd_pr__nfet_01v8      w=0.42 l=1.7
XPC1      c1          d            vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XNC2      dd          c1           vss        vss    sky130_fd_pr__nfet_01v8      w=2.8  l=0.35
XPC2      dd          c1           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15

* phase 1 driver, phase1_b = not (d and dd)
XNP1      low1        dd           vss        vss    sky130_fd_pr__nfet_01v8      w=2.0  l=0.15
XNP2      phase1_b    d            low1       vss    sky130_fd_pr__nfet_01v8      w=2.0  l=0.15
XPP1      phase1_b    dd           vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XPP2      phase1_b    d            vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15
XKP1      low1        dd           vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15
XNQ1      phase1      phase1_b     vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPQ1      phase1      phase1_b     vdd        vdd    sky130_fd_pr__pfet_01v8      w=1.26 l=0.15

* phase 2 delay from phase1
XNE1      e1          phase1       vss        vss    sky130_fd_pr__nfet_01v8      w=0.42 l=1.6
XPE1      e1          phase1       vdd        vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
XNE2      ee          e1           vss        vss    sky130_fd_pr__nfet_01v8      w=2.0  l=2.7
XPE2      ee          e1           vdd        vdd    sky130_fd_pr__pfet_01v8      w=2.0  l=0.15

* phase 2 driver, phase2_b = not (d and ee)
XNR1      low2        d            vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XNR2      phase2_b    ee           low2       vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPR1      phase2_b    ee           vdd        vdd    sky130_fd_pr__pfet_01v8      w=1.26 l=0.15
XPR2      phase2_b    d            vdd        vdd    sky130_fd_pr__pfet_01v8      w=1.26 l=0.15
XNS1      phase2      phase2_b     vss        vss    sky130_fd_pr__nfet_01v8      w=1.0  l=0.15
XPS1      phase2      phase2_b     vdd        vdd    sky130_fd_pr__pfet_01v8      w=1.26 l=0.15

.ends
