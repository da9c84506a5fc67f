# ronmux block tiling

## 1. Function

The tiler, layout/tile.tcl, builds the ronmux block of N = 4, 8 or 16 channels from its leaf cells. It places one row of decoder slice, guard strips and channel switch for each channel above the select driver, closes the guard ring, runs the select lines and the out bus, and labels every port on metal in the top cell. It writes build/mag/ronmuxN.mag and build/gds/ronmuxN.gds, and the block netlist cells/ronmuxN.spice from the same N through ronmux/blocknet.tcl. The netlists are committed and are generated files.

## 2. Ports

The ports of ronmux8 are given in the following table. The 4:1 and 16:1 blocks have in0 to in3 or in15 and two or four select inputs.

| port | layer | function |
|---|---|---|
| in0 .. in7 | metal4, left edge | channel inputs, 0.1 to 1.7 V |
| out | metal3, top of the out bus | common output, the bottom plate of the sampling capacitor |
| top | metal4, on the capacitor array | top plate of the sampling capacitor, held by the ADC |
| sel0, sel1, sel2 | metal2, left edge of the select driver | channel address |
| en | metal2, left edge of the select driver | 1 tracks the addressed channel, 0 opens every channel |
| vref | metal1, left edge above the column | ADC reference, 1.14 to 1.98 V, decoupled inside the block |
| vdd | metal3, top of the vdd line | supply, 1.62 to 1.98 V |
| vss | metal2, top of the vss strap | ground and substrate |

The bottom of vref's range keeps every decoupling device 0.5 V beyond its threshold at every corner, and the top is the 2.0 V that a gate may hold, less 20 mV, as the stress row gives it. The decoupling array's design note, section 4, gives both. Every bench holds vref at vdd and top at 0.9 V.

## 3. Floorplan

The select driver ronmux_seldrv sits at the bottom left. Each row above it holds, from left to right, the decoder slice ronmux_dec, a guard strip, the channel switch ronmux_sw and a second guard strip. Rows are 13.33 um apart, the 12.73 um of the leaves and a gap of 0.60 um. The geometry is given in the following table.

| item | place |
|---|---|
| decoder slice | x from 0 to its width, 13.00 um |
| left guard strip | 0.50 um right of the slice, 0.48 um wide |
| channel switch | 1.50 um right of the slice |
| right guard strip | 0.50 um right of the switch |
| first row | 0.60 um above the select driver |
| ring top | a p-tap strip 0.60 um above the last row |
| vref decoupling | 0.60 um above the ring top, flush with the right edge |

Ten metal3 lines 0.40 um wide run up the column over the decoder slices at a pitch of 0.80 um, from x = 0.80 um: s0, s0_b, s1, s1_b, s2, s2_b, s3, s3_b, en_b and vdd. Each address input of a slice is a metal2 stub across all ten lines, and the tiler drops one via2 where it crosses its line. An input is strapped to the true line where the channel's bit is 1 and to the complement where it is 0. A bit that the block does not use has its select input tied to vss at the driver, and the slice's input is strapped to that bit's complement line, which is then high. A direct strap to vdd was not used, since two unused bits strapped to the one vdd line put their via2 pads 0.12 um apart, under the 0.14 um metal2 spacing.

Each input comes in on metal4 from the left edge over its slice and drops through via3 and via2 onto the metal2 bridge of the switch's two in columns. The out bus is a metal3 line over the switch column, joined to each switch's out column through via1 and via2 2.80 um above the in bridge. The four phase lanes run on metal2 across the left guard strip at 1.50, 2.00, 2.90 and 3.60 um. The rails are bridged across the left strip in metal1, the vdd rails are joined by the vdd line, and the vss rails by a metal2 strap over the right guard strips. The strap runs on up to the bottom tap of the decoupling array, whose vss join lies over it, and vref leaves the array on metal1 to the block's left edge.

## 4. Guard ring

ronmux_guard is a p-tap strip 0.48 um wide and 13.33 um high, with local interconnect over its length and a contact to metal1 only in the band of the vss rail, since the vdd rails cross it in metal1. Each switch is ringed by its own vss rail tap below, a strip on either side and the next row's vss rail tap or the ring top above. The ring separates the switches from the decoder slices. The n-tap ring tied to vdd around the vdd n-well is part of each switch leaf, since the well lies wholly inside it, and is described in the switch's design note, section 5. The boosted wells stay outside it. ronmux_guard holds no device, and LVS refuses a schematic without one, so the strip is judged only inside the blocks.

## 5. Checks

signoff run passes drc, lvs and pex on ronmux8 and its leaves, and the 4:1 and 16:1 blocks pass drc and lvs through signoff/ronmux_tiles.toml. The bounding boxes are given in the following table, as signoff measured them.

| block | area, um2 |
|---|---|
| ronmux4 | 3001 |
| ronmux8 | 4809.1 |
| ronmux16 | 8287 |

The areas were measured on commit 2b6d117, ronmux8 by `signoff run signoff/ronmux8.toml --only drc,lvs,pex` and the others by `signoff run signoff/ronmux_tiles.toml --only drc,lvs`. They hold the sampling capacitor and the vref decoupling, which share one footprint above the switch column, the capacitor array over the decoupling.

The block is extracted with capacitance only. With wire resistance, a 100 ns transient of the extracted ronmux8 at tt took 341 s against 11 s, so the block benches could not run at ten corners within the hour of CI. The wire and contact resistance of a switch is carried by the leaf's own rows, which run on its extraction with resistance.

## 6. Measured figures

The block rows were measured on the discounted extraction with capacitance only, by `signoff run signoff/ronmux8.toml --only spec` on commit 2b6d117, whose decoder slice has keepers on its stack nodes (the document ronmux_dec decoder slice, section 7). They are given in the following table with the worst corner.

| row | limit | worst | corner |
|---|---|---|---|
| ron_max | 1000 ohm | 519.2 ohm | ss_1v62_m40 |
| settling | 25 ns | 18.35 ns | ss_1v62_m40 |
| pedestal | -5 to 5 mV | -2.718 mV | ff_1v98_m40 |
| pedestal_mc | -5 to 5 mV, 3 sigma of 40 | -1.362 to -0.964 mV | tt |
| capacitance | 0.97 to 1.03 pF | 1.0037 pF | tt |
| bottom_plate | -10 to 10 % | +0.49 % | |
| bbm | above 0 ns | 0.567 ns | ff_1v98_m40 |
| moscap_bias | at least 0.5 V | 0.507 V | fs_1v62_m40 |
| stress | 2.0 V held for 1 ns | 1.984 V | ff_1v98_125 |
| stress_peak | 2.2 V | 2.145 V | ff_1v98_m40 |
| area | 5000 um2 | 4809.1 um2 | |
| isolation | -55 dB | -50.80 dB, not met (section 11) | fs_1v62_125 |

The ron bench tracks each channel over a staircase of inputs, 20 ns a point after a 15 ns lead, and reads 258.9 ohm at tt. The leaf's own bench, which reads 37 ns after phase 2 and includes the wire resistance, gives 663 ohm at ss_1v62_m40 against the block's 519 ohm. The difference was not broken down. The sizing engine predicted 626 ohm there, so the second comparison of the engine, which its note leaves open, would not hold within 15 % at that corner with the bench as it is.

Both stress rows hold at every corner. The held figure, 1.984 V at both fast corners, is the full 1.98 V supply across one device, phase1 to boost_drive of switch 3 at ff_1v98_m40 and d to phase1_b of slice 5 at ff_1v98_125. The peak, 2.145 V at ff_1v98_m40, is the delay node ee of slice 6 below vss. The previous slice failed both rows in the CI run of commit 99e30b0, with 2.269 V held across the floating internal node of a series stack and a peak of 2.573 V on its delay node dd. The slice's design note, sections 6 and 7, gives the figures of every corner and the candidates tried.

## 7. Faults

The faults of the block are planted by patches under tests/faults and are listed in the following table with the check that must catch them.

| fault | change | must fail |
|---|---|---|
| output_open | the via2 of channel 3's out tap left out | lvs |
| quarter_width | channel 3 takes a copy of the switch, ronmux_sw_quarter, whose MN fingers are cut to 0.5 um, 1.0 um of gate against 4.0 um, in layout and schematic | spec:ron_max |

The quarter-width copy is made by the patch in the leaf script, which erases the upper three quarters of MN's fingers after the leaf is saved and saves the result under the new name, and in the netlist writer, which adds the copy of the leaf's schematic with XMN at w=1. The copy passes drc and lvs, so only the on-resistance can catch it. In the CI run of commit 50f1443 the fault gave ron_max 2148 ohm at ss_1v62_125, and 9 of the 10 corners were past the 1000 ohm limit. The tenth, ff_1v98_m40, read 807 ohm.

## 8. Power-up

en must be low for at least 20 ns after vdd reaches 1.62 V, as the architecture, section 1, states for the datasheet. A switch charges its bootstrap capacitor C_B only while its channel is off, so a channel selected with en high from power-up is not boosted until its first off phase (fix R4 of the design review). The bench powerup, benches/powerup.sp, shows both states on the extracted block. vdd, en and sel = 3 rise together in 10 ns, and channel 3 tracks 0.1, 0.9 and 1.7 V for 20 ns each, walked up (rising = 1) or walked down (rising = 0). en is then low for 20 ns, and the same three inputs follow. Two copies of the block share every input, out is held 10 mV below the input in one and 10 mV above it in the other, and the difference of their out currents gives the on-resistance, read over the 2 ns that end 0.5 ns before the end of each point. The bench also prints the gate drive, the voltage of the NMOS gate above the input.

On the supply ramp phase 2 of the selected channel rises before phase 1, since the node e1 of the phase 2 delay has not charged and the reset device XPE2 holds ee at vdd (the slice's design note, section 8). The bottom-plate switch therefore ties C_B to the input before C_B has been charged. In a run of the bench at tt, walked down, with the phase lines written (ngspice in a run folder, outside the bench), phase2 crossed 0.9 V at 7.23 ns and phase1 at 7.67 ns, and C_B held 0.41 V at the end of the first point and 0.48 V at the end of the second. The boost switch XBOOST, whose gate boost_drive phase 1 ties to the bottom plate, then sees no more than that between source and gate and stays off. The NMOS gate is left with its own capacitance and the precharge device XPRE, which lifts it only slowly. The channel therefore works as a plain gate whose NMOS sees less than vdd: the PMOS carries 1.7 V, the NMOS 0.1 V, and at 0.9 V neither device is well on. What the gate holds also depends on the order of the inputs. Walked up, the gate takes its charge at 0.1 V and keeps about 1 V of drive as the input rises. Walked down from 1.7 V, the gate falls with the input and is left near its threshold at 0.9 V.

### 8.1 Measured figures

The rows powerup_ron and powerup_ron_after_reset of the configuration run the bench at tt, the reference corner of the ron bench, and at ss_1v62_m40, the corner of the review's finding, each with the inputs walked up and down. They are stretch rows without a limit, since no row of the specification applies to a channel before its first off phase. The on-resistance of channel 3 is given in the following table, measured by `signoff run signoff/ronmux8.toml --only spec` on the extraction of the layout of commit 2b6d117, with capacitance only.

| corner | inputs | phase | 0.1 V | 0.9 V | 1.7 V |
|---|---|---|---|---|---|
| tt | up | from power-up | 569 ohm | 1157 ohm | 352 ohm |
| tt | up | after 20 ns of en low | 225 ohm | 258 ohm | 236 ohm |
| tt | down | from power-up | 575 ohm | 49.7 kohm | 352 ohm |
| tt | down | after 20 ns of en low | 228 ohm | 262 ohm | 238 ohm |
| ss_1v62_m40 | up | from power-up | 156 kohm | 912 kohm | 368 ohm |
| ss_1v62_m40 | up | after 20 ns of en low | 234 ohm | 297 ohm | 368 ohm |
| ss_1v62_m40 | down | from power-up | 2.90 kohm | 3.21 Mohm | 368 ohm |
| ss_1v62_m40 | down | after 20 ns of en low | 239 ohm | 305 ohm | 368 ohm |

The gate drive of the same runs is given in the following table, in volts.

| corner | inputs | phase | 0.1 V | 0.9 V | 1.7 V |
|---|---|---|---|---|---|
| tt | up | from power-up | 1.02 | 0.98 | 0.54 |
| tt | up | after 20 ns of en low | 1.60 | 1.56 | 1.12 |
| tt | down | from power-up | 1.02 | 0.11 | -0.56 |
| tt | down | after 20 ns of en low | 1.58 | 1.54 | 1.12 |
| ss_1v62_m40 | up | from power-up | 0.66 | 0.72 | 0.11 |
| ss_1v62_m40 | up | after 20 ns of en low | 1.45 | 1.41 | 0.75 |
| ss_1v62_m40 | down | from power-up | 0.85 | -0.16 | -0.89 |
| ss_1v62_m40 | down | after 20 ns of en low | 1.43 | 1.39 | 0.70 |

Three further corners were run in each order with `signoff sim signoff/ronmux8.toml powerup --corner NAME --at rising=1,0` on the same extraction. The following table gives the worst point of either order. sf_1v62_m40 read higher than ss_1v62_m40 before the first off phase.

| corner | from power-up | after 20 ns of en low |
|---|---|---|
| sf_1v62_m40 | 4.12 Mohm at 0.9 V, walked down | 370 ohm at 1.7 V |
| fs_1v62_m40 | 118 kohm at 0.9 V, walked down | 302 ohm at 1.7 V |
| ss_1v62_125 | 4.12 kohm at 0.9 V, walked down | 444 ohm at 0.9 V |

The figures before the first off phase move with time, since XPRE goes on lifting the gate. With 60 ns points (`--at t_point=60n` at tt) channel 3 read 830 ohm at 0.9 V walked up, against 1157 ohm, and 49.8 kohm walked down. A slow supply does not help: with a 1 us ramp (`--at t_rise=1u` at ss_1v62_m40, walked down) it read 3.21 Mohm at 0.9 V and 245 kohm at 0.1 V. With 5 and 20 mV between out and the input the bench read 3.21 and 3.19 Mohm at ss_1v62_m40, walked down, at 0.9 V, against 3.21 Mohm with 10 mV. These runs were made on commit 2b6d117 with the working tree's pending list changed. Each run of the bench took 14.1 to 16.3 s of ngspice on one core at tt (four runs on a shared machine, with the previous slice), within the 20 s budget of the architecture, section 8, and the two rows make four runs together.

### 8.2 Comparisons

After 20 ns of en low the channel reads as in the ron bench, whose off phase is also 20 ns. The points walked up are compared with channel 3 of the ron bench on the same extraction (`signoff sim signoff/ronmux8.toml ron --corner tt`, and ss_1v62_m40) in the following table.

| corner | input | powerup, after 20 ns of en low | ron bench | difference |
|---|---|---|---|---|
| tt | 0.1 V | 224.7 ohm | 225.1 ohm | -0.2 % |
| tt | 0.9 V | 257.9 ohm | 258.9 ohm | -0.4 % |
| tt | 1.7 V | 236.4 ohm | 213.0 ohm | +11.0 % |
| ss_1v62_m40 | 0.1 V | 233.7 ohm | 234.1 ohm | -0.2 % |
| ss_1v62_m40 | 0.9 V | 296.6 ohm | 299.9 ohm | -1.1 % |
| ss_1v62_m40 | 1.7 V | 367.7 ohm | 367.4 ohm | +0.1 % |

At 1.7 V and tt the boosted gate creeps up while the input sits above the level to which the bottom-plate switch lets C_B follow it. The ron bench reaches 1.7 V through steps of 0.1 V every 20 ns, and this bench reads 18.5 ns after a single step from 0.9 V. With 60 ns points this bench read 224.9 ohm there, with the gate drive up from 1.125 to 1.160 V. The three inputs of the bench do not hold 1.4 V, where the ron bench peaks at ss_1v62_m40 (519.1 ohm for channel 3), so ron_after_reset is not the worst on-resistance of the channel.

A hand estimate of an unboosted transmission gate at tt and 0.9 V takes the NMOS gate at vdd = 1.8 V and the PMOS gate at vss. The threshold and the gain factor of each device were read by linear extrapolation from two operating points of the kit's device at the switch's sizes, with its source at 0.9 V, 10 mV across it and 1.2 and 1.5 V between gate and source (ngspice at tt, outside the bench). The NMOS, with its body at vss, has Vt = 0.75 V and k' W/L = 4.80 mS/V. The pfet_01v8_hvt, with its well at vdd, has |Vt| = 1.04 V and is off at 0.9 V. The square law then gives 1 / (4.80 mS/V * (0.9 - 0.75) V) = 1.40 kohm, and in an operating point the same NMOS alone reads 2.61 kohm with its gate at vdd. With the previous slice, whose gate stood 41 mV below vdd at this point, the bench read 3808 ohm walked down. The present slice leaves the gate 0.11 V above the input, below threshold, and the bench reads 49.7 kohm, for which the square law gives no figure. Walked up, the gate keeps 0.98 V of drive, for which the square law gives 906 ohm against 1157 ohm read.

### 8.3 Datasheet statement

en must be low for at least 20 ns after vdd reaches 1.62 V. A channel selected before its first low phase of en conducts as an unboosted gate whose NMOS gate may fall with the input, with 1.2 to 50 kohm at tt and up to 4.1 Mohm at the cold corners of 1.62 V at mid-rail. After 20 ns of en low it reads within 1.1 % of the ron bench at 0.1 and 0.9 V at both corners.

## 9. Settling

The row settling of the specification allows 25 ns for out to settle to 0.1 % of a step into the 1 pF sampling capacitor from a 1 kohm source. The bench settle, benches/settle.tcl, measures it on the discounted extraction of the block. It is a command, as bbm is, since it writes the source levels of every input for each event from one table and judges the waveforms that the run writes.

### 9.1 Bench

Each input is driven through 1 kohm from an ideal source. top is held at 0.9 V by a source of its own and vref at vdd, and out carries nothing but the block, whose sampling capacitor is inside it. en is low for the first 20 ns. Each event is a change of sel with en high, or a turn-on from en after 20 ns of en low, with sel moved 2 ns after en falls. Edges take 100 ps. The window of an event runs 27 ns from its edge. The next sel edge comes 3 ns after the window closes, and for an en event en falls as it closes. The inputs move to their levels for the next event over 1 ns, 3 ns before its edge, or during the off phase of an en event, so that no input moves inside a window.

The error is out less the source voltage of the new channel, and the band is 0.1 % of the step between the source levels of the old and the new channel. t_settle is the time from the middle of the sel or en edge to the last entry of the error into the band, the worst over the events of a run. The new channel's input stands at its target, and every other input except the old one sits at the extreme from which the step comes. For a full-scale step that is the opposite extreme, and leakage through the open channels pulls against the final approach. The bench also reads the delay from the middle of the edge to the rise of the new channel's phase1 and phase2 lines through half of vdd, and the capacitance on out with every channel open, by an ac point at 1 MHz after the transient (c_out_pf). A run fails when out is outside the band at the end of a window or never leaves it, when a phase line does not rise within the window, or when a source is off its level at the edge.

The events are split over five transients of 257 to 274 ns, the parts. Each part starts with the turn-on after the start-up off phase, with out held at the other extreme. The events are listed in the following table, each as the new channel and the level of its source.

| part | out at start | events | cases |
|---|---|---|---|
| 1 | 1.7 V | en: 0 at 0.1 V; sel: 1 at 1.7, 2 at 0.1, 3 at 1.7, 4 at 0.1, 5 at 1.7, 6 at 0.1, 7 at 1.7 | 0 to 1 up to 6 to 7, 3 to 4 among them |
| 2 | 0.1 V | en: 7 at 1.7; sel: 0 at 0.1; en: 7 at 1.7; sel: 6 at 0.1, 5 at 1.7, 4 at 0.1, 3 at 1.7, 2 at 0.1 | 7 to 0; turn-on with sel moved from 0 to 7 while en was low; 7 to 6 down to 3 to 2 |
| 3 | 1.7 V | en: 2 at 0.1; sel: 1 at 1.7, 0 at 0.1, 5 at 0.7, 2 at 1.7, 7 at 0.8, 4 at 0.1, 1 at 0.9 | 2 to 1, 1 to 0; 0.1 to 0.7, 1.7 to 0.8 and 0.1 to 0.9 V |
| 4 | 0.1 V | en: 6 at 1.7; sel: 3 at 1.0, 0 at 0.1, 5 at 1.4, 2 at 1.7, 7 at 0.7, 4 at 1.7; en: 1 at 0.1 | 1.7 to 1.0, 0.1 to 1.4 and 1.7 to 0.7 V; turn-on with sel moved from 4 to 1 while en was low |
| 5 | 0.1 V | en: 3 at 1.7; sel: 0 at 1.4, 5 at 0.1, 2 at 0.8, 7 at 1.7, 4 at 0.9, 1 at 0.1, 6 at 1.0 | 1.7 to 1.4, 0.1 to 0.8, 1.7 to 0.9 and 0.1 to 1.0 V |

Every change between adjacent codes is thus made in both directions, each full scale, with 7 to 0 and a turn-on from en with sel moved while en was low in each direction. The steps between a mid-range input and an extreme that join the mid-range cases are measured too and count in t_settle. The mid-range inputs are those at which the ron bench read its highest on-resistance at each corner, on the same extraction (`signoff sim signoff/ronmux8.toml ron -j 1`), as the following table gives. At sf_1v62_m40 the highest lies at 1.7 V, an extreme.

| corner | highest on-resistance | input |
|---|---|---|
| tt | 258.7 ohm | 0.9 V |
| ss_1v62_m40 | 520.2 ohm | 1.4 V |
| ss_1v62_125 | 446.4 ohm | 0.8 V |
| ff_1v98_m40 | 160.9 ohm | 1.0 V |
| ff_1v98_125 | 250.9 ohm | 0.7 V |
| ff_1v62_125 | 322.7 ohm | 0.7 V |
| sf_1v62_m40 | 343.1 ohm | 1.7 V |
| sf_1v62_125 | 353.9 ohm | 0.8 V |
| fs_1v62_m40 | 389.2 ohm | 1.4 V |
| fs_1v62_125 | 406.2 ohm | 0.7 V |

One call of the bench runs the five parts one after another, each in a folder of its own, and judges their 40 events together, so that the row settling sees every case. A single part is run by setting the parameter part, as `signoff sim signoff/ronmux8.toml settle --at part=4` does. The largest step of the run is 0.25 ns, since the trapezoidal rule decays a tail too fast at long steps. Against a run with 0.1 ns steps, the full-scale changes at tt read 0.06 ns short with 0.5 ns steps and 0.02 ns short with 0.25 ns. With reltol tightened from 1e-4 to 1e-5 and 0.1 ns steps, a run of mid-range steps at tt moved by at most 0.02 ns, also for its 0.3 V step from 1.4 to 1.7 V, whose band is 0.3 mV.

### 9.2 Measured figures

The figures of every corner are given in the following table, measured by `signoff run signoff/ronmux8.toml --only spec` on the discounted extraction of the layout of commit 2b6d117, with capacitance only. The phase delays are the largest of the five parts, and c_out is the range over them, since at 125 C the operating point of out depends on the inputs at the start.

| corner | t_settle | event | part | worst full-scale change | phase 1 delay | phase 2 delay | c_out |
|---|---|---|---|---|---|---|---|
| tt | 13.88 ns | 5 to 2, 1.4 to 1.7 V | 4 | 13.53 ns, 4 to 3 up | 1.94 ns | 3.88 ns | 1.179 pF |
| ss_1v62_m40 | 18.35 ns | 0 to 5, 0.1 to 1.4 V | 4 | 16.79 ns, 4 to 3 up | 2.92 ns | 5.41 ns | 1.185 pF |
| ss_1v62_125 | 17.26 ns | 1 to 6, 0.1 to 1.0 V | 5 | 16.26 ns, 4 to 3 up | 2.89 ns | 6.25 ns | 1.192 to 1.203 pF |
| ff_1v98_m40 | 12.07 ns | 5 to 2, 1.4 to 1.7 V | 4 | 11.58 ns, 4 to 3 up | 1.37 ns | 2.54 ns | 1.169 pF |
| ff_1v98_125 | 13.08 ns | 5 to 2, 1.4 to 1.7 V | 4 | 12.42 ns, 3 to 4 down | 1.59 ns | 3.25 ns | 1.173 to 1.174 pF |
| ff_1v62_125 | 15.38 ns | 5 to 2, 1.4 to 1.7 V | 4 | 14.19 ns, 4 to 3 up | 2.06 ns | 4.24 ns | 1.189 to 1.198 pF |
| sf_1v62_m40 | 15.53 ns | 5 to 2, 0.7 to 1.7 V | 3 | 15.51 ns, 4 to 3 up | 2.62 ns | 4.66 ns | 1.178 pF |
| sf_1v62_125 | 15.52 ns | 5 to 2, 1.4 to 1.7 V | 4 | 14.96 ns, 4 to 3 up | 2.45 ns | 5.10 ns | 1.181 to 1.196 pF |
| fs_1v62_m40 | 15.81 ns | 0 to 5, 0.1 to 1.4 V | 4 | 14.82 ns, 4 to 3 up | 2.26 ns | 4.33 ns | 1.179 pF |
| fs_1v62_125 | 16.26 ns | 5 to 2, 1.4 to 1.7 V | 4 | 15.13 ns, 3 to 4 down | 2.40 ns | 5.12 ns | 1.197 to 1.206 pF |

The worst is 18.35 ns at ss_1v62_m40, the step from 0.1 V to 1.4 V, where the on-resistance peaks, against the limit of 25 ns. At six corners the worst is the 0.3 V step from 1.4 to 1.7 V that closes a mid-range case, which takes longer than a full-scale change because its tail decays more slowly. With the previous slice (layout of commit 9b44bdc) the worst was 18.59 ns at the same corner and event, and the slowest phase 2 delay 6.36 ns. The present slice's phase 2 delay is 0.11 to 0.61 ns shorter at every corner.

The block is extracted with capacitance only (section 5), so the wire and contact resistance of the switch is not in these figures. At ss_1v62_m40 the leaf's own row, which holds it, reads 663 ohm against the block's 519 ohm (section 6). 144 ohm more on 1.185 pF adds about 1.2 ns to the worst case, which would still leave it under 20 ns.

### 9.3 Budget

The settling budget of the block is given in the following table. It replaces the 3 ns of decode and break-before-make of the architecture, section 8, by the measured phase 2 delay, with a stated maximum, and takes the on-resistance of the leaf with its wire resistance and the largest load measured on out.

| item | value | from |
|---|---|---|
| phase 2 delay, edge to phase2 at half of vdd | 7.0 ns at most | 6.25 ns measured at ss_1v62_125 |
| on-resistance | 663 ohm | the leaf's row at ss_1v62_m40, with wire resistance (section 6) |
| load on out, every channel open | 1.206 pF | c_out_pf at fs_1v62_125 |
| input pin of a channel | 58.6 fF | ac point of in5 at ss_1v62_m40 |
| tau | 2.064 ns | (1 kohm + 663 ohm) * 1.206 pF + 1 kohm * 58.6 fF |
| tau * ln(1000) | 14.26 ns | |
| total | 21.26 ns | |
| margin to 25 ns | 3.74 ns | |

The decoder slice must hold its phase 2 delay, from the middle of the sel or en edge to the rise of phase2 through half of vdd in the block, to 7.0 ns at every corner. The slowest measured, 6.25 ns at ss_1v62_125, leaves 0.75 ns of margin.

### 9.4 Comparison with a hand calculation

The hand calculation takes tau as the Elmore sum of the source and on-resistance into the load on out and of the source into the input pin, multiplies it by ln(1000), and adds the measured phase delays of the same event. The on-resistance is the ron bench's at the target input for the same channel and corner. The input pin was read by an ac point at 1 MHz of the same deck with the probe moved to the pin and every channel open (ngspice in a run folder, outside the bench, on the layout of commit 9b44bdc): 58.6 fF at ss_1v62_m40 and 55.4 fF at tt. The worst case and the slowest full-scale change at tt of the runs of section 9.2 are compared in the following table. The phase 1 delay of the event at tt was read from the run's waveform, since the bench prints it for the worst event only.

| figure | ss_1v62_m40, 0 to 5, 0.1 to 1.4 V | tt, 4 to 3, 0.1 to 1.7 V |
|---|---|---|
| on-resistance, ron bench | 519.1 ohm, channel 5 at 1.4 V | 213.0 ohm, channel 3 at 1.7 V |
| load on out, c_out_pf | 1.1848 pF | 1.1792 pF |
| input pin | 58.6 fF | 55.4 fF |
| tau by hand | 1.859 ns | 1.486 ns |
| tau * ln(1000) | 12.84 ns | 10.26 ns |
| phase 1 delay, measured | 2.87 ns | 1.87 ns |
| phase 2 delay, measured | 5.35 ns | 3.81 ns |
| hand, phase 2 delay + tau * ln(1000) | 18.19 ns | 14.07 ns |
| hand, phase 1 delay + tau * ln(1000) | 15.70 ns | 12.13 ns |
| t_settle, measured | 18.35 ns | 13.53 ns |
| tail time constant, measured | 2.045 ns | 1.571 ns |

At ss_1v62_m40 the hand figure from phase 2 falls 0.16 ns (0.9 %) short of the bench, and at tt it is 0.55 ns (4.0 %) long. Both measured times lie between the two hand figures, since the channel conducts as a plain gate between phase 1 and phase 2. The measured tails are 10 % and 6 % slower than the hand tau, so the bench at tt gains its lead over the hand figure before the tail, which suggests that the plain gate carries out farther at tt than at 1.4 V and ss_1v62_m40. The share of each phase was not measured. Without the input pin the hand figures would be 0.40 and 0.38 ns shorter.

### 9.5 Run time and tests

Each part was timed with `time` on one thread at tt, as the command that signoff called, with the previous decoder slice: 11.6 to 19.6 s in two rounds of the five parts on the shared machine, 13.9 s the median. About 2.5 s of a part is the loading of the models, as a run of 1 ns showed. One call of the five parts therefore takes about 70 s at tt, over the 20 s budget of a run in the architecture, section 8, and the bench stands in the pending list for it. In the signoff run of the ten corners, 50 parts on one core, each took 11 to 21 s, 13 minutes in all.

tests/settle.test holds the event table to the cases above, and judges waveforms of known shape in tests/cases: an entry 25.01 ns after the edge that reads past the limit and one at 24.99 ns that does not, two events in both orders for each of the worst picks, an entry after a second excursion, and a waveform that is missing, garbled, short, without a phase2 column, never settled, never stepped, with a phase2 line that never rises or with its source off its level, each of which must fail. Stand-in blocks of known resistance, delay and load run through the whole command: 12.36 ns by hand at every event, a channel that settles at 25.20 ns by hand and is picked as the worst, a channel that never conducts, and blocks without their phase lines, missing or garbled, which fail.

## 10. Hold pedestal

The hold pedestal is the step of out when the addressed channel opens at the end of tracking, with top held at 0.9 V by its own source, as the ADC's top-plate switch holds it. It is defined as the mean of out over the 1 ns that ends 4 ns after en falls, less the mean of out over the 1 ns that ends where en falls, which is the tracked value. The charge that the channel leaves on out therefore reads in millivolts on the whole capacitance of out, the sampling capacitor with its shield, wiring and junctions. The rows pedestal, -5 to 5 mV at every corner, and pedestal_mc, -5 to 5 mV for the mean and 3 sigma of 40 samples at tt, read it from the bench pedestal.

### 10.1 Bench

The bench is the command benches/pedestal.tcl, with its supplies, inputs and loads in benches/pedestal_block.sp. Every input sits at 0.9 V through its own 1 kohm and vref at vdd. out starts at 0.9 V, so that each track settles only the last pedestal and the turn-on kick. en is low for the first 20 ns. Each channel in turn, in the Gray-code order 0, 1, 3, 2, 6, 7, 5, 4, then tracks with en high for 20 ns and holds with en low for 6 ns, and sel moves 4 ns after en falls, once the held value has been read. en and sel are sources at the block's ports with 100 ps edges. The edges at the switches are those of the extracted select driver, decoder slices and bootstrap, never ideal sources, since the injected charge depends on them.

The bench fails a run in which the addressed channel is not on where en falls, another channel is on there, or any channel is still on 4 ns later, each judged by the drive of the bbm bench (NMOS gate-source or PMOS source-gate voltage above 0.3 V). It also fails a run in which out ends a track more than 1 mV from 0.9 V or moves more than 50 uV across the held window, and a run whose waveform ends early or has a missing or garbled column. It prints the pedestal of each channel, pedestal_0 to pedestal_7, and as pedestal the one of largest magnitude with its sign, the first by channel of equal ones, with its channel as pedestal_channel.

The step is about a millivolt on 0.9 V. With the default trtol of 7 and reltol at 1e-4, channel 0 read -1.41 mV at tt against -1.170 mV with reltol at 1e-6, so the bench sets trtol to 2. Every channel then came within 30 uV of the reltol 1e-6 run at tt and at ff_1v98_m40, in 2,017 time points at tt against 6,096.

### 10.2 Measured figures

The pedestal at each corner is given in the following table, measured by `signoff run signoff/ronmux8.toml --only spec` on the discounted extraction of the layout of commit 2b6d117, with capacitance only.

| corner | pedestal, mV | channel | range of the eight channels, mV |
|---|---|---|---|
| tt | -1.063 | 7 | -1.063 to -0.983 |
| ss_1v62_m40 | -0.987 | 7 | -0.987 to -0.919 |
| ss_1v62_125 | +0.134 | 0 | +0.059 to +0.134 |
| ff_1v98_m40 | -2.718 | 7 | -2.718 to -2.649 |
| ff_1v98_125 | -1.189 | 7 | -1.189 to -1.123 |
| ff_1v62_125 | +1.069 | 0 | +1.002 to +1.069 |
| sf_1v62_m40 | -1.175 | 7 | -1.175 to -1.116 |
| sf_1v62_125 | -0.219 | 7 | -0.219 to -0.144 |
| fs_1v62_m40 | -0.592 | 7 | -0.592 to -0.521 |
| fs_1v62_125 | +1.361 | 0 | +1.288 to +1.361 |

The row holds at every corner. The worst is ff_1v98_m40, as the architecture, section 8, foresaw, 2.3 mV inside the limit. Channel 7, at the top of the column, reads lowest at every corner, as it also did in the reltol 1e-6 runs of the previous slice at tt and ff_1v98_m40. With the previous slice (layout of commit 9b44bdc) the worst was -2.803 mV at the same corner, and every corner read within 0.19 mV of the present figures.

On the schematic of the previous slice, `signoff sim signoff/ronmux8.toml pedestal --corner tt --schematic --samples 0 -j 1` read -3.05 mV against -1.249 mV on its extraction. After extraction each phase1_b line couples 0.44 fF to out and each phase1 line 0.15 fF, which bring about +0.54 fC onto out as the channel opens, and the boosted gate swings 2.45 V against 2.56 V on the schematic, which takes 0.56 fC off the NMOS copy of section 10.4. Together these account for about 1.0 mV of the 1.8 mV between schematic and extraction; the rest was not broken down.

### 10.3 Mismatch

The row pedestal_mc was measured by the same run on the same extraction, seeds 1 to 40 at tt. Each sample's figure is its worst channel, so the mean lies below the nominal figure. The result is given in the following table.

| figure | value |
|---|---|
| nominal pedestal | -1.063 mV |
| mean of 40 samples | -1.163 mV |
| sigma | 0.066 mV |
| mean - 3 sigma | -1.362 mV |
| mean + 3 sigma | -0.964 mV |
| worst sample | -1.316 mV, seed 16 |

The row holds with 3.6 mV to spare. The samples of make mc500 (section 10.6) take the same seeds first.

### 10.4 Each device on its own

The net pedestal is the difference of an NMOS term and a PMOS term of opposite sign, so a hand value of the net figure could catch neither a factor of 2 in either term nor a swapped sign (finding R17 of the design review). The bench therefore also measures the charge of each device on its own. It holds one copy of XMN and one of XMP at the sizes of the leaf's schematic, cells/ronmux_sw.spice, each with its own 0.9 V input through 1 kohm and 1 pF on its out. Each copy is paired with the other device, whose gate is held at its off level, vdd for the PMOS and vss for the NMOS. The NMOS copy's gate follows the sum of the eight extracted NMOS gates, and the PMOS copy's gate the sum of the eight phase1_b lines less seven times vdd, so that each copy switches with the addressed channel on the edges of the drawn decoder slice. A pair for each channel, tried first, cost more run time and gave the same charges on every channel within 0.002 fC at tt. The charge is the copy's step times 1 pF.

The hand value of each device is half its channel charge plus its overlap capacitance times its gate swing, with the sign of its carriers: Q = -(W L Cox (Vg - Vin - Vt) / 2 + cgdo W dVg) for the NMOS, and the same with a plus sign and Vin - Vg - |Vt| for the PMOS. The channel term is taken as zero below threshold. Cox = 3.9 e0 / toxe, and toxe and cgdo are those of the device's model bin, which the bench reads with ngspice's showmod. Vt is the copy's threshold at the end of the run, with its input at 0.9 V and its out within a few millivolts of it, and the gate levels are the means over the two windows of section 10. The measured charge of each device at the worst channel of each corner, its hand value and the net of the two copies are given in the following table, from the runs of section 10.2.

| corner | NMOS, fC | hand, fC | ratio | PMOS, fC | hand, fC | ratio | copies, mV on 1 pF | block, mV |
|---|---|---|---|---|---|---|---|---|
| tt | -5.24 | -4.12 | 1.27 | 2.17 | 1.28 | 1.70 | -3.07 | -1.06 |
| ss_1v62_m40 | -4.11 | -3.29 | 1.25 | 1.55 | 1.11 | 1.39 | -2.56 | -0.99 |
| ss_1v62_125 | -4.26 | -3.57 | 1.20 | 2.69 | 1.11 | 2.42 | -1.57 | 0.13 |
| ff_1v98_m40 | -6.38 | -4.75 | 1.34 | 2.07 | 1.46 | 1.42 | -4.31 | -2.72 |
| ff_1v98_125 | -6.44 | -5.01 | 1.29 | 3.72 | 2.17 | 1.71 | -2.72 | -1.19 |
| ff_1v62_125 | -4.80 | -3.90 | 1.23 | 3.77 | 2.30 | 1.64 | -1.03 | 1.07 |
| sf_1v62_m40 | -4.57 | -3.58 | 1.27 | 1.58 | 1.15 | 1.37 | -2.98 | -1.18 |
| sf_1v62_125 | -4.69 | -3.84 | 1.22 | 2.73 | 1.15 | 2.37 | -1.95 | -0.22 |
| fs_1v62_m40 | -4.16 | -3.33 | 1.25 | 1.87 | 1.15 | 1.62 | -2.29 | -0.59 |
| fs_1v62_125 | -4.35 | -3.61 | 1.20 | 3.75 | 2.22 | 1.69 | -0.60 | 1.36 |

Every term has the sign of its hand value. The NMOS reads 1.20 to 1.34 times its hand value. The PMOS reads 1.37 to 1.71 times its hand value at eight corners and 2.4 times at ss_1v62_125 and sf_1v62_125, where its threshold is 0.93 and 0.92 V against 0.9 V of source-gate drive. There the hand value takes no channel charge, of which a device 20 to 30 mV below its threshold at 125 C still holds a part; that part was not measured. The hand value also leaves out the model's fringe term cf (0.14 fF for the PMOS at tt) and its bias-dependent overlap cgdl; the rest of the difference was not broken down.

The design review estimated -4.2 and +1.8 mV from the two devices at tt and -3.5 and +3.1 mV at fs_1v62_125. The copies read -5.24 and +2.17 fC at tt and -4.35 and +3.75 fC at fs_1v62_125, each term 21 to 25 % above the estimate and of its sign. The copies' net is 1.5 to 2.1 mV more negative than the block's pedestal. The block's out carries more than the copies' 1 pF, and the layout couplings of section 10.2 add positive charge that the copies do not see.

### 10.5 Run time

With the previous decoder slice, one run of the bench at tt took 18.6, 20.4 and 21.3 s of wall time by `time signoff sim signoff/ronmux8.toml pedestal --corner tt --samples 0 -j 1`, with one ngspice thread, and ngspice alone took 14.3 to 20.2 s in four runs of the same deck. The machine was shared with other runs at a load of 2 to 2.5, and the spread is that of the machine, since every run had the same 2,017 time points. The bench is therefore at the 20 s budget of the architecture, section 8, not inside it with margin. The device copies take about 1.5 s of it. With trtol at 3 the run had 1,760 time points and came within 57 uV of the reltol 1e-6 run at tt.

The ten corners took 3 min 40 s together, 22 s a run, and the 41 runs of the mismatch row 13 min 34 s, 19.9 s a run.

### 10.6 make mc500

make mc500 runs the pedestal and bbm benches with 500 samples at tt, ss_1v62_m40 and ff_1v98_m40 outside CI, one call of `signoff sim signoff/ronmux8.toml pedestal bbm --corner CORNER --samples 500 -j 2 --out build/mc500/samples500/CORNER` a corner, through `tclsh benches/mc500.tcl run`. A corner takes about 4 to 5 core-hours, more than a working session on two cores gives, so each call writes a stamp in its folder when it ends, with the corner, the commit, the wall time, signoff's exit status and the command. make runs only the corners without a stamp, and runs a corner again when the extraction, the two benches or the configuration change. `tclsh benches/mc500.tcl report` then writes build/mc500/report.md. It gives each corner's commit, command, runs and time, and for each bench, figure and corner the nominal run, the mean and sample sigma of the 500 samples, mean - 3 sigma and mean + 3 sigma, the worst sample and its seed, and the same statistics over seeds 1 to 40, the samples of the pedestal_mc row in CI. The worst pedestal is the largest magnitude and the worst gap the least. A folder without its stamp, a stamp that can't be read and a sample without its figure fail the report. Where signoff failed at a corner, the report is still written and make then fails.

The slowest and fastest corners were taken from the bbm bench at all ten corners: the turn-on after a select change was longest at ss_1v62_m40 and shortest at ff_1v98_m40, 2.678 and 1.255 ns in the run of section 10.2, which also gave the smallest gap, 0.567 ns, at ff_1v98_m40.

The 500 samples have been run at tt only, by `make mc500 MC_CORNERS=tt` on commit a2fb390, and ss_1v62_m40 and ff_1v98_m40 remain. The call took 6,099 s of wall time on two cores for its 1,002 runs, 12.2 core-seconds a run, so each of the two corners left takes about 3.4 core-hours. Its report is given in the following table, in mV for the pedestal and ns for the gap, with the same statistics over seeds 1 to 40 beside it.

| figure | nominal | mean of 500 | sigma | mean - 3 sigma | mean + 3 sigma | worst | seed | mean of 40 | sigma of 40 | mean - 3 sigma of 40 | mean + 3 sigma of 40 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pedestal | -1.0634 | -1.1758 | 0.0771 | -1.4070 | -0.9446 | -1.5181 | 337 | -1.1630 | 0.0662 | -1.3617 | -0.9643 |
| gap | 0.8184 | 0.8001 | 0.0161 | 0.7518 | 0.8483 | 0.7548 | 488 | 0.7995 | 0.0163 | 0.7506 | 0.8485 |

The first 40 samples read the pedestal_mc row of section 10.3 to the last digit. Their sigma of the pedestal is 14 % below that of all 500, which moves mean - 3 sigma from -1.362 to -1.407 mV, still 3.6 mV inside the limit. The worst of the 500 samples, -1.518 mV at seed 337, lies 4.4 sigma from the mean and 0.111 mV past mean - 3 sigma, so the figure of the worst of eight channels has a longer tail than a normal distribution. It is still 3.5 mV inside the limit. The gap's sigma over 40 samples is that of the 500 within 2 %, and its least sample, 0.755 ns, keeps the break-before-make gap well above zero at tt.

### 10.7 Tests

tests/pedestal.test holds the bench's timing and address walk, the reading of the leaf's devices and of the models from the log, three hand values worked out in its comments, and the judgement of two-channel waveforms in tests/cases/pedestal_*.data. These hold the larger magnitude at either channel, magnitude against sign, a tie, and pedestals 10 uV past 5 mV and -5 mV and 10 uV inside. Three of the bench's own checks have a case just past their limit, which must fail, and one just inside: a second channel with 0.31 and 0.29 V of drive against the 0.3 V on level, out 1.01 and 0.99 mV from the input at the end of a track, and out moving 51 and 49 uV across the held window. A garbled, missing, short or incomplete waveform, a dark channel and a channel still on after en falls must fail too. A behavioural stand-in block, tests/cases/pedestal_standin.spice with BSIM4 stand-in devices in pedestal_header.spice, is run through the whole command and reads its eight known pedestals, 5.010 mV the worst, and the hand value of its NMOS copy. The report of make mc500 is tested on corner folders written by the test: the worst pick of each figure in both orders, a tie, the statistics, each corner's runs and time, a sample missing, a stamped corner without runs, a missing, garbled or repeated stamp, runs that no stamp names, and a failed call of signoff, which prints the report and exits 1. A stand-in signoff on PATH that exits 3 shows that a corner's run keeps the status in its stamp.

## 11. Isolation

The row isolation asks for -55 dB or less from any input to out at 10 MHz with every channel off and the 1 pF load. The bench isolation, benches/isolation.sp, holds en low and drives each input in turn with 1 V of AC while the others sit at the same DC level. It runs three blocks, with every input and out at 0.1, 0.9 and 1.7 V, and holds out at its level through 1 Gohm, since no channel gives it a DC path. isolation_db is the largest transfer of the 24 cases.

The figures of `signoff sim signoff/ronmux8.toml isolation -j 4` on the discounted extraction of the working tree on commit bc49dad are given in the following table. The CI run of commit 99e30b0 read the same, -50.79 dB at fs_1v62_125 as the worst, and so did the run of section 6 on commit 2b6d117 with the present decoder slice, within 0.02 dB at every corner.

| corner | isolation_db | worst case |
|---|---|---|
| tt | -55.86 dB | channel 7 at 0.9 V |
| ss_1v62_m40 | -55.90 dB | channel 7 |
| ss_1v62_125 | -55.93 dB | channel 7 |
| ff_1v98_m40 | -55.78 dB | channel 7 |
| ff_1v98_125 | -55.80 dB | channel 7 |
| ff_1v62_125 | -51.78 dB, not met | 1.7 V |
| sf_1v62_m40 | -55.84 dB | channel 7 |
| sf_1v62_125 | -55.87 dB | channel 7 |
| fs_1v62_m40 | -55.86 dB | channel 7 |
| fs_1v62_125 | -50.79 dB, not met | channel 7 at 1.7 V |

At 0.1 and 0.9 V every corner lies between -55.8 and -56.1 dB, which the coupling of the leaf, 1.52 to 1.57 fF, and the block's wiring set. Channel 7, at the top of the column, couples about 0.1 dB more than the others. At 1.7 V and the hot corners of 1.62 V the inputs and out stand above the supply, and the transfer rises by 5 dB at fs_1v62_125, which the coupling alone cannot give. The path was not traced, and the row stands in the pending list with these figures. The series-shunt switch of the architecture, section 8, is the fallback that the plan names. A run of the bench takes 76 s at tt on one core, over the 20 s budget.
