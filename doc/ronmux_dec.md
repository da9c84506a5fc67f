# ronmux_dec decoder slice and ronmux_seldrv select-line driver

## 1. Function

ronmux_dec is the decoder slice of one channel of the ronmux multiplexers. It decodes four address inputs and the enable, and drives the four control phases of its channel switch ronmux_sw. The slice is the same cell for every channel: the tiler picks its address by strapping each input to the true or the complement select line of its bit, and an unused input is strapped to the complement line of a select bit that is tied low, which is high, so that one slice serves N = 4, 8 and 16. Break-before-make is local to the slice, as the architecture, section 2.2, asks. A channel turns off as soon as its decode falls, and turns on only after a delay chain in the same slice has seen the decode high. A second delay then connects the bootstrap, about 2 ns after the first phase, which is the two-phase turn-on of fix R1 of the design review.

Every device of the slice holds at most the supply between any two of its terminals while the block is at rest, as the stress rows of the specification ask. Each internal node of a series stack has a keeper that ties it to a rail whenever its stack is open, and the delay chains keep the channel charge of their long gates off nodes that nothing else holds (section 3).

ronmux_seldrv drives the vertical select lines of a column of slices from the block's sel and en pins. It sits under the lowest slice, and its outputs continue upwards as the tiler's metal3 lines.

The schematics are cells/ronmux_dec.spice and cells/ronmux_seldrv.spice, written by hand. The layouts are drawn shape by shape by layout/cells/ronmux_dec.tcl and layout/cells/ronmux_seldrv.tcl with the shape procedures of layout/draw.tcl. The bench is benches/dec_slice.sp.

## 2. Ports

The ports of ronmux_dec are listed in the following table in the order of the schematic.

| port | direction | function | layout |
|---|---|---|---|
| a0 .. a3 | digital in | address inputs, all four high selects the channel | metal2 stubs across the select-line band, x 0.40 to 8.40 um, at y 8.62, 9.12, 10.62 and 11.12 um |
| en_b | digital in | high opens the channel | metal2 stub across the band at y 10.10 um, continued to x 8.85 um |
| phase1 | digital out | to the switch's plain gate and boost switch | metal2 at the right edge, y 2.90 um |
| phase1_b | digital out | complement of phase1, to the switch's PMOS and gate pull-down | metal2 at the right edge, y 3.60 um |
| phase2 | digital out | to the switch's bottom-plate switch | metal2 at the right edge, y 1.50 um |
| phase2_b | digital out | complement of phase2, to the bottom-plate reset | metal2 at the right edge, y 2.00 um |
| vdd | supply | 1.62 to 1.98 V | metal1 rail at the top edge |
| vss | supply | ground and substrate | metal1 rail at the bottom edge |

The ports of ronmux_seldrv are listed in the following table in the order of the schematic.

| port | direction | function | layout |
|---|---|---|---|
| sel0 .. sel3 | digital in | address bits | metal2 tracks from the left edge, y 4.22, 3.74, 3.26 and 2.78 um |
| en | digital in | enable, the ADC's sampling clock | metal2 track from the left edge, y 2.30 um |
| s0, s0_b .. s3, s3_b | digital out | true and complement select lines | metal3 stubs to the top edge at x = 0.80 + 0.80 * k um, k = 0 to 7 |
| en_b | digital out | enable line, high opens every channel | metal3 stub to the top edge at x 7.20 um |
| vdd | supply | 1.62 to 1.98 V | metal1 rail at the top edge |
| vss | supply | ground and substrate | metal1 rail at the bottom edge |

## 3. Operation

The decode is d = NOR3(NAND2(a0, a1), NAND2(a2, a3), en_b). When d rises, the phase 1 delay makes dd, and phase1_b = NAND2(d, dd) falls once dd is high. phase1 is the inverse of phase1_b. phase1 in turn feeds the phase 2 delay, whose output ee gives phase2_b = NAND2(d, ee) and its inverse phase2. When d falls, both NAND2 gates have d on a parallel PMOS, so phase1_b and phase2_b rise one stage after d and phase1 and phase2 fall one stage later. The turn-off path from an address line is therefore NAND2, NOR3 and one NAND2 to phase1_b, and the turn-on path adds the phase 1 delay.

The stack keepers are listed in the following table. Each holds its node at the rail of the open end of the stack, so that the node never floats. A floating stack node is pushed past a rail by the gate edges on both sides of it and then keeps that voltage for hundreds of nanoseconds, since only junction and subthreshold currents discharge it. With the full supply on the far side of its device that was a held pair voltage of up to 2.27 V at ff_1v98_m40 (section 7).

| node | stack | keeper | holds the node at | while |
|---|---|---|---|---|
| low01 | a0 NAND2 pull-down, vss - XNA0 - low01 - XNA1 - n01 | XKA0, PMOS on a0 | vdd | a0 is low |
| low23 | a2 NAND2 pull-down, vss - XNA3 - low23 - XNA2 - n23 | XKA3, PMOS on a3 | vdd | a3 is low |
| high2 | NOR3 pull-up, vdd - XPD2 - high2 - XPD3 - high1 - XPD1 - d | XKD2, NMOS on n23 | vss | n23 is high |
| high1 | the same | XKD1, NMOS on n23, and XKD3, NMOS on en_b | vss | n23 or en_b is high |
| low1 | phase1_b NAND2 pull-down, vss - XNP1 - low1 - XNP2 - phase1_b | XKP1, PMOS on dd | vdd | dd is low |

In the phase1_b NAND2, dd drives the NMOS next to vss and d the one next to the output, so that low1 sits at vss from the rise of dd to the reset of the chain and at vdd otherwise. The phase2_b NAND2 has d next to vss and ee next to the output. Its node low2 is at vss while d is high and follows phase2_b through XNR2 while ee is high; without a keeper its pairs stayed below the worst figures of section 6 in every run.

Each delay is slow on the rising edge of its input and fast on the falling one. In the phase 1 delay, d switches the short NMOS XNC1, which discharges c1 through XRC1, a long NMOS whose gate is tied to vdd. XRC1 sets the rate, and since its gate never moves, no edge couples through its channel. The load of c1 is the gate of XNC2, an NMOS of two fingers that also pulls dd down, and its PMOS XPC2 is short. In the phase 2 delay the first stage is a long NMOS XNE1 on phase1, whose charge is small against the large gate of XNE2, and the second stage is the long NMOS XNE2 with a short PMOS XPE2 of 2 um. On the fall of d or phase1 the reset PMOS XPC1 or XPE1 recharges c1 or e1 at once, and the chain clears in about the delay of two ordinary stages, so that a decode that falls and rises again within the delay does not skip it. The delay also filters decode glitches shorter than itself, such as the one a slice whose address differs in two bits may see when two select lines change at slightly different times.

The second stages have no long PMOS because the kit's models divide a channel's charge between drain and source, half each in the linear region and 40 % to the drain in saturation (xpart = 0). A long PMOS on the output of a second stage turned off on the reset edge and put its charge on dd or ee, which the long NMOS could not remove in time: dd reached 2.55 V at ff_1v98_m40 in the previous slice. The long NMOS of the present second stages takes charge from its drain too when it turns on, but the short PMOS is still on at that instant and returns it to vdd. MOS capacitors to a rail as delay loads were not used, since the MOS capacitor check of the architecture, section 3.4, takes any MOSFET with drain and source on one net and its gate on a net other than vdd, vss or a declared capacitor net for an error.

phase1_b rises one stage before phase1 falls at turn-off. The switch's PMOS and its gate pull-down XPD therefore start while XBOOST is still on for about one stage delay.

ronmux_seldrv drives each true line through two inverters and each complement line through one, and en_b through one. All thirteen inverters are of the same size. Matched paths would need a complement path of three stages or a pass gate in it, and were not drawn, because the skew is small and is measured inside the gap. In the schematic the true line s0 crosses 50 % 0.08 ns (ff_1v98_m40) to 0.17 ns (ss_1v62_m40) after s0_b when sel0 rises, and 0.04 to 0.11 ns before it when sel0 falls, since the complement then rises through a PMOS while the true line falls through an NMOS. A late true line delays the turn-on of the slice on it when sel0 rises, which widens the gap, so the skew works against the gap in neither direction of the bench's changes.

## 4. Devices

The devices of ronmux_dec are listed in the following table. All are nfet_01v8 and pfet_01v8 with one finger, except XNC2 with two.

| instance | model | W (um) | L (um) | function |
|---|---|---|---|---|
| XNA0, XNA1, XNA2, XNA3 | nfet_01v8 | 0.84 | 0.15 | address NAND2 pull-downs, in series pairs |
| XPA0, XPA1, XPA2, XPA3 | pfet_01v8 | 0.84 | 0.15 | address NAND2 pull-ups |
| XKA0, XKA3 | pfet_01v8 | 0.84 | 0.15 | keepers of low01 and low23 |
| XND1, XND2, XND3 | nfet_01v8 | 1.0 | 0.15 | decode NOR3 pull-downs, which end the channel |
| XPD1, XPD2, XPD3 | pfet_01v8 | 1.0 | 0.15 | decode NOR3 pull-ups, in series |
| XKD1, XKD2, XKD3 | nfet_01v8 | 1.0 | 0.15 | keepers of high1 and high2 |
| XNC1 | nfet_01v8 | 0.42 | 0.3 | phase 1 delay, first-stage switch |
| XRC1 | nfet_01v8 | 0.42 | 1.7 | phase 1 delay, first-stage resistance, gate on vdd |
| XPC1 | pfet_01v8 | 0.84 | 0.15 | phase 1 delay, first-stage reset |
| XNC2 | nfet_01v8 | 2.8, two fingers | 0.35 | phase 1 delay, second stage and load of c1 |
| XPC2 | pfet_01v8 | 0.84 | 0.15 | phase 1 delay, second-stage pull-up |
| XNP1, XNP2 | nfet_01v8 | 2.0 | 0.15 | phase1_b NAND2 pull-downs, dd then d from vss |
| XPP1, XPP2 | pfet_01v8 | 2.0 | 0.15 | phase1_b NAND2 pull-ups, drive the switch's 12 um PMOS gate |
| XKP1 | pfet_01v8 | 0.42 | 0.15 | keeper of low1 |
| XNQ1, XPQ1 | nfet_01v8, pfet_01v8 | 1.0, 1.26 | 0.15 | phase1 inverter |
| XNE1 | nfet_01v8 | 0.42 | 1.6 | phase 2 delay, slow first stage |
| XPE1 | pfet_01v8 | 0.84 | 0.15 | phase 2 delay, first-stage reset |
| XNE2 | nfet_01v8 | 2.0 | 2.7 | phase 2 delay, second stage and load of e1 |
| XPE2 | pfet_01v8 | 2.0 | 0.15 | phase 2 delay, second-stage pull-up |
| XNR1, XNR2 | nfet_01v8 | 1.0 | 0.15 | phase2_b NAND2 pull-downs, d then ee from vss |
| XPR1, XPR2 | pfet_01v8 | 1.26 | 0.15 | phase2_b NAND2 pull-ups |
| XNS1, XPS1 | nfet_01v8, pfet_01v8 | 1.0, 1.26 | 0.15 | phase2 inverter |

The loads of the switch are small except on phase1_b, which carries the gate of the 12 um pfet_01v8_hvt XMP with its two fingers and the gate of XPD. The phase1_b NAND2 is therefore the largest gate of the slice. XKA0, XKA3 and XKD1 to XKD3 take the width of the row they stand in, since a keeper's width only sets how fast it recovers its node. The lengths of XRC1, XNE1 and XNE2 and the width of XNC2 were set with the slice bench and the block benches, and the width of XPC2 on the extracted block (section 7).

The devices of ronmux_seldrv are thirteen inverters of an nfet_01v8 of 1.0 um and a pfet_01v8 of 2.0 um, both at L = 0.15 um: XNF and XPF make sel_k_b, XNT and XPT drive the true line s_k from it, XNC and XPC drive the complement line s_k_b from sel_k, and XNE and XPE drive en_b. Each line is sized for sixteen slices, 50 fF of metal3 line and the stubs, which in a column of sixteen is eight NAND2 inputs on each address line, with a keeper gate beside each a0 and a3 input, and sixteen NOR3 and keeper inputs on en_b.

## 5. Layout

ronmux_dec is drawn on a 13.00 by 12.73 um frame, the height of ronmux_sw, with the origin at its lower left corner. The vss rail with its substrate tap runs along the bottom edge and the vdd rail with an n-tap along the top. Two tiers share one n-well in the middle, which has its own n-taps under a metal1 vdd strap that a riser at the right end, x 12.34 um, ties to the top rail. Tier A, on the vss rail, holds the phase 2 delay and the four drivers, NMOS below and PMOS above. Tier B is mirrored, PMOS on the middle well and NMOS under the vdd rail, and holds the decode, its keepers and the phase 1 delay. Tier B's NMOS sources reach vss through a metal1 strap under the vdd rail, which a riser at the left edge ties to the bottom rail.

Tier B holds, from the left, the a0 NAND2, the a2 NAND2, the NOR3 and the phase 1 delay. The keeper of each NAND2 stands at the left end of its PMOS row and shares the vdd diffusion of the NAND2's first pull-up, whose gate it joins through a poly bridge above the row. Its drain reaches the stack node on the NMOS row in metal1. The three keepers of the NOR3 continue its NMOS row to the right, and high1 and high2 come to them in metal1 from the PMOS row. In the phase 1 delay the switch XNC1 and the resistance XRC1 share one row under the top strap, XNC2 stands below XRC1, and XRC1's gate reaches the vdd riser through a poly pad.

Tier A holds, from the left, the phase 2 delay, the phase 2 driver and the phase 1 driver with its keeper. XNE1 stands upright at the left edge with its source on the vss rail, and its gate comes up the edge in poly to the reset PMOS XPE1, so that the 2.7 um gate of XNE2 fits in the row. d crosses from tier B to tier A in metal1 at x 5.885 um, the NOR3 output column, and passes under the vdd strap in local interconnect. dd comes down in metal2 at x 11.215 um, right of the select-line band, and runs left over the phase 1 driver at y 4.35 um.

Inside the select-line band, x 0.40 to 8.40 um, the slice has metal2 only in its five input stubs, and it has no metal3 and no via2 anywhere. The stubs are 0.32 um wide and at least 0.50 um apart, centre to centre, which leaves 0.15 um to a neighbour for a via2 pad of 0.38 um. Each input reaches its gates through a via1 on its stub at x 1.615 (a0), 2.315 (a1), 6.735 and 8.685 (en_b), 4.515 (a2) and 3.815 um (a3). The en_b stub continues 0.45 um past the band to its second via, where no select line runs. The four outputs leave the drivers on metal1 at their own heights and meet their metal2 stubs at a via column at x 10.15 um. Apart from the rails and the output stubs every shape is at least 0.50 um from the right edge.

ronmux_seldrv is drawn on a 10.90 by 7.48 um frame with the same rails. Its thirteen inverters stand in one row, paired on shared source columns: for each bit a buffer pair makes sel_b and the true line, and two neighbouring bits share a pair for their complement lines. The inputs arrive on metal2 tracks in the gap between the NMOS and PMOS rows. The outputs leave their drain columns on metal2 tracks over the PMOS row, four levels in all, to metal3 stubs of 0.40 um width on the select-line pitch, which reach the top edge.

Both cells pass the KLayout deck and Magic's full rules, and both match their schematics (`signoff run build/dec/dec.toml --only drc,lvs` on a private configuration that lists the two cells with parasitics = "rc"; LVS merges the two fingers of XNC2 into the schematic's one device). The sign-off gives their bounding boxes as 166.34 and 82.24 um2, because the p+ implant that Magic writes around the bottom tap reaches 0.065 um below the frame, as it does in ronmux_sw. `signoff extract build/dec/dec.toml ronmux_dec ronmux_seldrv` gives 44.7 fF of wiring in the slice, with 420 wiring resistors, and 33.3 fF in the driver. The slice is 2.10 um wider than before, which took ronmux8 from 3578.8 to 3821.1 um2 before the sampling capacitor and the decoupling were placed, and takes the present block from 4511.4 to 4809.1 um2.

## 6. Measured figures

The bench benches/dec_slice.sp drives one ronmux_seldrv with sixteen slices on its lines at the addresses of a column of sixteen, each line with 50 fF of metal3. Slices A (address 0) and B (address 1) each drive one ronmux_sw schematic, with out tied to vss through 1 pF and the inputs of A and B from stiff sources. en rises at 20 ns with sel at 0, then sel0 changes every 40 ns: A to B, B to A, A to B, B to A. The inputs are 0.1 V on A and 1.7 V on B for the first two changes and swapped for the last two, so that each direction is seen with the old channel low and high. A channel counts as on while its NMOS gate is 0.3 V above the lower of in and out or its PMOS gate 0.3 V below the higher. Each figure below is the worst of the four changes.

| figure | definition |
|---|---|
| t_on1 | decode rise to phase1 rise, both at 50 % |
| t_on2 | phase1 rise to phase2 rise, both at 50 %, least of the four |
| t_off | decode fall to phase1 fall, both at 50 % |
| gap | last instant the old channel is on to the first instant the new one is on, least of the four |
| t_turn_on | sel0 edge at 50 % to the first instant the new channel is on |
| t_en_on | en edge at 50 % to the first instant channel A is on |
| t_edge | slowest 10 to 90 % edge of the new channel's phase1, phase1_b and phase2 and the old channel's phase1_b |
| t_select | sel0 edge to the true line s0 at 50 % |

The schematic figures come from `make slice`, which runs the bench at the three corners in build/slice in 72 s on one core. The extracted figures come from the same loop in a run folder of this work, with the netlists that `signoff extract build/dec/dec.toml ronmux_dec ronmux_seldrv` writes with wire resistance and capacitance in place of the two schematics. The switch is its schematic in both. The figures of the previous slice, from the same bench, are given in brackets where they were recorded. The targets of the architecture, section 2.2, are a gap of at least 0.3 ns at ff_1v98_m40 and a turn-on of at most 3 ns at ss_1v62_m40.

| figure (ns) | target | schematic tt | schematic ff_1v98_m40 | schematic ss_1v62_m40 | extracted tt | extracted ff_1v98_m40 | extracted ss_1v62_m40 |
|---|---|---|---|---|---|---|---|
| t_on1 | | 0.780 (0.788) | 0.501 (0.539) | 1.043 (1.129) | 1.075 (1.117) | 0.707 (0.755) | 1.493 (1.655) |
| t_on2 | about 2 | 1.679 (1.747) | 0.992 (1.076) | 2.108 (2.158) | 1.962 (2.197) | 1.202 (1.376) | 2.486 (2.822) |
| t_off | | 0.118 (0.127) | 0.096 (0.094) | 0.181 (0.190) | 0.180 (0.192) | 0.138 (0.144) | 0.271 (0.295) |
| gap | 0.3 at ff_1v98_m40 | 0.610 (0.569) | 0.405 (0.406) | 0.958 (0.960) | 0.921 (0.883) | 0.635 (0.637) | 1.499 (1.526) |
| t_turn_on | 3 at ss_1v62_m40 | 1.213 (1.193) | 0.853 (0.858) | 1.769 (1.784) | 1.800 (1.776) | 1.282 (1.300) | 2.700 (2.740) |
| t_en_on | | 1.298 (1.231) | 0.896 (0.876) | 1.791 (1.766) | 1.907 | 1.349 | 2.743 (2.73) |
| t_edge | | 0.136 (0.141) | 0.123 (0.123) | 0.167 (0.174) | 0.196 (0.200) | 0.171 (0.171) | 0.247 (0.253) |
| t_select | | 0.253 (0.225) | 0.217 (0.187) | 0.367 (0.330) | 0.375 (0.338) | 0.325 (0.290) | 0.549 (0.500) |

The phase 2 delay is 2 to 8 % shorter than in the previous slice in the schematic and 11 to 13 % shorter after extraction. The turn-on from a sel edge is within 2 % of the previous one in both, and t_select grew by 0.03 to 0.05 ns with the keepers' gates on the address lines. In the extraction the true line s0 crosses 50 % 0.13 to 0.27 ns after s0_b when sel0 rises and 0.05 to 0.15 ns before it when sel0 falls. Each extracted run, with sixteen extracted slices of 420 wiring resistors each, took 701 to 797 s on one core, against about 6 minutes for the previous slice.

The block rows were measured on the extracted ronmux8 of commit 2b6d117, with its sampling capacitor and vref decoupling, by `signoff run signoff/ronmux8.toml --only spec`. They are given in the following table. The pair of a stress figure names the two nets, X_k standing for the net X of channel k.

| corner | stress, held (V) | pair | stress_peak (V) | pair | bbm gap (ns) | turn-on from sel (ns) | turn-on from en (ns) | ron_max (ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.847 | ee_7 to phase2_b_7 | 1.983 | s1 to vdd | 0.818 | 1.778 | 1.871 | 258.9 |
| ss_1v62_m40 | 1.703 | switch 2 gate to out | 1.917 | ee_3 to vss | 1.366 | 2.678 | 2.764 | 519.2 |
| ss_1v62_125 | 1.704 | switch 7 gate to in7 | 1.808 | s1 to vss | 1.205 | 2.648 | 2.846 | 446.6 |
| ff_1v98_m40 | 1.984 | phase1_3 to switch 3 boost_drive | 2.145 | ee_6 to vss | 0.567 | 1.255 | 1.309 | 161.0 |
| ff_1v98_125 | 1.984 | d_5 to phase1_b_5 | 2.130 | vdd to r1_3 | 0.658 | 1.472 | 1.550 | 250.8 |
| ff_1v62_125 | 1.702 | switch 2 gate to out | 1.771 | switch 7 cb_bottom to in7 | 0.876 | 1.880 | 1.995 | 322.6 |
| sf_1v62_m40 | 1.703 | switch 2 gate to out | 1.903 | ee_1 to vss | 1.271 | 2.389 | 2.443 | 343.3 |
| sf_1v62_125 | 1.703 | switch 5 gate to in5 | 1.792 | s1 to vdd | 1.062 | 2.233 | 2.376 | 353.6 |
| fs_1v62_m40 | 1.703 | switch 3 gate to out | 1.895 | ee_6 to vss | 0.984 | 2.072 | 2.178 | 389.3 |
| fs_1v62_125 | 1.703 | switch 2 gate to in2 | 1.808 | s1 to vss | 0.973 | 2.208 | 2.383 | 406.4 |

Both stress rows hold at every corner, against 2.0 and 2.2 V. The held figure at the fast corners, 1.984 V, is the full 1.98 V supply across one device, between phase1 and boost_drive in switch 3 at ff_1v98_m40 and between d and phase1_b in slice 5 at ff_1v98_125. The switch's design note gives the first pair as 1.983 V for the leaf. The peaks at the fast corners are the overshoot of ee past vdd when e1 rises on the reset edge, the undershoot of r1 below vss when XNC1 turns off, and the select line s1, which the edges of the complement lines beside it pull past a rail before its own second inverter turns. The least gap of the bbm row is 0.567 ns at ff_1v98_m40. In the CI run of commit 99e30b0 the previous slice gave 0.591 ns at ff_1v98_125, 2.269 V held and 2.573 V at any instant, on the same block.

The least gap lies in a change from channel 0 to channel 1 at every corner but sf_1v62_m40, where it lies in the change from 4 to 5. Both change only sel0 with the old channel at 0.1 V and the new one at 1.7 V.

The same rows were first measured in this work on the block of commit 30e6af6, which had neither the capacitor nor the decoupling, with `signoff sim` one corner at a time. They differed from the table above by at most 2 mV in the stress rows, 3 ps in the gap and 12 ohm in ron_max.

## 7. Pair voltages in the block

The previous slice failed both stress rows of the block (the document ronmux block tiling, section 6): 2.268 V held and 2.549 V at any instant at ff_1v98_m40 in a run of this work, 2.574 V peak at ff_1v98_125 in the CI run. The held figure was the drain-source voltage across a stack node left floating past a rail, high1 of the NOR3 pull-up after en fell and low01 of the a0 NAND2 after its address lines fell, and phase2_b to low2 at 2.20 V; the peaks were dd and ee, 2.55 and 2.47 V, from the long PMOS of each second stage.

A schematic change tried before, with keepers, reordered stacks and short delay stages loaded by nfet capacitors, gave 1.870 and 2.120 V at tt, 2.007 and 2.304 V at ff_1v98_m40 and 2.005 and 2.266 V at ff_1v98_125 on the schematic block. It left two things unexplained, which this work settled. The schematic block has no wiring capacitance on the select lines, which switch in about 40 ps there against 150 ps falling and 350 ps rising in the extracted block at ff_1v98_m40, so the schematic block overstates every coupling from the lines. And its held figure of 2.007 V, the switch's boost_drive to cb_top, came from the schematic switch, whose boosted top plate stays 0.15 V higher than in the extraction; the extracted switch holds that pair at 1.87 V. The nfet capacitors would also be errors of the MOS capacitor check (section 3).

Candidates were therefore judged on the extracted block with the slice's devices replaced by those of a schematic candidate, each given drain and source areas of 0.29 um times its width, while the wiring capacitance of the drawn slice and the whole extracted switch and driver stayed. This was done with the stress and bbm benches in a run folder of this work and is no make target; on the previous slice it gave 2.273 and 2.542 V at ff_1v98_m40 against 2.268 and 2.549 V from the extraction. The following table gives the candidates, each at ff_1v98_m40 unless it says otherwise.

| candidate | held (V) | peak (V) | what limited it |
|---|---|---|---|
| keepers on the six nodes of section 3, both driver NAND2 stacks reordered, the previous first stages, second stages of a long NMOS (1.0/1.4 and 2.0/2.4 um) and a short 2 um PMOS | 1.984 | 2.144 | the line s1; t_on1 fell to 0.593 ns and t_on2 to 1.447 ns at tt in the schematic slice bench |
| a candidate with all keepers and NAND2 pull-ups of 0.42 um, less XKD1 | 2.153 | 2.180 | high1 at -0.17 V while n01 is high, held |
| the same less XKD1 and XKP1 | 2.146 | 2.173 | low1 below vss, phase1_b to low1 held |
| the same less XKD1, XKP1, XKA0 and XKA3 | 2.198 | 2.199 | low01 below vss, n01 to low01 held |
| a later candidate less XKD2 | 2.173 | 2.179 | high2 floating while en is low, high2 to high1 held |
| phase1_b NAND2 with d next to vss, as before, and no XKP1 | 1.984 | 2.330 | dd past vdd |
| phase 1 delay with a first stage of 0.42/1.0 um and no XRC1 | 1.984 | 2.163 | c1 pushed below vss by XNC1's charge when d falls |
| phase 2 delay with the previous 2.0/1.2 um PMOS in its second stage and a reset PMOS of 0.42/0.3 um, e1 rising in 0.7 ns, schematic block with the weaker line drivers below | 1.997 | 2.248 | ee past vdd from the long PMOS |
| phase 2 delay with a second stage of a 4.0/0.6 um NMOS and a 0.42 um PMOS | 1.984 | 2.239 | ee past vdd from the long NMOS, not returned to vdd |
| the slice of section 4, drawn | 1.984 | 2.145 | ee, with the line s1 at 2.141 V |

Weaker line inverters in ronmux_seldrv, 0.42 and 0.84 um wide, lowered the slice's largest peak on the schematic block from 2.273 to 2.183 V for one candidate. On the extraction the lines are slow enough already, and the driver was left as it is.

The drawn slice then went through two layouts, each measured with the commands of section 6.

| layout | change | stress held, worst corner (V) | stress_peak, worst corner (V) | bbm gap, least (ns) | turn-on from sel at ss_1v62_m40 (ns) |
|---|---|---|---|---|---|
| first | XPC2 of 0.42 um | 1.984, ff_1v98_m40 | 2.145, ff_1v98_m40 | 0.636, ff_1v98_m40 | 2.876 |
| second, present | XPC2 of 0.84 um | 1.984, ff_1v98_m40 | 2.145, ff_1v98_m40 | 0.568, ff_1v98_m40 | 2.677 |

The first layout met both rows at every corner, but turned on 0.28 ns later than the previous slice at ss_1v62_m40, and 3.08 ns after en at ss_1v62_125. The weak XPC2 charged dd, whose metal2 runs from tier B to tier A, too slowly. The wider XPC2 of the second layout gives back 0.20 ns of it at the cost of 0.07 ns of gap at ff_1v98_m40.

## 8. Open items

- The stress_peak row has 0.055 V of margin at ff_1v98_m40. The largest peaks there are ee of the phase 2 delay (2.145 V), the select line s1 (2.141 V), r1 of the phase 1 delay (2.130 V), e1 to ee (2.120 V) and dd to low1 (2.118 V). A wider XPE2 or a longer reset of e1 would lower ee, and matched true and complement paths in ronmux_seldrv would lower the lines.
- The held figure of 1.984 V at the fast corners is the switch's full-supply pair, 16 mV under the row.
- The phase 2 delay is up to 8 % shorter than before in the schematic slice bench and up to 13 % after extraction, 1.202 against 1.376 ns at ff_1v98_m40. It does not grow, so the settling budget loses nothing to it, and the stress bench, which holds the case of fix R1 with stiff sources, met its rows with it. A longer XNE2 would restore it at the cost of some of the ee margin.
- The bench runs the switch as its schematic. The minimum en low pulse of the block is the switch's 5 ns plus the slice's turn-off and turn-on delays. It was not measured as a bench figure.
- The behaviour with en high from power-up (fix R4) is judged for pair voltages inside the block stress bench, whose figures of section 6 include it, and for the on-resistance by the powerup bench of the block (the document ronmux block tiling, section 8). In that case at ff_1v98_m40, phase 2 of channel 3 rises during the supply ramp before phase 1, since e1 has not charged and the short XPE2 holds ee at vdd, and the channel's NMOS gate settles at 1.1 V without a boost, where the previous slice boosted it to 2.5 V. Fix R4 asks en to be low for 20 ns after power-up. Mismatch between slices (make mc500) was not simulated.
- The address glitch filtering of section 3 was reasoned from the delays, not measured with a multi-bit change.
- The keepers were judged in ronmux8, where a3 is constant and XKA3 never switches. Their action in ronmux16 follows that of XKA0 but was not simulated; ronmux4 and ronmux16 pass drc and lvs with the slice (`signoff run signoff/ronmux_tiles.toml --only drc,lvs`).
- `make slice` runs the bench on the schematics at the three corners of section 6. The extracted runs are not a make target.
- ronmux_seldrv has the same rails as the slice, vss at the bottom and vdd at the top, so the tiler places the lowest slice 0.60 um above it.
