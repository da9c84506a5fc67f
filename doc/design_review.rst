============================
ronmux8 design review table
============================

1. Scope
========

This table keeps each failing case found in the reviews of the plan of
ronmux8, with its fix and the test or run that covers it. Every finding of
the first review has a fix, so none needs a reason for going without one.
Corners are named by process, supply and temperature, as in ss_1v62_m40.

The channel switch, the decoder slice, the select driver, the guard
strips, the vref decoupling, the sampling capacitor, the tiled blocks and
the sizing engine are built so far. The tests
and runs named below are listed with their state in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Test or run
     - What it measures
     - State
   * - sw_ron
     - On-resistance of ronmux_sw over 0.1 to 1.7 V, as a transient after
       an off phase
     - exists
   * - sw_track
     - On-resistance at the end of a 5 us track
     - exists
   * - sw_off
     - Coupling and leakage of the open switch
     - exists
   * - sw_stress
     - Pair voltages of every device, held for 1 ns and at any instant
     - exists
   * - sw_op
     - Operating-point cross-check of sw_ron on the extracted leaf, with an
       ideal source at the boosted gate voltage
     - exists
   * - sw_refresh
     - On-resistance after ten 5 us tracks, each followed by an off pulse
       of minimum width
     - exists
   * - pair-voltage table
     - Pair voltages of every device of the switch schematic, off, in both
       phases and at turn-on, written by make pairs
     - exists
   * - drc, lvs, pex
     - ronmux_sw under signoff run
     - exist
   * - Block benches ron, bbm and stress
     - On-resistance of every channel, break-before-make gap at every
       select change, and pair voltages of every device of ronmux8 with a
       power-up case in which en is high from the start
     - exist
   * - Other block benches
     - settle, pedestal, powerup, isolation, capacitance, bottom_plate,
       moscap and decap_ac
     - exist
   * - droop
     - Droop of the held value
     - not built
   * - Sizing engine
     - Gate curves, conductance tables, finger counts, direct sweep and
       capacitor formulas, with their tcltest cases
     - exists
   * - Own checks
     - Extraction discount and MOS capacitor check, with their tcltest
       cases
     - exist
   * - Layout check
     - make check-layout, with the guard_removed and shield_removed faults
     - not built

2. First review of the plan
===========================

The first review is the design review, section 1. Its twelve findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 22 6 21 18 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - R1
     - Turn-on overstresses the switch NMOS.
     - At ff_1v98_m40, with out at 0.1 V and a stiff 1.7 V on the new
       input, the boost lifts the gate to about 3.4 V within 0.2 ns, while
       out takes 1 to 2 ns to follow. Gate to drain reaches 2.3 to 3.1 V.
     - high
     - The channel closes in two phases, as a plain gate first and boosted
       after a second delay (the architecture, section 2.1). The stress
       limit is split into 2.0 V held for 1 ns and 2.2 V at any instant.
     - Stress bench with stiff 0.1 V and 1.7 V sources and full-scale
       turn-ons in both directions, at every corner.
     - For the leaf, as sw_stress, and for the block as stress and
       stress_peak of ronmux8, which hold at every corner with the decoder
       slice's keepers (1.984 V held, 2.145 V peak).
   * - R2
     - The cascode of the gate pull-down is overstressed for inputs above
       VDD - Vth.
     - At ss_1v62_m40 with 1.7 V in, the gate is at 3.08 V and a cascode
       gated at vdd holds its source near 0.9 V. It sees 2.1 to 2.2 V for
       hundreds of ns.
     - high
     - The bottom-plate switch is an nfet_01v8_lvt gated at vdd, which
       limits the boost at high inputs. The pair voltages of every device
       are tabulated before sizing (the architecture, section 2.1).
     - Stress bench, and the pair-voltage table of the switch's design
       note.
     - For the leaf, as sw_stress and the pair-voltage table of the
       ronmux_sw design note, and in the block stress bench.
   * - R3
     - The boost leaks away during a long track.
     - At fs_1v62_125 a 0.42/0.15 um pfet_01v8 precharge device leaks 7 to
       9.5 nA. A 70 fF boosted node then falls by 0.11 V/us, and a 3/6 um
       gate reaches 1.83 kohm after about 4 us.
     - high
     - Devices on the boosted node have long channels, and en is low at
       least once in every 5 us (the architecture, sections 1 and 2.1).
     - On-resistance at the end of a 5 us track at the 125 C corners.
     - For the leaf, as sw_track, and in the block ron bench, which reads
       each channel at the end of a 5 us track at the 125 C corners.
   * - R4
     - A channel selected from power-up is never boosted.
     - With en high and sel = 3 from power-up at ss_1v62_m40, C_B never
       charges and the channel measures 295 kohm to over 1 Mohm.
     - high
     - en is low for 20 ns after power-up, as the datasheet states, and
       every bench starts with en low (the architecture, section 1).
     - A power-up case of the block ron bench with en high, which shows
       and documents the behaviour.
     - The powerup bench of the block, as the stretch rows powerup_ron and
       powerup_ron_after_reset at tt and ss_1v62_m40, with the datasheet
       statement in the block tiling note, section 8. The block stress
       bench starts with en high and sel = 3 and holds the channel's pair
       voltages before its first off phase.
   * - R5
     - A DC or operating-point bench cannot see the bootstrap.
     - C_B is open at DC, so an operating point of a 3/6 um gate reads
       about 270 kohm at ss_1v62_m40 although the circuit meets 1 kohm.
     - medium
     - On-resistance is measured in a transient, with a +-20 uA step once
       out has settled (the architecture, section 6.2).
     - Transient on-resistance bench, checked at one point against an
       operating-point sweep with an ideal source at the boosted gate
       voltage.
     - For the leaf, as sw_ron and sw_op, which agree within 0.2 %, and
       for the block as ron, 519 ohm at ss_1v62_m40. The block's own
       operating-point check is not built.
   * - R6
     - The on-resistance tables use the wrong gate drive.
     - Ground-referenced capacitance on the boosted node gives a drive of
       alpha * VDD - beta * Vin. With beta = 0.06 at ss_1v62_m40 the gate
       measures 307 ohm at 1.7 V against 265 ohm predicted, outside the
       15 % agreement.
     - medium
     - The gate drive is taken from a transient of the drawn switch at each
       corner, and the leaf's extracted series resistance is added (the
       architecture, sections 3.2 and 3.3).
     - The two 15 % comparisons of the sizing engine and its hand
       charge-sharing point.
     - In part. The engine reads the gate curve of every corner from a
       transient of the extracted leaf, its hand point lies within its
       band and its prediction agrees with a direct sweep within 1.95 %.
       The comparison with the extracted block waits for the block.
   * - R7
     - The MOS capacitor check would judge dummies.
     - An NMOS end dummy gated at vss with both terminals on in0 has a Vgs
       of -0.1 to -1.7 V, a margin of -0.6 V or worse. A charge-cancelling
       dummy on out is off while tracking. Both would fail moscap_bias on a
       correct circuit.
     - high
     - The check classifies devices by gate net, judges declared capacitor
       nets only, lists dummies, and fails any other device with drain and
       source on one net (the architecture, section 3.4).
     - tcltest cases of the check with a tied-off dummy, a declared
       capacitor at 0.9 V that is rejected and an undeclared device that is
       an error.
     - Yes. tests/moscap.test holds tied-off, cancelling and own-body
       dummies that are listed, a capacitor at 0.9 V that is rejected and
       an undeclared device with drain and source on one net that fails.
   * - R8
     - An NMOS C_B misses the 0.5 V rule in the on phase.
     - At ss_1v62_m40 with alpha = 0.85, an NMOS inversion capacitor is only
       0.44 V beyond threshold.
     - medium
     - C_B is a cap_mim_m3_1 over the switch devices (the architecture,
       section 2.1).
     - The moscap_bias row, and the discount, which must handle every MIM
       device.
     - Yes. moscap_bias reads 0.507 V at fs_1v62_m40 with vref at the
       1.14 V bottom of its range, and every MIM device of the switch, the
       capacitor unit, the array and the block is discounted. The lvs of
       ronmux_sw compares C_B as a cap_mim_m3_1 with the schematic.
   * - R9
     - Tie-offs break next to boosted nodes.
     - A dummy gated at vss at the end of a row whose last diffusion is
       boosted sees 3.08 to 3.48 V gate to drain. A boosted PMOS whose
       n-well is tied to the vdd ring is forward-biased by 1.46 V.
     - medium
     - Every device on a boosted node has two fingers, and the boosted PMOS
       has its own n-well 1.27 um from the vdd wells (the architecture,
       section 2.1).
     - Stress bench over every extracted device, and DRC and LVS.
     - For the leaf, as sw_stress and the drc and lvs of ronmux_sw, and for
       the block as stress, drc and lvs of ronmux8.
   * - R10
     - CI as first planned could not end within 60 minutes.
     - About 375 ngspice runs at 4.2 s of library loading each, a moscap
       command that swept 21 corners in every call and two 40-sample rows
       came to more than 70 core-minutes before layout checks and faults.
     - high
     - moscap judges only the corner it is given, the mismatch study of
       break-before-make moves to make mc500, and each bench has 20 s per
       run at tt on one core (the architecture, section 8).
     - The CI time of each landing, and its split in the CI time table of
       the ronmux read-me, section 5.
     - Yes. The CI run of commit 3049545 took 38 minutes on two cores,
       and its split is in the read-me.
   * - R11
     - Off isolation has a thin margin.
     - Hand estimates give 1.4 to 1.9 fF of layout coupling per off switch
       against the 2 fF budget for -55 dB.
     - medium
     - in and out are routed apart with vss between them, the coupling of
       one extracted leaf is measured before tiling, and a series-shunt
       switch is kept as the fallback (the architecture, section 8).
     - The coupling of the extracted leaf, then the block isolation bench.
     - For the leaf, as sw_off, which measures 1.57 fF against the 1 fF
       target, and for the block as isolation, -50.80 dB at fs_1v62_125
       against -55 dB with in and out at 1.7 V. Both stand in the pending
       list, and the series-shunt switch is not built.
   * - R12
     - The fault that deletes the discount is caught by a narrow margin.
     - Without the discount the capacitance bench reads about 1.040 pF
       against the 1.03 pF limit.
     - medium
     - The sampling capacitor is sized to 1.000 pF within 0.5 %, and
       c_sample is printed to four digits (the architecture, section 8).
     - The no_discount fault.
     - Yes. The capacitance row reads 1.0037 pF, and the no_discount
       fault reads 1.0445 pF and is caught (CI run of commit 99e30b0).

3. Second review of the plan
============================

A second review of the plan raised five cases, found by reading the plan
and the specification without simulation. Cases 1, 2 and 4 were measured
on the extracted leaf. Cases 1 and 2 held for the plan, and the switch
PMOS was changed for them. Case 4 held as a gap in the interface figures,
and a minimum off pulse was measured. Cases 3 and 5 concern benches and
cells that are not built, so the rule that the future bench must follow
is recorded in the pending list instead. The cases are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 36 18

   * - Case
     - Failing case as raised
     - Status
     - Measurement, or rule for the future bench
     - Result
   * - 1
     - At 1.62 V and 125 C, with one channel tracking 0.1 V and seven off
       inputs at 1.7 V, the off PMOS devices are estimated to leak about
       150 nA each. Through 1.7 kohm the tracked value would then be at
       least 1.8 mV wrong, and a held out would move about 1 mV per ns.
     - fixed
     - The case held, and was worse than estimated. A pfet_01v8 of 10 um
       leaked 2.64 uA in the schematic at ff_1v62_125 from 1.7 V to 0.1 V,
       since its drain-induced barrier lowering is strong at 0.15 um. The
       switch PMOS is now a pfet_01v8_hvt, and the leakage budget of
       134 nA per off channel (0.1 % of a 1.6 V step through 1.7 kohm,
       seven channels) is the row sw_leakage at the five 125 C corners.
     - 7.6 nA at fs_1v62_125 (sw_off)
   * - 2
     - Isolation is run at 0.9 V only. With out held at 1.7 V and an off
       input driven around 1.7 V at 125 C, the off PMOS has a source-gate
       voltage of +0.08 V, and its conductance could bring the isolation to
       about -44 dB against the -55 dB limit.
     - fixed for the leaf, not met in the block
     - The case held. The same pfet_01v8 had 2.5 uS of off conductance in
       the schematic with in and out at 1.7 V at ff_1v62_125, about -29 dB.
       The off conductance
       at 0.1, 0.9 and 1.7 V is now the row sw_off_conductance with a
       budget of 0.08 uS. The block isolation bench must also run with the
       driven input and out both at 0.1 V and both at 1.7 V, which its
       pending row says.
     - 0.040 uS at fs_1v62_125 (sw_off), -56.5 dB by hand with the
       coupling; the block reads -50.80 dB at fs_1v62_125 with in and out
       at 1.7 V (isolation, pending)
   * - 3
     - The settling bench steps only between 0.1 V and 1.7 V. At
       ss_1v62_m40 a change from 0.1 V to a channel at 0.9 V stalls in
       phase 1, where the plain gate is about 80 kohm, and needs 11 to
       13 ns more after phase 2. The 16 ns budget leaves out the phase 2
       delay.
     - fixed
     - The settle bench also steps from both extremes to mid-range inputs,
       including the input of highest on-resistance at each corner (1.4 V
       at ss_1v62_m40). The slowest phase 2 delay is part of the settling
       budget, with a maximum of 7.0 ns (the block tiling note, section
       9.3).
     - 18.35 ns at ss_1v62_m40, the step from 0.1 to 1.4 V (settle)
   * - 4
     - en must be low at least once in every 5 us, but no width is given
       for each low pulse. If a 1 or 2 ns pulse does not restore the charge
       that C_B gives up at each turn-on and loses by leakage, the boost
       falls cycle by cycle towards the plain gate's tens of kohm.
     - fixed for the leaf, datasheet not written
     - The case held in part. With 2 ns off pulses the on-resistance at
       ss_1v62_125 rose from 509 to 731 ohm over ten cycles. With 5 ns it
       rose to 540 ohm and held. The minimum off pulse of the leaf is 5 ns,
       stated in its design note, and the row sw_refresh holds it at the
       two slow corners. The block datasheet must add the decoder's delays
       to it for the en pin.
     - 716 ohm at ss_1v62_m40 after ten cycles (sw_refresh)
   * - 5
     - vref has no stated range. At a 0.9 V reference the NMOS inversion
       capacitors of the decoupling have too little gate bias for the
       0.5 V rule, yet every bench ties vref to vdd, so moscap_bias
       passes.
     - fixed, datasheet not written
     - The port table of the block gives vref as 1.14 to 1.98 V, and the
       moscap run is made at 1.14 V, the bottom of the range that the
       sizing engine writes into the sizes file.
     - 0.507 V at fs_1v62_m40 (moscap_bias)

4. Findings on the decoupling, discount and signal rows
=======================================================

A later round of the review, the design review, section 3, covers the
decoupling, the discount and the signal rows. Its five findings are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 13 22 6 21 18 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists yet
   * - R13
     - A 5 ps step limit would break the CI budget.
     - At about 2 ms a time point a 20 s run covers 40 ns, while settle
       holds at least 13 events (about 350 ns), pedestal runs at ten
       corners and 40 samples and the block stress bench covers about
       300 ns, about 100 core-minutes together.
     - high
     - The cause of the abort at 50 ps edges is found and shown once
       outside CI on a single-event run. CI keeps its step limit and the
       decoder's own edges, and every bench is timed per run before its
       event list is chosen.
     - The CI time table of the read-me and the edge-rate statement of the
       switch's design note.
     - Yes. The leaf stress benches step at 17 ps and complete with 50 ps
       edges (the ronmux_sw design note, section 10, and test
       stress-9.1), the block benches take the decoder slice's own edges,
       and the time of each bench per run is in the read-me, section 5.
       Four benches are over the 20 s budget and stand in the pending
       list.
   * - R14
     - The planted MOS capacitor could never be caught.
     - A capacitor with its gate on top is an undeclared device, so the
       check stops, and signoff counts a crash as no catch.
     - high
     - The patch also declares top a capacitor net, so that its margin at
       0.9 V is judged and rejected.
     - The moscap_top fault.
     - Yes. The fault reads 0.192 V at fs_1v62_m40 and fails moscap_bias
       at every corner (CI run of commit 99e30b0).
   * - R15
     - The MOS capacitor check would flag or skip correct devices.
     - Cancelling dummies were missing from the classes, and "rc"
       extraction puts drain and source of some devices on two pieces of
       one net, which a literal comparison passes over.
     - medium
     - The cancelling class is kept, and nets are compared without the
       piece suffix.
     - tcltest cases on the extracted leaf as a fixture.
     - Yes. tests/moscap.test, cases moscap-2.1 to moscap-2.5, on the
       extracted leaf.
   * - R16
     - Both capacitance faults could escape.
     - Deleting the discount can leave a stale discounted netlist (1.00 pF,
       not caught) or none at all (a crash), and removing a unit by
       lowering the unit count lets the engine grow the other three to
       12.75 um.
     - medium
     - The discount is replaced by a plain copy of the raw extraction, and
       one unit is removed from layout and netlist with the unit side held
       at 11.02 um.
     - The no_discount and mim_shrunk faults.
     - Yes. no_discount patches bin/discount into a copy and reads
       1.0445 pF, and mim_shrunk reads 0.7545 pF. Both fail capacitance
       (CI run of commit 99e30b0).
   * - R17
     - A hand check of the net pedestal cannot catch a factor of 2 or a
       swapped sign.
     - The net figure is the difference of an NMOS term and a PMOS term of
       opposite sign, so a 10 % error in either term can flip its sign.
     - medium
     - Each device's injected charge is compared on its own, with the
       other gate held, against half its channel charge plus its overlap
       capacitance times its gate swing.
     - The pedestal bench's second figure.
     - Yes. The bench prints the charge of a copy of each device with the
       other gate held, beside its hand value. Every term has the sign of
       its hand value, the NMOS at 1.20 to 1.34 times and the PMOS at 1.37
       to 1.71 times it, 2.4 times at two 125 C corners (the block tiling
       note, section 10.4). tests/pedestal.test holds three hand values.

5. Findings while building the sizing engine
============================================

Two statements of the plan did not hold when the sizing engine was run
against the kit. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Statement of the plan
     - What was found
     - Fix
   * - The kit's model gives 998 fF for four 11.02 um MIM units, since it
       computes 2.0 fF/um2 * (w + 0.15)(l + 0.15).
     - The cap_mim_m3_1 model computes the area and perimeter law of the
       reference chapter on each side shrunk by 25 nm, at the five process
       corners. Four 11.02 um units give 1000.5 fF, and an ac run at tt
       gave 250.136 fF for one.
     - The engine gives both values. The tcltest case of the plan's figure
       fails and is a listed miss.
   * - Conductance is proportional to width.
     - It is for fingers of one width. A single device of the summed width
       is binned at that width, and the 4 um nfet_01v8 and 12 um
       pfet_01v8_hvt conduct 13 to 21 % more than their two drawn fingers
       at ff_1v62_m40, past the 15 % agreement.
     - The schematic gives every device of two fingers its nf, which LVS
       accepts, and the direct sweep writes the sized gate the same way.

6. Findings at the crossings
============================

One crossing of the kit's passive corners with typical transistors was
run on the extracted block. It is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - What was found
     - State
   * - capacitance at tt with the kit's low and high passive corners
     - 0.8789 and 1.1375 pF against 0.97 to 1.03 pF, from the 12 % spread
       of cap_mim_m3_1 itself
     - listed in the pending list, not mended
