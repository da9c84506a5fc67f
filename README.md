# ronmux

## 1. Design

ronmux8 is an 8:1 analog input multiplexer for SKY130 ADC front ends. It connects one of eight inputs from 0.1 to 1.7 V to the bottom plate of its own 1 pF MIM sampling capacitor, on a supply of 1.62 to 1.98 V. Each channel is a complementary transmission gate whose NMOS gate is bootstrapped, and it closes in two phases to limit the stress on its devices at turn-on. The specification is the locked limits file signoff/ronmux8.limits.toml.

The project is written in Tcl, as tclsh scripts, ngspice control scripts and Magic Tcl. The sizing engine bin/ronmux reads a spec file, specs/ronmux8.spec for the 8:1 block, and sizes the transmission gate, the sampling capacitor and the vref decoupling from ngspice runs of the drawn switch and of single devices (the document ronmux sizing engine). The leaf cells ronmux_sw (channel switch), ronmux_dec (decoder slice), ronmux_seldrv (select driver), ronmux_guard (guard strip), ronmux_decap (vref decoupling) and ronmux_mim (sampling capacitor unit) are drawn shape by shape, layout/cells/ronmux_cap.tcl tiles the capacitor unit into the 2 x 2 array ronmux_cap, and layout/tile.tcl tiles them all into ronmux4, ronmux8 and ronmux16 with their netlists (the documents ronmux block tiling, ronmux_dec decoder slice, ronmux_decap vref decoupling and ronmux_cap sampling capacitor). Every cell with a MIM device is simulated on its extraction after bin/discount has removed the MIM field that Magic counts a second time.

## 2. Set-up

Two commands do all the set-up and checking on a fresh machine, run from the project's root. They are given in the following table.

| command | what it does |
|---|---|
| `make` | builds the leaf layouts, extracts the switch, runs the sizing engine on specs/ronmux8.spec, stops if a schematic is not at its sizes, tiles the 4:1, 8:1 and 16:1 blocks, and writes the discounted extractions |
| `make test` | runs `make`, the tcltest suite, drc and lvs of the 4:1 and 16:1 blocks, then `signoff run signoff/ronmux8.toml` |

CI runs .ci/run. It installs the Debian packages of section 3 that are missing, stops with a message naming any machine tool that is missing, runs `make test` and prints signoff/pending at the end. Its exit status is that of `make test`. It needs nothing in HOME.

## 3. Tools

The project needs the tools in the following table.

| tool | used for | source |
|---|---|---|
| `signoff` | sign-off checks (drc, lvs, pex, benches, faults) | the machine |
| ngspice | benches | the machine |
| Magic | layout, extraction and DRC | the machine |
| Netgen | LVS | the machine |
| KLayout | the kit's DRC deck | the machine |
| tclsh 8.6 with tcltest, tcllib | scripts and tests | Debian packages tcl and tcllib |
| make, rsync, patch, git | build, lock copy, faults and the repository | Debian packages of the same names |

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. A figure or check that is not met yet stands in signoff/pending, one row each with its reason, and CI prints that list at the end of every run.

## 4. Tests

The tcltest suite is run by `tclsh tests/all.tcl`, which sources every tests/*.test file. Test cases that fail and stay in are listed in tests/misses, one `TESTNAME  reason` a line. A listed miss is reported but does not fail the suite. An unlisted failure, a test held back by a constraint, a test file that can't be sourced and a missing or garbled miss list each fail it with exit status 1. The last line is `N passed, N failed`, in which listed misses count as failed.

## 5. CI time

CI must end within 60 minutes on a machine of two cores. The whole of .ci/run took 3190 s, 53 minutes, on commit d75d9da in a fresh clone, held to two cores by `taskset -c 0,1` and with an empty HOME, and ended with exit status 0. The times of its steps are given in the following table. The signoff groups printed their own times, and the rest is the remainder of the run.

| step | time on two cores |
|---|---|
| layout build, sizing engine with 84 ngspice runs, tiling, extraction and discount, tcltest suite of 791 cases, drc and lvs of the 4:1 and 16:1 blocks | about 423 s |
| signoff run: drc, lvs, pex | about 20 s |
| signoff run: spec rows of the leaf and the block | 2456 s |
| signoff run: six faults | 291 s |
| .ci/run in all | 3190 s |

The run of commit 3049545 took 2293 s in the same way, with 1683 s in the spec group and 226 s in the faults. No file that the spec group or the faults simulate changed between the two commits, and the cause of the longer run was not traced. The margin to the hour is 7 minutes on the later run. The CI run of commit 99e30b0 took 2671 s on a machine where other work ran beside it, with 1903 s in the spec group.

The architecture, section 8, gives each bench 20 s a run at tt on one core. The block benches were timed at tt on one core on the discounted extraction of the block with its sampling capacitor and the previous decoder slice (commit 99e30b0 and before), on a machine shared with other runs. They were not timed again with the present slice. The times are given in the following table, and the benches over the budget stand in the pending list.

| bench | time at tt, one core | how timed |
|---|---|---|
| ron | 29.7 s | ngspice alone on the deck that signoff wrote |
| bbm | 13.5 s | `signoff sim`, extraction included |
| stress | 28.7 s | `signoff sim`, extraction included |
| isolation | 76 s | `signoff sim`, extraction included |
| settle | 84 s, five parts in one call | `signoff sim`, extraction included |
| pedestal | 18.6 to 21.3 s | `signoff sim`, extraction included |
| powerup | 14.1 to 16.3 s | ngspice alone, before the capacitor was placed |

The ron bench takes two edges for each of 17 inputs on 8 channels, and the 1 pF on out lengthens each edge's settling. The block is extracted with capacitance only, since with wire resistance the same benches took 236, 96 and 199 s before the capacitor was placed. The sw_refresh bench of the leaf simulates 50 us and takes about 60 s per run on one core, so it runs at the two slow corners only. The pedestal_mc row runs 40 samples at tt, and make mc500, outside CI, runs 500 at three corners, 3.4 core-hours a corner at tt, as one call of signoff a corner that make takes up again at the first corner not yet run.

## 6. Repository

The folders are listed in the following table.

| path | holds |
|---|---|
| bin/ronmux | command line of the sizing engine |
| bin/discount | extraction discount of the MIM devices |
| ronmux/ | Tcl code of the sizing engine, one file a step, and of the project's own checks and measurements |
| specs/ | spec files of the sizing engine |
| benches/ | ngspice decks and bench scripts |
| cells/ | SPICE schematics of the leaf cells, and the block netlists that the tiler generates |
| layout/ | Magic Tcl layout scripts of the leaves and the tiler |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| doc/ | design notes and the design review table |
| tests/ | tcltest files, miss list, cases, fixtures, faults |
| .ci/ | the CI entry point, run |

GDS, extraction output, waveforms and sign-off reports are written to build/ and are not committed.
