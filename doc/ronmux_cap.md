# ronmux_cap sampling capacitor

## 1. Design

ronmux_cap is the 1 pF sampling capacitor of the block. Its bottom plate is out, which the multiplexer drives, and its top plate is the port top, the sampled node of the ADC that follows. It is a 2 x 2 array of the unit ronmux_mim, one cap_mim_m3_1 over a grounded met2 shield, as the architecture, section 2.3, gives it. The shield makes the bottom plate couple to a quiet vss instead of the substrate and lets the vref decoupling lie under the array.

The unit is drawn shape by shape by layout/cells/ronmux_mim.tcl, and the array is tiled from it by layout/cells/ronmux_cap.tcl. Both schematics are written by hand, cells/ronmux_mim.spice and cells/ronmux_cap.spice. The tiler places the array in every block.

## 2. Ports

The ports of the array are listed in the following table in the order of the schematic.

| port | block net | layout |
|---|---|---|
| top | top | metal4 top plates, joined across the gaps |
| bottom | out | metal3 sheet under all four units, with a tab below the middle gap |
| vss | vss | met2 shield |

## 3. Sizing

The sizing engine returns the unit side for a quarter of the spec file's c_sample, 11.02 um for 250 fF, and `bin/ronmux check` stops the build if the unit's schematic has another side or the array another count of units than mim_units. By the kit's model the four units make 1000.5 fF, within 0.05 % of 1.000 pF.

## 4. Layout

The unit is a capacitor of 11.02 um square on a metal3 plate that encloses it by 0.14 um, over a metal2 shield that reaches 0.40 um beyond the plate, in a cell of 12.10 um square. The units abut, so their shields merge into one. The bottom plates are joined by one metal3 sheet of 23.40 um square over the whole array. Metal3 bridges between the plates were tried first and failed Magic's rule capm.11, which keeps any metal3 edge other than the enclosing plate's 1.34 um from a capacitor. The top plates are joined in metal4 across each gap, over the middle half of the side. A metal3 tab leaves the sheet below the middle gap and ends 1.54 um clear of the nearest capacitor, where the block's out bus meets it.

In the block the array lies over the vref decoupling, 0.80 um above its bottom edge, with its tab straight above the out bus. The vss strap of the guard ring runs up the block's right edge and meets the shield in metal2.

## 5. Extraction discount

Magic's extraction counts the field of every MIM device a second time, as metal4 over metal3 overlap between its plates (the architecture, section 3.5). bin/discount, with the code in ronmux/discount.tcl, reads a cell's extraction, finds every cap_mim_m3_1 and the capacitance between its two plate nets, with every piece of a split net counted, and removes the metal4 over metal3 area coefficient of the kit's Magic technology file, 84.03 aF/um2, times the device's area, never more than is there. It writes the discounted netlist and a report, and stops with the file and line on a device with no plate term, a line it cannot parse or a coefficient it cannot find. make runs it on ronmux_sw, ronmux_mim, ronmux_cap and ronmux8, and each of these cells names its discounted netlist as the extraction that signoff simulates. The discount of each kind of device is given in the following table, from the reports that `make discount` wrote in the working tree on commit 9b44bdc.

| device | area | found between the plates | removed | kept |
|---|---|---|---|---|
| 22.2 um square alone, tests/fixtures/mim_square.spice | 492.84 um2 | 42.334 fF | 41.413 fF | 0.921 fF |
| C_B of ronmux_sw, 7.25 x 11 um | 79.75 um2 | 7.687 fF | 6.701 fF | 0.985 fF |
| four units of ronmux_cap | 4 x 121.44 um2 | 46.383 fF | 40.819 fF | 5.564 fF |

The 41.413 fF of the square is the hand value, 84.03 aF/um2 times 492.84 um2, and a test holds the discount to it.

## 6. Measured figures

The rows of the capacitor were measured by `signoff sim signoff/ronmux8.toml capacitance bottom_plate --corner tt` on the discounted extractions of the working tree on commit 9b44bdc. They are given in the following table.

| row | figure | limit |
|---|---|---|
| capacitance | 1.0037 pF | 0.97 to 1.03 pF |
| bottom_plate | +0.49 %, 53.73 fF predicted, 53.47 fF extracted | -10 to +10 % |

The capacitance bench drives out with 1 V of AC at 1 MHz, holds top at 0.9 V and AC ground, and reads c_sample from the current in top's source, so the bottom plate's own parasitic does not enter it. On Magic's extraction without the discount it read 1.0445 pF. By hand, the model's 1000.5 fF and the 5.57 fF of wiring that the discount keeps between top and out give 1006.1 fF, 0.24 % above the bench. The 2.4 fF between them was not traced.

The capacitance row is not met at the kit's low and high MIM corners. With typical transistors at 1.8 V and 27 C and every resistor and capacitor of the kit at its low corner, the bench reads 0.8789 pF, and with them at the high corner 1.1375 pF, against 0.97 to 1.03 pF. These figures come from `signoff sim signoff/ronmux8_passives.toml capacitance --corner tt,tt_passives_low,tt_passives_high` on the discounted extraction built from commit 1183863, which read 1.0037 pF at tt in the same run. The kit's parameter files move the area coefficient of cap_mim_m3_1 from 2.0 fF/um2 to 1.78 and 2.23 fF/um2 at these corners, so the device alone moves by about 12 % each way, four times the 3 % that the row allows either side of 1.00 pF. The specification names that device for the sampling capacitor, and no size or layout of the array meets the row there. The miss stands in the pending list.

The bottom_plate bench predicts the sheet of 23.40 um square over the shield with the met3 over met2 coefficients of the technology file, 86.19 aF/um2 and 69.85 aF/um, and compares the prediction with the sum of every extracted capacitor on the bottom plate except the one to top. A test holds the sum to the hand sum of the extraction's two terms, 49.77 fF to vss and 3.69 fF to the substrate under the tab and the sheet's edge.

## 7. Faults

The faults of the capacitor are listed in the following table with the row that must catch them.

| fault | change | must fail |
|---|---|---|
| no_discount | make copies Magic's extraction to the discounted path unchanged | spec:capacitance, at about 1.044 pF |
| mim_shrunk | one unit left out of layout and schematic, the side held at 11.02 um | spec:capacitance, at about 0.75 pF |

The CI run of commit 50f1443 caught both, no_discount at 1.0445 pF and mim_shrunk at 0.7545 pF, at every corner, and read the rows of section 6 unchanged. The first attempt at no_discount patched the make rule alone, and the discounted netlist of the copied build folder, already up to date, escaped at 1.0037 pF. The fault now patches the discount tool, on which the rule depends. The first attempt at mim_shrunk kept the four units of the earlier array view through Magic's erase, which the array script now avoids by deleting that view first.
