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
| vdd | metal3, top of the vdd line | supply, 1.62 to 1.98 V |
| vss | metal2, top of the vss strap | ground and substrate |

The sampling capacitor and the vref decoupling are not drawn yet, so top and vref are not ports of the present block.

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

Ten metal3 lines 0.40 um wide run up the column over the decoder slices at a pitch of 0.80 um, from x = 0.80 um: s0, s0_b, s1, s1_b, s2, s2_b, s3, s3_b, en_b and vdd. Each address input of a slice is a metal2 stub across all ten lines, and the tiler drops one via2 where it crosses its line. An input is strapped to the true line where the channel's bit is 1 and to the complement where it is 0. A bit that the block does not use has its select input tied to vss at the driver, and the slice's input is strapped to that bit's complement line, which is then high. A direct strap to vdd was not used, since two unused bits strapped to the one vdd line put their via2 pads 0.12 um apart, under the 0.14 um metal2 spacing.

Each input comes in on metal4 from the left edge over its slice and drops through via3 and via2 onto the metal2 bridge of the switch's two in columns. The out bus is a metal3 line over the switch column, joined to each switch's out column through via1 and via2 2.80 um above the in bridge. The four phase lanes run on metal2 across the left guard strip at 1.50, 2.00, 2.90 and 3.60 um. The rails are bridged across the left strip in metal1, the vdd rails are joined by the vdd line, and the vss rails by a metal2 strap over the right guard strips.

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
