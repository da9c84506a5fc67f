# ronmux_dec decoder slice and ronmux_seldrv select-line driver

## 1. Function

ronmux_dec is the decoder slice of one channel of the ronmux multiplexers. It decodes four address inputs and the enable, and drives the four control phases of its channel switch ronmux_sw. The slice is the same cell for every channel: the tiler picks its address by strapping each input to the true or the complement select line of its bit, and an unused input is strapped to the complement line of a select bit that is tied low, which is high, so that one slice serves N = 4, 8 and 16. Break-before-make is local to the slice, as the architecture, section 2.2, asks. A channel turns off as soon as its decode falls, and turns on only after a delay chain in the same slice has seen the decode high. A second delay then connects the bootstrap, about 2 ns after the first phase, which is the two-phase turn-on of fix R1 of the design review.

ronmux_seldrv drives the vertical select lines of a column of slices from the block's sel and en pins. It sits under the lowest slice, and its outputs continue upwards as the tiler's metal3 lines.

The schematics are cells/ronmux_dec.spice and cells/ronmux_seldrv.spice, written by hand. The layouts are drawn shape by shape by layout/cells/ronmux_dec.tcl and layout/cells/ronmux_seldrv.tcl with the shape procedures of layout/draw.tcl. The bench is benches/dec_slice.sp.

## 2. Ports

The ports of ronmux_dec are listed in the following table in the order of the schematic.

| port | direction | function | layout |
|---|---|---|---|
| a0 .. a3 | digital in | address inputs, all four high selects the channel | metal2 stubs across the select-line band, x 0.40 to 8.40 um, at y 8.62, 9.12, 10.62 and 11.12 um |
| en_b | digital in | high opens the channel | metal2 stub across the band at y 10.02 um |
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

The decode is d = NOR3(NAND2(a0, a1), NAND2(a2, a3), en_b). When d rises, a delay of two inverters makes dd, and phase1_b = NAND2(d, dd) falls once dd is high. phase1 is the inverse of phase1_b. phase1 in turn feeds a second delay of two inverters, whose output ee gives phase2_b = NAND2(d, ee) and its inverse phase2. When d falls, both NAND2 gates have d on a parallel PMOS, so phase1_b and phase2_b rise one stage after d and phase1 and phase2 fall one stage later. The turn-off path from an address line is therefore NAND2, NOR3 and one NAND2 to phase1_b, and the turn-on path adds the first delay.

Each delay is slow on its rising edge and fast on its fall. Its first inverter has a long NMOS of 0.42 um width, which discharges the gates of the second inverter, whose NMOS and PMOS are both wide and long. The second inverter drives only the NAND2 input. On the fall of d the first inverter's short PMOS recharges the node at once and the chain clears in about the delay of two ordinary stages, so that a decode that falls and rises again within the delay does not skip it. The delay also filters decode glitches shorter than itself, such as the one a slice whose address differs in two bits may see when two select lines change at slightly different times.

phase1_b rises one stage before phase1 falls at turn-off. The switch's PMOS and its gate pull-down XPD therefore start while XBOOST is still on for about one stage delay.

ronmux_seldrv drives each true line through two inverters and each complement line through one, and en_b through one. All thirteen inverters are of the same size. Matched paths would need a complement path of three stages or a pass gate in it, and were not drawn, because the skew is small and is measured inside the gap. In the schematic the true line s0 crosses 50 % 0.07 ns (ff_1v98_m40) to 0.14 ns (ss_1v62_m40) after s0_b when sel0 rises, and 0.04 to 0.08 ns before it when sel0 falls, since the complement then rises through a PMOS while the true line falls through an NMOS. A late true line delays the turn-on of the slice on it when sel0 rises, which widens the gap, so the skew works against the gap in neither direction of the bench's changes.

## 4. Devices

The devices of ronmux_dec are listed in the following table. All are nfet_01v8 and pfet_01v8 with one finger.

| instance | model | W (um) | L (um) | function |
|---|---|---|---|---|
| XNA0, XNA1, XNA2, XNA3 | nfet_01v8 | 0.84 | 0.15 | address NAND2 pull-downs, in series pairs |
| XPA0, XPA1, XPA2, XPA3 | pfet_01v8 | 0.84 | 0.15 | address NAND2 pull-ups |
| XND1, XND2, XND3 | nfet_01v8 | 1.0 | 0.15 | decode NOR3 pull-downs, which end the channel |
| XPD1, XPD2, XPD3 | pfet_01v8 | 1.0 | 0.15 | decode NOR3 pull-ups, in series |
| XNC1 | nfet_01v8 | 0.42 | 0.8 | phase 1 delay, slow first stage |
| XPC1 | pfet_01v8 | 0.84 | 0.15 | phase 1 delay, first-stage reset |
| XNC2, XPC2 | nfet_01v8, pfet_01v8 | 1.0 | 0.7 | phase 1 delay, second stage and load |
| XNP1, XNP2 | nfet_01v8 | 2.0 | 0.15 | phase1_b NAND2 pull-downs, d then dd from vss |
| XPP1, XPP2 | pfet_01v8 | 2.0 | 0.15 | phase1_b NAND2 pull-ups, drive the switch's 12 um PMOS gate |
| XNQ1, XPQ1 | nfet_01v8, pfet_01v8 | 1.0, 1.26 | 0.15 | phase1 inverter |
| XNE1 | nfet_01v8 | 0.42 | 1.5 | phase 2 delay, slow first stage |
| XPE1 | pfet_01v8 | 0.84 | 0.15 | phase 2 delay, first-stage reset |
| XNE2, XPE2 | nfet_01v8, pfet_01v8 | 2.0 | 1.2 | phase 2 delay, second stage and load |
| XNR1, XNR2 | nfet_01v8 | 1.0 | 0.15 | phase2_b NAND2 pull-downs |
| XPR1, XPR2 | pfet_01v8 | 1.26 | 0.15 | phase2_b NAND2 pull-ups |
| XNS1, XPS1 | nfet_01v8, pfet_01v8 | 1.0, 1.26 | 0.15 | phase2 inverter |

The loads of the switch are small except on phase1_b, which carries the gate of the 12 um pfet_01v8_hvt XMP with its two fingers and the gate of XPD. The phase1_b NAND2 is therefore the largest gate of the slice. The gate lengths of the two delays were set on the extracted slice, section 6.

The devices of ronmux_seldrv are thirteen inverters of an nfet_01v8 of 1.0 um and a pfet_01v8 of 2.0 um, both at L = 0.15 um: XNF and XPF make sel_k_b, XNT and XPT drive the true line s_k from it, XNC and XPC drive the complement line s_k_b from sel_k, and XNE and XPE drive en_b. Each line is sized for sixteen slices, 50 fF of metal3 line and the stubs, which in a column of sixteen is eight NAND2 inputs on each address line and sixteen NOR3 inputs on en_b.

## 5. Layout

ronmux_dec is drawn on a 10.90 by 12.73 um frame, the height of ronmux_sw, with the origin at its lower left corner. The vss rail with its substrate tap runs along the bottom edge and the vdd rail with an n-tap along the top. Two tiers share one n-well in the middle, which has its own n-taps under a metal1 vdd strap that a riser at x 2.59 um ties to the top rail. Tier A, on the vss rail, holds the phase 2 delay and the four drivers, NMOS below and PMOS above. Tier B is mirrored, PMOS on the middle well and NMOS under the vdd rail, and holds the decode and the phase 1 delay. Tier B's NMOS sources reach vss through a metal1 strap under the vdd rail, which a riser at the left edge ties to the bottom rail. The strap is split where the vdd riser crosses it, and its local interconnect joins the two halves. d crosses from tier B to tier A in metal1 and passes under the vdd strap in local interconnect. dd crosses in metal2 right of the select-line band.

Inside the select-line band, x 0.40 to 8.40 um, the slice has metal2 only in its five input stubs, and it has no metal3 and no via2 anywhere. The stubs are 0.32 um wide and at least 0.50 um apart, centre to centre, which leaves 0.15 um to a neighbour for a via2 pad of 0.38 um. Each input reaches its gate through a via1 on its stub at x 1.115 (a0), 1.815 (a1), 3.865 (en_b), 5.855 (a2) and 6.555 um (a3). The four outputs leave the drivers on metal1 at their own heights and meet their metal2 stubs at a via column at x 9.05 um. Apart from the rails and the output stubs every shape is at least 0.50 um from the right edge.

ronmux_seldrv is drawn on a 10.90 by 7.48 um frame with the same rails. Its thirteen inverters stand in one row, paired on shared source columns: for each bit a buffer pair makes sel_b and the true line, and two neighbouring bits share a pair for their complement lines. The inputs arrive on metal2 tracks in the gap between the NMOS and PMOS rows. The outputs leave their drain columns on metal2 tracks over the PMOS row, four levels in all, to metal3 stubs of 0.40 um width on the select-line pitch, which reach the top edge.

Both cells pass the KLayout deck and Magic's full rules, and both match their schematics (`signoff run build/dec/dec.toml --only drc`, `--only lvs` and `--only pex` on a private configuration that lists the two cells with parasitics = "rc"). The sign-off gives their bounding boxes as 139.47 and 82.24 um2, because the p+ implant that Magic writes around the bottom tap reaches 0.065 um below the frame, as it does in ronmux_sw. The extraction holds 36.8 fF of wiring in the slice and 33.3 fF in the driver.

## 6. Measured figures

The bench benches/dec_slice.sp drives one ronmux_seldrv with sixteen slices on its lines at the addresses of a column of sixteen, each line with 50 fF of metal3. Slices A (address 0) and B (address 1) each drive one ronmux_sw schematic, with out tied to vss through 1 pF and the inputs of A and B from stiff sources. en rises at 20 ns with sel at 0, then sel0 changes every 40 ns: A to B, B to A, A to B, B to A. The inputs are 0.1 V on A and 1.7 V on B for the first two changes and swapped for the last two, so that each direction is seen with the old channel low and high. A channel counts as on while its NMOS gate is 0.3 V above the lower of in and out or its PMOS gate 0.3 V below the higher. Each figure below is the worst of the four changes.

| figure | definition |
|---|---|
| t_on1 | decode rise to phase1 rise, both at 50 % |
| t_on2 | phase1 rise to phase2 rise, both at 50 %, least of the four |
| t_off | decode fall to phase1 fall, both at 50 % |
| gap | last instant the old channel is on to the first instant the new one is on, least of the four |
| t_turn_on | sel0 edge at 50 % to the first instant the new channel is on |
| t_edge | slowest 10 to 90 % edge of the new channel's phase1, phase1_b and phase2 and the old channel's phase1_b |
| t_select | sel0 edge to the true line s0 at 50 % |

The figures were measured by ngspice in a run folder of this work, with a loop like that of `make slice` writing corner.spice, cells.spice and .spiceinit (one thread), first with both cells as schematics and then with the extractions that `signoff extract build/dec/dec.toml ronmux_dec ronmux_seldrv` writes with wire resistance and capacitance. The switch is its schematic in both runs. The targets of the architecture, section 2.2, are a gap of at least 0.3 ns at ff_1v98_m40 and a turn-on of at most 3 ns at ss_1v62_m40.

| figure (ns) | target | schematic tt | schematic ff_1v98_m40 | schematic ss_1v62_m40 | extracted tt | extracted ff_1v98_m40 | extracted ss_1v62_m40 |
|---|---|---|---|---|---|---|---|
| t_on1 | | 0.788 | 0.539 | 1.129 | 1.117 | 0.755 | 1.655 |
| t_on2 | about 2 | 1.747 | 1.076 | 2.158 | 2.197 | 1.376 | 2.822 |
| t_off | | 0.127 | 0.094 | 0.190 | 0.192 | 0.144 | 0.295 |
| gap | 0.3 at ff_1v98_m40 | 0.569 | 0.406 | 0.960 | 0.883 | 0.637 | 1.526 |
| t_turn_on | 3 at ss_1v62_m40 | 1.193 | 0.858 | 1.784 | 1.776 | 1.300 | 2.740 |
| t_edge | | 0.141 | 0.123 | 0.174 | 0.200 | 0.171 | 0.253 |
| t_select | | 0.225 | 0.187 | 0.330 | 0.338 | 0.290 | 0.500 |

The least gap lies in the fourth change at every corner, B to A with B's input at 0.1 V, where the old NMOS gate has the farthest to fall and the new PMOS turns on at once against 1.7 V. The turn-on from en at 20 ns took 2.73 ns at ss_1v62_m40 after extraction. In the extraction the true line crossed 50 % 0.24 ns after its complement at ss_1v62_m40 when sel0 rose and 0.12 ns before it when sel0 fell.

The extraction is slower than the schematic by 40 to 50 % in the delays. The difference was not broken down by node. The first sizes, with gate lengths of 1.2 and 1.0 um in the phase 1 delay and 1.8 and 1.3 um in the phase 2 delay, met both targets in the schematic (gap 0.67 ns at ff_1v98_m40, turn-on 2.33 ns at ss_1v62_m40) but missed the turn-on after extraction with 3.43 ns. Both delays were then shortened to the lengths of section 4, and the slice was redrawn 0.15 um narrower.

Each extracted run, with sixteen extracted slices of 267 wiring resistors each, took about 6 minutes on one core, and each schematic run about 25 s.

## 7. Open items

- The bench runs the switch as its schematic. The stress rows of the switch were measured with ideal phases 2 ns apart, and the slice gives phase 2 1.376 ns after phase 1 at ff_1v98_m40, where the stress rows have the least margin, and phase1_b ahead of phase1 at turn-off (section 3). The stress bench has not been run with the slice's phases.
- The minimum en low pulse of the block is the switch's 5 ns plus the slice's turn-off and turn-on delays. It was not measured as a bench figure.
- ronmux_seldrv has the same rails as the slice, vss at the bottom and vdd at the top, so the tiler places the lowest slice 0.60 um above it.
- The behaviour with en high from power-up (fix R4) and mismatch between slices (make mc500) were not simulated.
- The address glitch filtering of section 3 was reasoned from the delays, not measured with a multi-bit change.
- `make slice` runs the bench on the schematics at the three corners of section 6. The extracted runs are not a make target, since each takes about 6 minutes.
- In the block stress bench the slice holds the largest pair voltages of ronmux8, 2.268 V across its stack nodes at ff_1v98_m40 and a peak of 2.574 V on dd at ff_1v98_125, past the stress rows of 2.0 and 2.2 V (the document ronmux block tiling, section 6). The stack nodes and the delay chain are to be changed.
- A change of the schematic was tried in a run folder and not committed. Keepers held the stack nodes low01, low23, high1 and high2 at their rails while their stacks are off, en_b moved to the vdd end of the NOR3 pull-up, the phase1_b and phase2_b NAND2 inputs were reordered, and the long second stages of both delays were replaced by short inverters loaded by nfet capacitors to vss. In the block stress bench on the schematic this gave 1.870 V held and 2.120 V peak at tt, against 2.162 and 2.536 V, but 2.007 and 2.304 V at ff_1v98_m40 and 2.005 and 2.266 V at ff_1v98_125. The held figure at the ff corners was then the switch's boost_drive to cb_top pair, and the peaks of 20 to 40 ps came from select-line edges of about 30 ps. The gap at ff_1v98_m40 fell to 0.323 ns. Slower select-line edges in ronmux_seldrv, or more capacitance on the stack nodes, are the next step, and neither the layout nor drc and lvs of the change were done.
