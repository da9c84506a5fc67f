# ronmux_decap vref decoupling

## 1. Design

ronmux_decap decouples the ADC reference vref to vss inside the block. It is an array of nfet_01v8 inversion capacitors, each with its gate on vref and its source, drain and body on vss, as the architecture, section 2.4, gives it. A MOS capacitor holds its full value only in strong inversion. At 1.8 V of gate bias one finger gives 7.9 fF/um2, and at 0 V only about 2.3 fF/um2, so vref has a lower limit that keeps every device 0.5 V beyond its threshold (section 4).

The schematic is cells/ronmux_decap.spice, written by hand. The layout is drawn shape by shape by layout/cells/ronmux_decap.tcl, and `make` writes it to build/gds/ronmux_decap.gds. The tiler places one array in every block.

## 2. Ports

The ports are listed in the following table in the order of the schematic.

| port | direction | function | layout |
|---|---|---|---|
| vref | analog | gate of every finger | metal1 join along the left edge |
| vss | supply | source, drain and body of every finger | metal1 join along the right edge |

## 3. Sizing

The value comes from the spec file's decap key, 4 pF for ronmux8. The sizing engine measures one finger of 5.0 by 4.3 um in an AC run at tt with 1.8 V on its gate and takes the least whole number of fingers that holds the value. `bin/ronmux check` stops the build if the schematic does not hold that count of fingers of that size, and LVS holds the layout to the schematic. The sizing run inside `make sizing` of the working tree on commit 3750d8f gave the figures in the following table.

| figure | value |
|---|---|
| one finger at 1.8 V, tt | 170.30 fF, 7.921 fF/um2 |
| fingers | 24, in 4 rows of 6 |
| array by the model | 4.087 pF |

The finger length of 4.3 um keeps the contacted diffusion a small part of the array, and four rows of six fill the width of the block's column.

## 4. Range of vref

The engine reads the finger's threshold in an operating point at each of the 21 corners of the spec file, with drain, source and body at 0 V. The body is on vss with the source, so no body effect adds to it. The highest threshold, 0.6329 V at fs_1v62_m40, plus the 0.5 V of the moscap_bias row and rounded up to 10 mV, gives the bottom of the range. The top is set by the stress row, since the gate oxide of every finger holds vref. The range is given in the following table.

| limit | value | set by |
|---|---|---|
| lowest vref | 1.14 V | threshold at fs_1v62_m40 plus 0.5 V |
| highest vref | 1.98 V | 2.0 V held for 1 ns, less 20 mV |

The moscap bench runs at the bottom of the range, which its command gives as --vref 1.14 and a test of the decoupling holds equal to the sizing run's vref_min_v. With vref at 1.14 V, `signoff sim signoff/ronmux8.toml moscap --corner tt` on the extracted block judged 24 capacitors and listed 120 dummies, with a smallest margin of 0.605 V.

## 5. Layout

The cell is drawn on a 29.5 by 25.8 um frame. Each row of six fingers sits 0.34 um above a p-tap strip, and a last strip closes the array at the top. The source and drain columns are carried down to the tap strip below in local interconnect. Each finger's poly runs up into a band above its row, where it is contacted every 0.5 um along its length and strapped in metal1 to vref. The vref straps meet a metal1 join at the left edge and the tap straps a metal1 join at the right edge. Only local interconnect and metal1 are used, so that a met2 shield can pass over the array whole.

The array sits above the switch column's ring top, flush with the block's right edge, where the vss strap of the guard ring runs up under its vss join. The sampling capacitor array and its grounded met2 shield are not drawn yet. They are to go over the decoupling, which the architecture, section 2.4, allows. The placement was taken so that the two arrays share one footprint at the top of the block and the block does not grow by a second array of about 770 um2.

## 6. Measured figures

The capacitance per gate area of the extracted array was measured by the bench decap_ac, benches/decap_ac.sp, an AC run at 1 MHz with vref at 1.8 V and at 0 V (`signoff sim signoff/ronmux8.toml decap_ac --corner tt` in the working tree on commit 3750d8f). It is set beside the values of the architecture, section 2.4, in the following table.

| vref | array | per gate area | architecture |
|---|---|---|---|
| 1.8 V | 4.146 pF | 8.04 fF/um2 | 7.9 fF/um2 |
| 0 V | 1.239 pF | 2.40 fF/um2 | 2.2 fF/um2 |

The extracted array reads 1.5 % above the engine's finger at 1.8 V, which is the wiring of the array counted with the gate.

## 7. Checks

ronmux_decap passes drc, lvs and pex alone as a cell of signoff/ronmux8.toml, and inside ronmux8, ronmux4 and ronmux16. In the CI run of commit 50f1443 the row moscap_bias read its smallest margin, 0.507 V, at fs_1v62_m40, the corner of the highest threshold, and 0.735 V at its largest.

The fault moscap_top, a patch under tests/faults, adds to ronmux8 an inversion capacitor of 1 by 1 um whose gate is on top, which every bench holds at 0.9 V, and declares top a capacitor net at 0.9 V to the moscap bench. The same CI run caught it by moscap_bias at every corner, with margins from 0.192 V at fs_1v62_m40 to 0.404 V.
