# ronmux_sw channel switch

## 1. Design

ronmux_sw is one channel of the ronmux multiplexers. It connects its input to the common output through a transmission gate of an nfet_01v8 and a pfet_01v8_hvt. The NMOS gate is bootstrapped from a MIM capacitor C_B, which is charged to vdd while the channel is off and is then placed between the input and the NMOS gate, so that the gate drive follows the input. The PMOS is driven rail to rail and carries the top of the input range, where the boost is limited. The circuit is the one of the architecture, section 2.1, with the fixes R1 to R9 of the design review.

The channel closes in two phases. In phase 1 the PMOS turns on and C_B's top plate is connected to the NMOS gate while its bottom plate is still at vss, so the channel works as a plain gate at about alpha * vdd. In phase 2 the bottom plate is connected to the input and the gate is lifted by the input voltage. The bottom-plate switch is an nfet_01v8_lvt gated by phase 2 at vdd, so the bottom plate follows the input only to about vdd - Vth, which limits the boost at high inputs and keeps the gate pull-down cascode within its rating.

The schematic is cells/ronmux_sw.spice, written by hand. The layout is drawn shape by shape by layout/cells/ronmux_sw.tcl with the shape procedures of layout/draw.tcl, and `make` writes it to build/gds/ronmux_sw.gds.

## 2. Ports

The ports are listed in the following table in the order of the schematic.

| port | direction | function | layout |
|---|---|---|---|
| in | analog | channel input, 0.1 to 1.7 V | metal1 column over the transmission gate |
| out | analog | common output | metal1 column between the two in columns |
| phase1 | digital in | high turns on the plain gate and the boost switch | metal1 riser in the gap between the wells |
| phase1_b | digital in | complement of phase1, drives the PMOS gate and the gate pull-down | metal1 riser beside phase1 |
| phase2 | digital in | high connects C_B's bottom plate to the input | metal2 track at the left edge |
| phase2_b | digital in | complement of phase2, drives the bottom-plate reset | metal2 track at the left edge |
| vdd | supply | 1.62 to 1.98 V | metal1 rail at the top edge |
| vss | supply | ground and substrate | metal1 rail at the bottom edge |

## 3. Operation

With phase1 and phase2 low the channel is open. C_B's top plate is charged to vdd through XPRE, its bottom plate is held at vss by XRESET, and the NMOS gate is held at vss through the cascode XCAS and the pull-down XPD. phase1 then rises and phase2 follows 2 ns later in every bench of this note. Both phases fall together at turn-off.

The channel needs an off phase before its first turn-on, because C_B is charged only while the channel is off. The architecture asks for en to be low for 20 ns after power-up and at least once in every 5 us of tracking. Each off phase must also be long enough to recharge C_B. Ten tracks of 5 us, each followed by an off pulse of 5 ns, raised the on-resistance by at most 11 % at the slow corners, while pulses of 2 ns raised it by 44 % at ss_1v62_125 (section 7). The minimum off pulse of the leaf is therefore 5 ns, measured from the fall of both phases to the rise of phase1. The decoder slice adds its own delays to this figure for the en pin of the block.

## 4. Devices

The devices are listed in the following table. Every device on a boosted node has two fingers, and every row ends in a dummy finger, which the table lists under the row it closes. The schematic gives each device of two fingers its nf, so that the models bin the finger width as drawn. Written as one device of the summed width, the transmission gate conducts 13 to 21 % more than its two fingers at ff_1v62_m40 (the sizing engine's note, section 4.4).

| instance | model | W (um) | L (um) | fingers | function |
|---|---|---|---|---|---|
| XMN | nfet_01v8 | 4.0 | 0.15 | 2 | transmission gate NMOS, gate boosted |
| XMP | pfet_01v8_hvt | 12.0 | 0.15 | 2 | transmission gate PMOS |
| XCB | cap_mim_m3_1 | 7.25 | 11.0 | 1 | bootstrap capacitor C_B, 165 fF by the kit's model |
| XRESET | nfet_01v8 | 1.5 | 0.15 | 1 | bottom plate to vss while off |
| XBOTTOM | nfet_01v8_lvt | 2.0 | 0.15 | 1 | bottom plate to the input in phase 2 |
| XPRE | pfet_01v8 | 0.84 | 0.5 | 2 | top plate precharge, in the boosted well |
| XBOOST | pfet_01v8 | 2.0 | 0.15 | 2 | top plate to the NMOS gate, in the boosted well |
| XUP | pfet_01v8 | 0.42 | 0.15 | 1 | boost switch drive, off |
| XDN | nfet_01v8 | 1.5 | 0.3 | 1 | boost switch drive, on |
| XCAS | nfet_01v8_lvt | 1.0 | 0.5 | 2 | cascode of the gate pull-down, gated at vdd |
| XPD | nfet_01v8 | 0.5 | 0.15 | 1 | gate pull-down |
| XDUMMY1 to 10 | as their rows | | 0.15 | 1 each | end dummies, source and drain on one net |

The first sizes of issue 2 were Wn = 3 um and Wp = 8 um with a pfet_01v8 and C_B of about 80 fF. Section 8 gives the measurements that moved the design to the sizes above. The sizing engine picks two fingers of each transmission gate device at these finger widths as the least that meets its 700 ohm target, and `make` stops if the schematic leaves those sizes.

## 5. Layout

The cell is drawn on a 17.75 by 12.73 um frame, and the sign-off gives its bounding box as 227.1 um2. The vss rail with its substrate tap runs along the bottom edge and the vdd rail along the top. The NMOS rows sit above the vss rail, with gate contacts and three metal2 tracks below them. The PMOS transmission gate and the boost drive pull-up share the vdd well on the left. XPRE and XBOOST sit in their own n-well on C_B's top plate, 1.27 um or more from the vdd well, with their own n-tap on cb_top.

The vdd well is closed by an n-tap ring 0.25 um wide in local interconnect. Its top strip lies under the vdd rail and is contacted to it, and its side strips and its lower strip run 0.27 um from the PMOS diffusion, so that the ring surrounds both PMOS rows of the well. The lower strip lies between the NMOS rows and the PMOS rows, with 0.34 um of clearance from the well to the NMOS diffusion. The boosted well stays outside the ring. The room for the ring came from lowering the NMOS rows by 0.15 um, moving the transmission gate 0.30 um to the right and the boosted group 0.80 um to the right. C_B lies over the right-hand rows and the tracks below them, with its met3 bottom plate above the devices and its top plate brought down through a met3 island 1.34 um clear of the capacitor.

The source and drain segments of the transmission gate are drawn 1.2 um long with two contact columns, where the minimum would be 0.35 um with one. The long segments keep the in and out columns apart, and the second contact column halves the contact resistance, which Magic's technology file sets at 185 ohm per contact on n+ and 585 ohm on p+.

NMOS dummies are gated to vss and PMOS dummies to vdd. The dummies of the boosted rows are gated to cb_top. Dummies whose gate is tied to the same net as their diffusion are dropped by LVS, and the others are in the schematic.

## 6. Pair voltages

The pair voltages of every device at 0.1 and 1.7 V input, at 1.62 and 1.98 V supply, off, in phase 1, in phase 2 and at the turn-on instant are tabulated in the document Pair voltages of ronmux_sw, which `make pairs` generates from the schematic at tt and 27 C. Its largest values per state are given in the following table.

| state | largest pair voltage | device and pair | supply, input |
|---|---|---|---|
| off | 1.98 V | XRESET gate-source | 1.98 V, 0.1 V |
| phase 1 | 1.98 V | XUP gate-drain | 1.98 V, 0.1 V |
| phase 2 | 1.97 V | XBOOST gate-source | 1.98 V, 1.7 V |
| turn-on | 2.10 V | XUP gate-drain | 1.98 V, 0.1 V |

## 7. Measured figures

The figures below were measured on the extracted leaf, the netlist that `signoff extract` writes with wire resistance and capacitance (parasitics = "rc"), by the CI run of commit 1a59044 (`.ci/run` in a fresh clone on two cores, `signoff run signoff/ronmux8.toml`, SIGNOFF OPEN). Each figure is a row of the project's own configuration, judged at every corner that the row names. The four corners of issue 2 are given in the following table, with the worst of all corners in the last column.

| figure | bench | target | tt | ss_1v62_125 | ss_1v62_m40 | ff_1v98_m40 | worst, corner |
|---|---|---|---|---|---|---|---|
| on-resistance, 0.1 to 1.7 V, after an off phase (ohm) | sw_ron | 700 | 324 | 507 | 648 | 228 | 648, ss_1v62_m40 |
| pair voltage held 1 ns, stiff sources (V) | sw_stress | 2.0 | 1.804 | 1.711 | 1.707 | 1.983 | 1.983, ff_1v98_m40 |
| pair voltage at any instant (V) | sw_stress | 2.2 | 1.901 | 1.792 | 1.762 | 2.084 | 2.125, ff_1v98_125 |
| on-resistance after 5 us of tracking (ohm) | sw_track | 1000 | | 492 | | | 492, ss_1v62_125 |
| in to out coupling, switch off (fF) | sw_off | 1.0 | 1.532 | 1.550 | 1.528 | 1.529 | 1.572, ff_1v98_125 |
| leakage, 1.7 V to 0.1 V across the open switch (nA) | sw_off | 134 | | 0.36 | | | 7.57, fs_1v62_125 |
| off conductance, in and out equal (uS) | sw_off | 0.08 | 1.8e-7 | 0.0013 | 1.9e-11 | 1.2e-9 | 0.040, fs_1v62_125 |
| on-resistance after ten 5 us tracks with 5 ns off pulses (ohm) | sw_refresh | 1000 | | 540 | 716 | | 716, ss_1v62_m40 |
| transient against operating point of the on-resistance (%) | sw_op | 5 | 0.031 | | 0.192 | | 0.192, ss_1v62_m40 |

The on-resistance peaks at 1.4 V at ss_1v62_m40, where the boost has reached its limit and the PMOS is not yet strong, and between 0.7 and 0.9 V at the hot corners. The held pair voltage of 1.983 V at ff_1v98_m40 lies between the gate of XBOOST and the NMOS gate net while the switch is off, the full supply. The peak of 2.125 V at ff_1v98_125 is the drain-source voltage of XCAS at turn-off, while XPD pulls the cascode node down faster than the gate falls. The peak of 2.084 V at ff_1v98_m40 is the gate-source voltage of XDN at turn-on, when the charge shared from C_B's top plate pulls its bottom plate below vss.

Magic's extraction counts the met4 over met3 field of C_B a second time, as 6.7 fF between the plates (the architecture, section 3.5). The rows above ran on that extraction, which overstates the boost. The leaf now has its n-tap ring (section 5), and every row runs on the extraction after the discount, which takes 6.701 fF out of the 7.687 fF between C_B's plates. The rows measured so, by the CI run of commit 50f1443, are given in the following table with their worst corners.

| figure | bench | target | worst, corner |
|---|---|---|---|
| on-resistance, 0.1 to 1.7 V, after an off phase (ohm) | sw_ron | 700 | 663.1, ss_1v62_m40 |
| pair voltage held 1 ns, stiff sources (V) | sw_stress | 2.0 | 1.983, ff_1v98_m40 |
| pair voltage at any instant (V) | sw_stress | 2.2 | 2.138, ff_1v98_125 |
| on-resistance after 5 us of tracking (ohm) | sw_track | 1000 | 497.2, ss_1v62_125 |
| in to out coupling, switch off (fF) | sw_off | 1.0 | 1.566, ff_1v98_125 |
| leakage, 1.7 V to 0.1 V across the open switch (nA) | sw_off | 134 | 7.57, fs_1v62_125 |
| off conductance, in and out equal (uS) | sw_off | 0.08 | 0.040, fs_1v62_125 |
| on-resistance after ten 5 us tracks with 5 ns off pulses (ohm) | sw_refresh | 1000 | 725.0, ss_1v62_m40 |
| transient against operating point of the on-resistance (%) | sw_op | 5 | 0.203, ss_1v62_m40 |

The on-resistance rose by 15 ohm at ss_1v62_m40, the discount's share of it about 12 ohm, as the hand-cut netlist of the earlier run had shown (660 against 648 ohm). The peak of 2.138 V also carries the leaf stress bench's step limit of 17 ps, which section 10 gives.

The sw_track and sw_leakage rows are judged at the five 125 C corners only, since both are set by leakage. sw_track reads the on-resistance at 0.9 and 1.7 V. The sw_refresh row is run at the two slow corners only, since each run simulates 50 us. With 5 ns off pulses the on-resistance after ten cycles was 540 ohm at ss_1v62_125, against 509 ohm in the first cycle, and 716 ohm at ss_1v62_m40 against 648 ohm. Two further runs of the same bench at ss_1v62_125 gave 731 ohm after ten cycles of 2 ns pulses and 514 ohm with 10 ns pulses (`signoff sim signoff/ronmux8.toml sw_refresh --corner ss_1v62_125 --at t_low=2n`, and 10n, on commit 1a59044).

The sw_op row is the cross-check of fix R5. The transient on-resistance of sw_ron is compared at every input with two operating points of the extracted leaf, whose NMOS gate is driven by an ideal source at the voltage that the transient showed. The two agree within 0.2 %. The measurement code of the benches has its own tcltest cases with stand-in circuits of known value, and the stress bench was compared by hand with one waveform at ff_1v98_m40.

## 8. Changes from the first sizes

The first sizes missed the on-resistance target after extraction, and the off PMOS leaked far beyond its budget at the hot corners. The attempts are listed in the following table. Each was measured with `signoff sim` on the extraction of the layout as it then stood, at ss_1v62_m40 for the on-resistance and at tt for the coupling unless the row says otherwise.

| step | change | on-resistance (ohm) | coupling (fF) | finding |
|---|---|---|---|---|
| 1 | first sizes, Wn 3 um, Wp 8 um, pfet_01v8, C_B 80.6 fF, one mcon per column | 1129 at 1.2 V | 1.90 | the schematic gave 624 ohm; the wiring on the boosted node lowered alpha from 0.89 to 0.83 |
| 2 | mcon along the whole in and out columns | 1111 | | wire and contact resistance is about 90 ohm, measured as the gap between "rc" and "c" extraction |
| 3 | C_B 7.25 x 7.25 um, 110 fF | 894 at 1.3 V | | alpha restored in part |
| 4 | source and drain segments 0.6, 0.9 and 1.2 um at the first sizes | | 1.44, 1.22, 1.10 | one of the two in links removed gave 1.04 fF |
| 5 | Wn 4 um, Wp 10 um | 718 | 1.29 | coupling grows with the total width |
| 6 | C_B 7.25 x 8.5 um, 128 fF | 668 at 1.4 V | | target met |
| 7 | none, leakage measured on the schematic | | | 2.64 uA from 1.7 V to 0.1 V and 2.5 uS at 1.7 V through the off pfet_01v8 at ff_1v62_125, where its gate is 80 mV below its source |
| 8 | pfet_01v8 at L = 0.18 um with three contact columns | 764 | 1.49 | leakage 33 nA, but 0.23 uS off conductance at ff_1v62_125 |
| 9 | pfet_01v8_hvt, Wp 12 um, two contact columns | 741 | 1.57 at ff_1v62_125 | leakage 7 nA and 0.024 uS |
| 10 | C_B 7.25 x 9.6 um, 144 fF | 683 | | target met again |
| 11 | XRESET 1.5 um, XDN 1.5/0.3 um | 688 | | turn-on peak at ff_1v98_m40 from 2.16 to 2.08 V |
| 12 | XPD one finger of 0.5 um | 687 | 1.53 | turn-off peak at ff_1v98_125 from 2.31 to 2.11 V |
| 13 | C_B 7.25 x 11.0 um, 165 fF, over the lower tracks | 648 | 1.53 | 660 ohm with the MIM field counted once |

For steps 8 and 9 the candidate devices were first compared in an operating point at W = 10 um, with `make pmos`, which runs benches/sw_pmos.sp. Off at 1.7 V source, 1.62 V gate and 0.1 V drain at ff_1v62_125, and on at 1.4 V at ss_1v62_m40, they gave the figures of the following table.

| device | leakage (nA) | off conductance at 1.7 V (uS) | on-resistance at 1.4 V (ohm) |
|---|---|---|---|
| pfet_01v8, L = 0.15 um | 2638 | 2.50 | 646 |
| pfet_01v8, L = 0.18 um | 44.5 | 0.150 | 807 |
| pfet_01v8, L = 0.20 um | 5.3 | 0.049 | 928 |
| pfet_01v8, L = 0.25 um | 0.55 | 0.0061 | 1223 |
| pfet_01v8_hvt, L = 0.15 um | 5.9 | 0.025 | 910 |

The hvt device gives the lowest off conductance for its on-resistance, so it was taken, with 20 % more width.

## 9. Open items

The in to out coupling of 1.57 fF misses the 1 fF target. It lies within the 2 fF per switch that the isolation budget of the architecture, section 8, allows, and with the off conductance of 0.040 uS the isolation of one open leaf into 1.12 pF at 10 MHz works out by hand to -56.5 dB at fs_1v62_125, against -55 dB. The coupling grows with the total width of the transmission gate, and the long segments have taken most of what layout alone can give. The series-shunt switch of the architecture, section 8, is the next step. The row stands in the pending list with its best figure.

The following items are not measured on the leaf.
- The sw_stress bench covers 80 ns. In the schematic at Wn = 4 um and Wp = 10 um, a 5 us track at 1.7 V let the boosted gate creep up by 0.13 to 0.26 V through the subthreshold current of XBOTTOM (sw_track at tt, ss_1v62_m40, ss_1v62_125 and ff_1v98_m40), and the pair voltages over such a track are not judged by a bench yet. The block stress bench of issue 4 is to cover it.
- The behaviour when the phases start high at power-up (fix R4) needs the decoder slice and is part of the block benches.
- Mismatch was not simulated.
- The rows run on an extraction that counts the MIM field twice, as section 7 says, until the discount of the architecture, section 3.5, is built.
- The cell is 216.9 um2 against the 96 um2 a switch that the area estimate of the architecture, section 4, allows. Eight of them take about 1730 um2, which still leaves the 5000 um2 of the block at about 4300 um2 with the other estimates.

## 10. Edge rates of the benches

Each bench drives its control inputs with linear ramps from rail to rail. The ramps are given in the following table, with those at which each bench was shown to complete. A ramp of 100 ps has a 10 to 90 % time of 80 ps.

| bench | ramped inputs | ramp in sign-off | shown to complete | corners |
|---|---|---|---|---|
| sw_stress | phase1, phase1_b, phase2, phase2_b | 100 ps | 50, 70 and 100 ps | all ten of the sign-off |
| sw_stress | phase1, phase1_b, phase2, phase2_b | | 60, 80, 90, 110, 130 and 150 ps | tt |
| stress | en, sel0 to sel2 | 100 ps | 50, 70 and 100 ps | tt, ff_1v98_125 |
| sw_ron, sw_track, sw_refresh | phase1, phase1_b, phase2, phase2_b | 100 ps | not run at other ramps | |
| ron, bbm, powerup | en, sel0 to sel2 | 100 ps | not run at other ramps | |

In the block benches, stress, ron, bbm and powerup, the decoder slice makes the switch phases with its own edges, and the ramps of en and sel only start them. In runs of the stress deck with 100 ps ramps that wrote the phase nets, the phases had 10 to 90 % times of 53 to 218 ps at tt and 46 to 192 ps at ff_1v98_125, the fastest being the fall of phase2 (read by linear interpolation between the time points). The leaf bench is therefore slower than that fall with its 100 ps ramps, and faster than every phase edge of those runs with 50 ps ramps.

The figures of the runs are given in the following table, in volts. The leaf ran with its step limit of 17 ps, and in the rows marked 2 ps with a limit of 2 ps for reference. The block ran with its own limit of 1 ns.

| bench, corner | vmax, 100 ps | vmax, 50 ps | vpeak, 100 ps | vpeak, 70 ps | vpeak, 50 ps |
|---|---|---|---|---|---|
| sw_stress, tt | 1.8039 | 1.8039 | 1.8989 | 1.9060 | 1.9097 |
| sw_stress, ff_1v98_125 | 1.9827 | 1.9827 | 2.1383 | 2.1725 | 2.1956 |
| sw_stress, tt, 2 ps | 1.8039 | 1.8039 | 1.9019 | 1.9097 | 1.9165 |
| sw_stress, ff_1v98_125, 2 ps | 1.9827 | 1.9827 | 2.1550 | 2.1939 | 2.2122 |
| stress, tt | 2.0941 | 2.0937 | 2.3582 | 2.3569 | 2.3592 |
| stress, ff_1v98_125 | 2.1748 | 2.1760 | 2.5732 | 2.5733 | 2.5733 |

From 100 to 50 ps ramps the held figure moved by at most 0.1 mV on the leaf at all ten corners and 1.2 mV on the block, and the block's peak, in the decoder slice, by at most 1.3 mV. The leaf's peak grows as the ramps get faster, most where it is the turn-off peak of XCAS drain-source (section 7): by 57 mV at ff_1v98_125 in the 2 ps runs, and in the 17 ps runs by 23 and 24 mV at sf_1v62_125 and ff_1v62_125, 11 and 13 mV at tt and ff_1v98_m40, and less than 1 mV at the five other corners. With 50 ps ramps it reached 2.2122 V at ff_1v98_125 in the 2 ps run, past the 2.2 V of sw_stress_peak.

With its former step limit of 20 ps the leaf bench stopped with "timestep too small" at the last turn-off for ramps of 50, 70, 90, 110, 130 and 150 ps at tt, and for 50 ps ramps at every corner. After a corner of its sources ngspice steps 2, 4, 8 and 16 ps and then 20 ps, so that after a ramp of 10 ps plus a multiple of 20 ps the steps ran onto the next corners without being shortened to them. The rounding of 896 such steps left the time 3.7e-21 s short of 80 ns, beyond what ngspice 45 takes as the corner itself, and Newton's method failed on the step of 3.7e-21 s that remained; a second corner placed 3.7e-21 s after one at 50 ns stopped the 100 ps run in the same way. The step limit is now an odd number of picoseconds, so that these steps end on half picoseconds, and in the 50 ps run at tt every corner was reached by a shortened step. The block bench takes 39 steps between its corners at the median and 109 at most, and reached each within 3 units in the last place of the time.

The leaf's peak figure depends on where the time points fall. At ff_1v98_125 with 100 ps ramps it read 2.1296 V with 20 ps steps, 2.1383 V with 17 ps and 2.1550 V with 2 ps. Of the odd limits from 11 to 21 ps, which all completed there with 50 ps ramps, 17 ps read it closest over both ramps, 17 mV low, and 19 ps read it 49 mV low with 100 ps ramps. At the other nine corners the limit of 17 ps moved the figures of the sign-off by at most 4.0 mV from those at 20 ps.

The runs were made by ngspice 45 outside CI, one at a time on one thread, in copies of the run folders of `signoff sim signoff/ronmux8.toml sw_stress` and `stress` on commit 16f7797, through benches/stress.tcl with the ramps of the stimulus edited. A leaf run took 6 to 9 s at tt, for 5355 time points against 4557 at 20 ps, and a block run 24 to 29 s at tt with either ramp, 38 to 43 s while the machine was busy.
