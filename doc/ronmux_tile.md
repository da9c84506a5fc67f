# ronmux block tiling

## 1. Function

The tiler, layout/tile.tcl, builds the ronmux block of N = 4, 8 or 16 channels from its leaf cells. It places one row of decoder slice, guard strips and channel switch for each channel above the select driver, closes the guard ring, runs the select lines and the out bus, and labels every port on metal in the top cell. It writes build/mag/ronmuxN.mag and build/gds/ronmuxN.gds, and the block netlist cells/ronmuxN.spice from the same N through ronmux/blocknet.tcl. The netlists are committed and are generated files.

## 2. Ports

The ports of ronmux8 are given in the following table. The 4:1 and 16:1 blocks have in0 to in3 or in15 and two or four select inputs.

| port | layer | function |
|---|---|---|
| in0 .. in7 | metal4, left edge | channel inputs, 0.1 to 1.7 V |
| out | metal3, top of the out bus | common output |
| sel0, sel1, sel2 | metal2, left edge of the select driver | channel address |
| en | metal2, left edge of the select driver | 1 tracks the addressed channel, 0 opens every channel |
| vref | metal1, left edge above the column | ADC reference, 1.14 to 1.98 V, decoupled inside the block |
| vdd | metal3, top of the vdd line | supply, 1.62 to 1.98 V |
| vss | metal2, top of the vss strap | ground and substrate |

The bottom of vref's range keeps every decoupling device 0.5 V beyond its threshold at every corner, and the top is the 2.0 V that a gate may hold, less 20 mV, as the stress row gives it. The decoupling array's design note, section 4, gives both. The sampling capacitor is not drawn yet, so top is not a port of the present block, and every bench holds vref at vdd.

## 3. Floorplan

The select driver ronmux_seldrv sits at the bottom left. Each row above it holds, from left to right, the decoder slice ronmux_dec, a guard strip, the channel switch ronmux_sw and a second guard strip. Rows are 13.33 um apart, the 12.73 um of the leaves and a gap of 0.60 um. The geometry is given in the following table.

| item | place |
|---|---|
| decoder slice | x from 0 to its width, 11.05 um |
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
| ronmux4 | 1925.1 |
| ronmux8 | 3578.8 |
| ronmux16 | 6761.9 |

The area of ronmux8 does not hold the sampling capacitor and the vref decoupling. They are planned above the switch column, the decoupling under the capacitor array's met2 shield, where the column's width of 30.5 um holds the 2 x 2 array of 11.02 um units. With an estimate of 26 um of height for both, the block would be about 4370 um2 against the 5000 um2 of its row.

The block is extracted with capacitance only. With wire resistance, a 100 ns transient of the extracted ronmux8 at tt took 341 s against 11 s, so the block benches could not run at ten corners within the hour of CI. The wire and contact resistance of a switch is carried by the leaf's own rows, which run on its extraction with resistance.

## 6. Measured figures

The block rows were measured on the extraction with capacitance only, by the CI run of commit 5c58265 (`.ci/run` in a fresh clone on two cores, `signoff run signoff/ronmux8.toml`, SIGNOFF OPEN). They are given in the following table with the worst corner.

| row | limit | worst | corner |
|---|---|---|---|
| ron_max | 1000 ohm | 507.0 ohm | ss_1v62_m40 |
| bbm | above 0 ns | 0.591 ns | ff_1v98_125 |
| stress | 2.0 V held for 1 ns | 2.268 V, not met | ff_1v98_m40 |
| stress_peak | 2.2 V | 2.574 V, not met | ff_1v98_125 |
| area | 5000 um2 | 3578.8 um2 | |

The ron bench tracks each channel over a staircase of inputs, 20 ns a point after a 15 ns lead, and reads 256.5 ohm at tt. The leaf's own bench, which reads 37 ns after phase 2 and includes the wire resistance, gives 650 ohm at ss_1v62_m40 against the block's 507 ohm. The difference was not broken down. The sizing engine predicted 609 ohm there, so the second comparison of the engine, which its note leaves open, would not hold within 15 % at that corner with the bench as it is.

Both stress rows fail inside the decoder slice, never in a switch device. The held figure is the drain-source voltage across the internal node of a series stack, high1 of the decode NOR3 pull-up or low01 of an address NAND2 pull-down, which select changes couple past the rails while the stack is off. The peak figure is the delay node dd, which overshoots vdd when c1 rises on the fast-off path. The slice is to be changed, and both rows stand in the pending list with these figures.

## 7. Faults

The faults of the block are planted by patches under tests/faults and are listed in the following table with the check that must catch them.

| fault | change | must fail |
|---|---|---|
| output_open | the via2 of channel 3's out tap left out | lvs |
| quarter_width | channel 3 takes a copy of the switch, ronmux_sw_quarter, whose MN fingers are cut to 0.5 um, 1.0 um of gate against 4.0 um, in layout and schematic | spec:ron_max |

The quarter-width copy is made by the patch in the leaf script, which erases the upper three quarters of MN's fingers after the leaf is saved and saves the result under the new name, and in the netlist writer, which adds the copy of the leaf's schematic with XMN at w=1. The copy passes drc and lvs, so only the on-resistance can catch it. In a `signoff run signoff/ronmux8.toml --only faults` of the working tree on the leaf with its n-tap ring, the fault gave ron_max 2216 ohm at ss_1v62_125, and 9 of the 10 corners were past the 1000 ohm limit. The tenth, ff_1v98_m40, read 785 ohm, and tt read 1252 ohm.

## 8. Power-up

en must be low for at least 20 ns after vdd reaches 1.62 V, as the architecture, section 1, states for the datasheet. A switch charges its bootstrap capacitor C_B only while its channel is off, so a channel selected with en high from power-up is not boosted until its first off phase (fix R4 of the design review). The bench powerup, benches/powerup.sp, shows both states on the extracted block. vdd, en and sel = 3 rise together in 10 ns, and channel 3 tracks 0.1, 0.9 and 1.7 V for 20 ns each, walked up (rising = 1) or walked down (rising = 0). en is then low for 20 ns, and the same three inputs follow. Two copies of the block share every input, out is held 10 mV below the input in one and 10 mV above it in the other, and the difference of their out currents gives the on-resistance, read over the 2 ns that end 0.5 ns before the end of each point. The bench also prints the gate drive, the voltage of the NMOS gate above the input.

Before the first off phase the NMOS gate is joined to C_B's top plate through the boost switch, and the top plate is lifted only by the precharge device XPRE, whose gate is the NMOS gate, so that it conducts as a diode from vdd. At the first point the gate stood at 1.12 V at tt and 0.81 V at ss_1v62_m40. The channel therefore works as a plain gate whose NMOS sees less than vdd: the PMOS carries 1.7 V, the NMOS 0.1 V, and at 0.9 V neither device is well on. What C_B holds also depends on the order of the inputs. Walked up, the charge taken at 0.1 V lifts the gate when the input rises. Walked down from 1.7 V, C_B holds almost nothing and the gate falls with the input.

### 8.1 Measured figures

The rows powerup_ron and powerup_ron_after_reset of the configuration run the bench at tt, the reference corner of the ron bench, and at ss_1v62_m40, the corner of the review's finding, each with the inputs walked up and down. They are stretch rows without a limit, since no row of the specification applies to a channel before its first off phase. The on-resistance of channel 3 is given in the following table, measured by `signoff sim signoff/ronmux8.toml powerup` on the extraction of the layout of commit 30e6af6, with capacitance only.

| corner | inputs | phase | 0.1 V | 0.9 V | 1.7 V |
|---|---|---|---|---|---|
| tt | up | from power-up | 564 ohm | 1124 ohm | 352 ohm |
| tt | up | after 20 ns of en low | 224 ohm | 256 ohm | 233 ohm |
| tt | down | from power-up | 567 ohm | 3808 ohm | 352 ohm |
| tt | down | after 20 ns of en low | 227 ohm | 260 ohm | 235 ohm |
| ss_1v62_m40 | up | from power-up | 39.1 kohm | 179 kohm | 368 ohm |
| ss_1v62_m40 | up | after 20 ns of en low | 232 ohm | 293 ohm | 368 ohm |
| ss_1v62_m40 | down | from power-up | 59.8 kohm | 3.21 Mohm | 368 ohm |
| ss_1v62_m40 | down | after 20 ns of en low | 237 ohm | 301 ohm | 368 ohm |

The gate drive of the same runs is given in the following table, in volts.

| corner | inputs | phase | 0.1 V | 0.9 V | 1.7 V |
|---|---|---|---|---|---|
| tt | up | from power-up | 1.02 | 0.98 | 0.54 |
| tt | up | after 20 ns of en low | 1.61 | 1.57 | 1.13 |
| tt | down | from power-up | 1.02 | 0.86 | 0.42 |
| tt | down | after 20 ns of en low | 1.59 | 1.55 | 1.13 |
| ss_1v62_m40 | up | from power-up | 0.71 | 0.78 | 0.12 |
| ss_1v62_m40 | up | after 20 ns of en low | 1.46 | 1.42 | 0.76 |
| ss_1v62_m40 | down | from power-up | 0.70 | 0.11 | -0.68 |
| ss_1v62_m40 | down | after 20 ns of en low | 1.44 | 1.40 | 0.70 |

Three further corners were run once in each order with `signoff sim signoff/ronmux8.toml powerup --corner NAME --at rising=1`, and rising=0, on the same extraction. Each read less than ss_1v62_m40 before the first off phase, as the following table gives with the worst point of either order.

| corner | from power-up | after 20 ns of en low |
|---|---|---|
| sf_1v62_m40 | 14.7 kohm at 0.9 V, walked down | 369 ohm at 1.7 V |
| fs_1v62_m40 | 118 kohm at 0.9 V, walked down | 302 ohm at 1.7 V |
| ss_1v62_125 | 1.83 kohm at 0.9 V, walked down | 439 ohm at 0.9 V |

The figures before the first off phase move with time, since XPRE goes on lifting the gate. With 60 ns points (`--at t_point=60n` at tt, walked up) channel 3 read 823 ohm at 0.9 V against 1124 ohm. A slow supply does not help: with a 1 us ramp (`--at t_rise=1u` at ss_1v62_m40, walked down) it read 3.21 Mohm at 0.9 V and 93.4 kohm at 0.1 V. With 5, 10 and 20 mV between out and the input the bench read 3.22, 3.21 and 3.20 Mohm at ss_1v62_m40, walked down, at 0.9 V. Each run of the bench took 14.1 to 16.3 s of ngspice on one core at tt (four runs on a shared machine), within the 20 s budget of the architecture, section 8, and the two rows make four runs together.

### 8.2 Comparisons

After 20 ns of en low the channel reads as in the ron bench, whose off phase is also 20 ns. The points walked up are compared with channel 3 of the ron bench on the same extraction (`signoff sim signoff/ronmux8.toml ron --corner tt`, and ss_1v62_m40) in the following table.

| corner | input | powerup, after 20 ns of en low | ron bench | difference |
|---|---|---|---|---|
| tt | 0.1 V | 223.6 ohm | 223.8 ohm | -0.1 % |
| tt | 0.9 V | 255.8 ohm | 256.5 ohm | -0.2 % |
| tt | 1.7 V | 233.3 ohm | 209.9 ohm | +11.1 % |
| ss_1v62_m40 | 0.1 V | 232.1 ohm | 232.7 ohm | -0.2 % |
| ss_1v62_m40 | 0.9 V | 292.9 ohm | 296.0 ohm | -1.1 % |
| ss_1v62_m40 | 1.7 V | 367.6 ohm | 367.3 ohm | +0.1 % |

At 1.7 V and tt the boosted gate creeps up while the input sits above the level to which the bottom-plate switch lets C_B follow it. The ron bench reaches 1.7 V through steps of 0.1 V every 20 ns, and this bench reads 18.5 ns after a single step from 0.9 V. With 60 ns points this bench read 222.0 ohm there, with the gate drive up from 1.134 to 1.169 V. The three inputs of the bench do not hold 1.4 V, where the ron bench peaks at ss_1v62_m40 (506.8 ohm for channel 3), so ron_after_reset is not the worst on-resistance of the channel.

A hand estimate of an unboosted transmission gate at tt and 0.9 V takes the NMOS gate at vdd = 1.8 V and the PMOS gate at vss. The threshold and the gain factor of each device were read by linear extrapolation from two operating points of the kit's device at the switch's sizes, with its source at 0.9 V, 10 mV across it and 1.2 and 1.5 V between gate and source (ngspice at tt, outside the bench). The NMOS, with its body at vss, has Vt = 0.75 V and k' W/L = 4.80 mS/V. The pfet_01v8_hvt, with its well at vdd, has |Vt| = 1.04 V and is off at 0.9 V. The square law then gives 1 / (4.80 mS/V * (0.9 - 0.75) V) = 1.40 kohm. Walked down at tt, the bench read 3808 ohm at 0.9 V with the gate 41 mV below vdd, 2.7 times the estimate. With the measured drive of 0.86 V in place of 0.9 V the square law gives 1.93 kohm, and the rest is its error 0.1 V above threshold: in an operating point the same NMOS alone reads 2.61 kohm with its gate at vdd. Walked up, the partial boost left 0.98 V of drive, for which the square law gives 900 ohm against 1124 ohm read.

### 8.3 Datasheet statement

en must be low for at least 20 ns after vdd reaches 1.62 V. A channel selected before its first low phase of en conducts as an unboosted gate, with 1.1 to 3.8 kohm at tt and up to 3.2 Mohm at ss_1v62_m40 at mid-rail. After 20 ns of en low it reads within 1.1 % of the ron bench at 0.1 and 0.9 V at both corners.
