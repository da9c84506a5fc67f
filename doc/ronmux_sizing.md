# ronmux sizing engine

## 1. Function

The sizing engine turns a spec file into the device sizes of the ronmux channel switch, the sampling capacitor and the vref decoupling. It reads the gate drive of the drawn switch from a transient of its extraction at every corner, measures the conductance of one finger of each transmission gate device along that drive, and picks the finger counts of least gate area that keep the predicted on-resistance below ron_max less the extraction margin. It is the engine of the architecture, section 3, with the fixes R5 and R6 of the design review. It is written in Tcl and runs ngspice in batch.

## 2. Commands

The engine is run through bin/ronmux. Each sub-command prints `name = number` lines, writes build/sizing/NAME.sizes and a short report beside it, and exits with status 1 and a message on any error. The sub-commands are given in the following table.

| command | result |
|---|---|
| `ronmux size specs/ronmux8.spec` | finger counts, predicted on-resistance, hand point, agreement, MIM unit, decoupling fingers and the bottom of vref's range; ronmux8.sizes, ronmux8.md, ronmux8.agreement and build/tables/CORNER.ron |
| `ronmux check build/sizing/ronmux8.sizes` | status 0 only if cells/ronmux_sw.spice has the transmission gate at those sizes and cells/ronmux_decap.spice the decoupling fingers |
| `ronmux mim --c 1e-12` | side of a square cap_mim_m3_1 of that capacitance, mim.sizes and mim.md |
| `ronmux bottom --w 24.36 --l 22.60 --over substrate` | bottom-plate parasitic of a met3 plate over the substrate or over a met2 shield, bottom.sizes and bottom.md |

`make` extracts the drawn switch with `signoff extract`, runs `ronmux size` on specs/ronmux8.spec and then `ronmux check`, so the build stops if the schematic is not at the engine's sizes. The number of ngspice runs at a time is the number of cores that the process may use, as nproc reads it, or RONMUX_JOBS where that is set. Each run has its own folder under build/runs/sizing and one thread.

## 3. Spec file

A spec file is a Tcl dict, one key and value a line, with comment lines starting with `#`. An unknown key, a missing key, a key given twice, a value out of its range and a garbled line stop the engine with the file name and line before anything is written. The keys are given in the following table.

| key | ronmux8 | range |
|---|---|---|
| channels | 8 | 4, 8 or 16 |
| vdd | {1.62 1.98} | two values from 1.2 to 2.0 V, holding 1.8 V |
| temp | {-40 125} | two values from -55 to 150 C, holding 27 C |
| process | {tt ss ff sf fs} | distinct names of these five |
| vin | {0.1 1.7} | two values from 0 V to the top of vdd, on the 50 mV grid |
| ron_max | 1000 | 10 to 1e5 ohm |
| ron_margin | 0.3 | 0 to below 0.9 |
| c_sample | 1.0e-12 | 1e-13 to 1e-10 F |
| mim_units | 4 | 1, 4, 9 or 16 |
| decap | 4.0e-12 | 0 to 1e-10 F |

The corners are tt at 1.8 V and 27 C, then every process at both ends of vdd and temp, 21 for ronmux8. They are named as signoff names them, ss_1v62_m40 for ss at 1.62 V and -40 C.

## 4. Method

### 4.1 Gate drive

For each corner the engine writes a transient deck of the extracted ronmux_sw, with in and out on one stiff source that steps through the inputs of the sweep, 0.1 to 1.7 V in 50 mV. Each input holds for 60 ns: 20 ns off, so that C_B recharges at the new input, then phase 1, and phase 2 2 ns later. The gate is read as the mean of a 2.5 ns window that ends 37 ns after phase 2, the point that the leaf's ron bench reads, since above 1 V the boost creeps up for tens of ns as the bottom-plate switch runs into its limit.

One point of the typical corner's curve, at the mid-range input, is held against charge sharing by hand. C_B, charged to vdd, shares its charge with the switch gate alone, whose channel and overlaps sit at the input once the gate is on:

    V_gate = V_in + (C_B * VDD - C_ov * V_in) / (C_B + C_ov + C_ox)

C_B is the kit model's value for the drawn w and l, C_ox is W * L * eps_ox / toxe and C_ov is 2 * cgso * W, with toxe and cgso from the nfet_01v8 model card. The junctions, the boosted n-well and the wiring are left out, so the transient must lie from 0.90 to 1.01 times this value. A read taken before phase 2, or of another node, falls far outside that band.

### 4.2 Conductance tables

For each corner a second deck holds one reference finger of each device, an nfet_01v8 of 2.0 by 0.15 um and a pfet_01v8_hvt of 6.0 by 0.15 um, the finger widths of the drawn switch. An operating point at every input puts a drop of 1 mV across each finger, split evenly about the input, with the NMOS gate on the corner's curve and the PMOS gate at 0 V. The conductance is the half-difference of the two source currents over the drop, which cancels the junction leakage to the body. At 125 C that leakage is larger than the current of an off PMOS finger. The NMOS and PMOS conductances are written to build/tables/CORNER.ron.

### 4.3 Finger counts

The predicted on-resistance of n NMOS and p PMOS fingers is 1 / (n * g_n + p * g_p). The engine tries every even count from 2 to 40 for each device and keeps the pair of least gate area whose worst prediction over all corners and inputs stays below ron_max * (1 - ron_margin). Of equal areas, the lower worst on-resistance wins. Counts are even so that both ends of each device row are in diffusions next to the end dummies, as the leaf is drawn.

### 4.4 Direct sweep

The sized gate is swept once more at every corner and input, each device written as the schematic writes it, with its summed width and its finger count as nf. The prediction must agree within 15 % at every point, or the engine stops after writing its results. Without nf the models bin the summed width, and a 4 um nfet_01v8 then conducts 13 % more than two 2 um fingers at ff_1v62_m40, up to 21 % more with the PMOS. The schematic therefore gives every multi-finger device its nf, which LVS accepts.

### 4.5 Capacitors

A MIM square follows C = Ca * A + Cp * P with Ca = 2.0 fF/um2 and Cp = 0.19 fF/um on the side shrunk by 25 nm (Capacitors and Inductors, section 26.2). The side is rounded to 0.01 um. The kit's ngspice model of cap_mim_m3_1 uses the same law with the same shrink at the five process corners, so both values are given. A bottom plate's parasitic is c_area * A + c_edge * P, with the coefficients read from the extract section of Magic's technology file for the kit: the metal3 area and perimeter terms over the substrate, and the metal3 over metal2 overlap and side-overlap terms over a shield.

### 4.6 vref decoupling

One nfet_01v8 finger of 5.0 by 4.3 um, gate on a source and drain, source and body at 0 V, is run at every corner. An operating point gives its threshold, and an AC run at 1 MHz with its gate at 1.8 V gives its capacitance from the gate current. The value at the typical corner sets the least whole number of fingers that holds the spec file's decap. The highest threshold of all corners plus the 0.5 V of the moscap_bias row, rounded up to 10 mV, is the bottom of vref's range, which the moscap bench reads from the sizes file.

## 5. Results for ronmux8

The figures below were measured by the sizing run of specs/ronmux8.spec named in section 7, on two cores. They are given in the following table.

| figure | value |
|---|---|
| NMOS | 2 fingers of 2.0 um, nfet_01v8, L 0.15 um |
| PMOS | 2 fingers of 6.0 um, pfet_01v8_hvt, L 0.15 um |
| gate area | 2.40 um2 |
| target | 700 ohm |
| worst prediction | 608.9 ohm at ss_1v62_m40, 1.40 V |
| hand point, tt_1v80_27 at 0.90 V | 2.4693 V against 2.6172 V, ratio 0.9435 |
| largest difference from the direct sweep | 1.95 % at ss_1v62_m40, 1.30 V |
| MIM unit for 250 fF | 11.02 um, 250.14 fF by formula and by model |
| array of four units | 1000.5 fF by the model |
| 1 pF square | 22.20 um |
| 24.36 x 22.60 um plate over the substrate | 10.66 fF |

The phase1 and phase1_b lanes that the tiler needs were added to the leaf after that run. The CI run of commit e05b3e4, on the leaf with the lanes, gave the same sizes, a worst prediction of 611.3 ohm at the same point, a hand point of 2.4682 V (ratio 0.9431) and a largest difference of 1.96 %.

The engine now reads the discounted extraction of the switch. In the CI run of commit 50f1443 it gave the same sizes, a worst prediction of 626.0 ohm at ss_1v62_m40 and 1.40 V, a hand point of 2.4598 V (ratio 0.9399) and a largest difference of 2.01 % from the direct sweep.

The decoupling step was added later. Its run inside `make sizing` of the working tree on commit 3750d8f gave one finger 170.30 fF at 1.8 V (7.921 fF/um2), 24 fingers for 4 pF (4.087 pF by the model), and a highest threshold of 0.6329 V at fs_1v62_m40, so the bottom of vref's range is 1.14 V. The same run, on the leaf with its n-tap ring, gave the transmission gate sizes above, a worst prediction of 611.8 ohm and a hand point ratio of 0.9430.

The least counts meet the target, so the drawn switch is at the engine's sizes and `ronmux check` passes. The extracted leaf reads 648 ohm at the same corner in its own ron bench, about 40 ohm above the prediction, which is the wiring and contact resistance that the margin is kept for.

The predictions of the plan are not all met by the kit. Four 11.02 um units give 1000.5 fF by the kit's model, not 998 fF, because the model shrinks each side by 25 nm rather than growing it by 0.15 um.

## 6. Limits

- The gate curve is taken from the switch's extraction after the discount of the architecture, section 3.5, which removes the 6.7 fF of metal4 to metal3 overlap that Magic counts across C_B a second time. On Magic's own extraction the worst prediction was 611.8 ohm against 626.0 ohm after the discount.
- The second comparison of the architecture, section 3.3, the ron bench of the extracted block at tt and the two extreme corners with the leaf's series resistance added, waits for the block and stands in signoff/pending.
- The counts are searched up to 40 fingers a device. A spec that needs more stops the engine with the lowest prediction found.

## 7. Runs

The figures of section 5 come from the sizing run that `make` started in the CI run of commit 67c6055, .ci/run in a fresh clone on two cores with an empty HOME, which ended with exit status 0. A run of `bin/ronmux size specs/ronmux8.spec` in the working copy before it, on the same two cores, gave the same figures in 222 s.
