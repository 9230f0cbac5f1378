# libautozerocells

Layout primitives for the SKY130 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5), and from them a continuous-time auto-zeroed
amplifier for a strain-gauge bridge front end, after "A High Temperature
Precision Amplifier" (Finvers, Haslett and Trofimenkoff). A correlated double
sampling preamplifier follows in the next release.

Every layout is drawn by our own Magic Tcl procedures in `lib/`, every netlist in
`cells/` is written by hand, and every cell is signed off by `signoff`.

## Set-up and run

On a fresh machine with the tools below, from the repository root:

    make          # draws every layout into build/, the flattened views our checks read, and the sizing note
    make test     # our tests, the sizing's targets, our layout checks, then signoff run on every configuration

`make pictures` renders the committed floorplan picture `doc/azamp_null.png` with
`doc/floorplan.py` (KLayout's Python module, from `$PYTHON_EXE`, default `python3`).

`bash .ci/run` installs the Debian packages that are missing, runs `make test`
and prints the open items of `signoff/pending`.

Tools the project needs:

| tool | use |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification's benches and the planted faults |
| Magic 8.3 | drawing the layouts and the flattened extraction our checks read |
| Netgen, KLayout, ngspice | run by `signoff` |
| tclsh 8.6 with tcllib, GNU make | generators, checks and tests |
| the sky130A PDK in `$PDK_ROOT` (default `/opt/pdk`) | models, Magic technology, DRC decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints. The
specification is locked: `signoff/*.limits.toml` are copies of the locked files
and are never edited here.

## Cells

| cell | content | rows |
|---|---|---|
| ccpair_pin | PMOS input pair, split sources, 20 fingers of 10/2 um a side | 2, cross-coupled |
| ccpair_naux | NMOS auxiliary pair, common source, 4 fingers of 0.5/4 um a side | 2, cross-coupled |
| ccpair_p1row | PMOS pair, split sources, 8 fingers of 5/1 um a side, two dummies at each end | 1 |
| mirror_nfold | NMOS folding mirror with cascodes, 1:4:4, 10/4 um fingers, tap strips between the rows, the reference's cascode gate on VCR | 3, reference in the centre |
| mirror_pload | PMOS cascode load, 1:1, eight 15/6 um fingers a branch | 4, cross-coupled |
| mirror_ptail | PMOS tail mirror, 1:4:4, 6/6 um fingers | 3, reference in the centre |
| mirror_ntaux | NMOS tail of the auxiliary pair, 1:4, 5/2 um fingers | 1 |
| mirror_paux | PMOS mirror of the auxiliary pair, 1:1, 2.5/2 um fingers | 1 |
| mirror_nout | NMOS output sink of the main amplifier, 1:8, 5/2 um fingers, two a 10/2 um unit | 3, reference in the centre |
| mirror_pdrv | PMOS output driver of the main amplifier, two 10/1 um fingers, gate on its own port G | 1 |
| diode_pcp | PMOS bias diode of the load cascode, two 3.9/11.16 um fingers | 1 |
| holdsw | PMOS hold switch, two 2/0.5 um fingers around one minimum held diffusion | 1 |
| resarray_2r | 2R, two 1 kOhm halves A-M and B-M, each four 2.85/33.8 um res_high_po units in parallel, a dummy at each end | 1 |
| resarray_bias | bias resistor, two of the same units in series, a dummy at each end | 1 |
| resarray_rz | Miller nulling resistor of the main amplifier, one such unit, a dummy at each end | 1 |
| resarray_cas | cascode bias resistor, four such units in series, a dummy at each end | 1 |
| resarray_fold_main | main amplifier's folding reference bias, six 2.85/31.5 um units in series, a dummy at each end | 1 |
| resarray_fold_null | nulling amplifier's folding reference bias, seven 2.85/33.8 um units in series, a dummy at each end | 1 |
| mimarray_hold | hold capacitor CN and reference CRN, 20 pF each of 64 cap_mim_m3_1 units of 12.35 um, in a ring of dummy units | 8 |
| mimarray_comp | compensation capacitor, 12.19 pF of 39 such units, in a ring of dummy units | 3 |

Every pair, mirror and diode has a dummy finger at each row end (gate, source and
drain on the supply) and a guard ring: n-tap in the n-well (VDD) around PMOS, p-tap
(VSS) around NMOS. Ports are labelled on metal3 risers, the supply on the ring's
metal1. The hold switch has its ring and its ports on metal1. The resistor and
MiM arrays sit in a p-tap ring (VSS), with their ports on metal2 (resistors),
metal5 (top plates) and metal3 (bottom plates).

## Signal path

The auto-zeroed amplifier's signal path is drawn as transistor netlists and proven
on its schematics before its layout. Both amplifiers and their input stage
are laid out, so `signoff run signoff/azamp.toml` judges their DRC, LVS and
extraction and holds the ol_null, ol_main, main_loop and main_slew rows to the
extracted netlists. The switches and the core have no layout yet, so their rows
are held to the schematic (the items ROW/schematic) and listed in
`signoff/pending` until the layouts exist. The sizes below are the built cells'
boxes on commit 900a7c1, whose areas `signoff run signoff/azamp.toml` gave as
6,685, 18,054 and 43,917 um2.

| cell | content | layout |
|---|---|---|
| azamp_input | input stage: primary pair, 2R, tail, auxiliary pair with its tail and mirrors | 125.3 x 53.1 um |
| azamp_null | nulling amplifier, folded cascode with its auxiliary input across 2R | 129.8 x 138.5 um |
| azamp_main | main amplifier, the same input stage and folded cascode with a class-A output stage and Miller compensation | 346.7 x 126.1 um |
| azamp_switch | S1, S2 and the two reference switches, six `holdsw` | none yet |
| azamp_core | both amplifiers, the switches and the four hold capacitors (two `mimarray_hold`) | none yet |

The benches feed the bias currents, VREF and the switch drives from ideal sources,
one a port, as the bias block and the clock generator will. The injection benches
`core_inject_main` and `core_inject_null` are the command `benches/inject.tcl`, which
flattens the netlist it is given, moves exactly the pair's 20 INP-side fingers to an
injected gate and checks the move with the clock held before its transients. The
design note is `doc/azamp.rst`. `tests/inject.test` holds the injection command,
and `tests/bench_control.test` runs the control scripts of the clocked, open-loop,
loop-gain and slew benches (`benches/az_periods.spice`, `benches/open_loop.spice`,
`benches/loop_gain.spice`, `benches/slew.spice`) on stand-in circuits whose figures
are known. The main amplifier's own loop and slew are the benches `main_loop` and
`main_slew`.

Each amplifier's planted 2R fault must change that amplifier alone, so that its
own rows are the ones that catch it. `tests/fault_scope.test` lists each fault
patch with its amplifier and runs `checks/fault_scope.tcl` on them:

| check | reads | passes when |
|---|---|---|
| checks/fault_scope.tcl | each patch, applied to a copy of the project, and azamp_core flattened from `signoff/azamp.toml`'s schematic list before and after | at least one device differs, and every added, removed or changed device lies under the named amplifier's instance in azamp_core |

## Layout

| file | content |
|---|---|
| lib/rules.tcl | rule values, named after the kit's rules |
| lib/mos.tcl | finger strip with contacts, li and metal1 straps |
| lib/route.tcl | metal2 buses over a row, metal3 risers and their port labels |
| lib/ccpair.tcl | common-centroid pair |
| lib/mirror.tcl | current mirror with dummies, with or without cascodes |
| lib/holdswitch.tcl | hold switch |
| lib/resarray.tcl | unit-resistor array, interleaved in one row |
| lib/mimarray.tcl | MiM capacitor array, one capacitor a column, on one bottom plate |
| lib/guardring.tcl | tap ring around a cell |
| lib/place.tcl | placement of built cells and their wiring: metal4 tracks, metal5 trunks and via stacks to the ports |
| lib/input.tcl | the input stage's floorplan and wiring, with its 2R cell as an option |
| lib/amplifier.tcl | the folded cascode that both amplifiers share: input stage, sinks, load and their cascode bias resistors, with the load's input on either side |
| layout/CELL.tcl | the generator call of each primitive, or the floorplan and wiring of each block |
| flow/draw.tcl, flow/flatten.tcl | Magic drivers used by the Makefile |

Our own checks, which `signoff` does not make, run on every built pair, mirror
and diode (centroid, dummies), on every primitive (ring) and on the hold switch
(held node). A block (azamp_input, azamp_null, azamp_main) draws no device of its own, only
instances of primitives and their wiring, so its devices are judged through the
primitives it places. The checks read one array or one ring a cell and cannot
judge a block whole.
The centroid and dummy checks read MOS fingers, so the resistor and MiM arrays'
order and dummies are held by tests of their generators (`tests/passive_arrays.test`):

| check | reads | passes when |
|---|---|---|
| checks/centroid.tcl | flattened extraction (`build/flat/CELL.ext`) | each group of fingers with the same drain and source has its centroid within 5 nm of the array centre in x and y |
| checks/dummies.tcl | flattened extraction | each row begins and ends with a dummy finger |
| checks/ring.tcl | flattened layout (`build/flat/CELL.mag`) | the tap ring is one closed piece around every device, MOS, poly resistor or MiM |
| checks/held_node.tcl | the hold switch's draw log and `signoff extract`'s netlist | the held node's diffusion area and perimeter printed by the generator agree with the extracted AS/AD and PS/PD within 1 % |

After `signoff run`, hand calculations are held against the figures it left at tt:

| check | figure | passes when |
|---|---|---|
| checks/pair_sigma.tcl | the 30 mismatch samples of the `pair` bench | the offset sigma lies within a factor of 1.5 of the kit's A_VT over the square root of the gate area |
| checks/hold_charge.tcl | `hold.charge_fc` | it lies within 0.8 to 1.25 times half the channel charge plus the gate overlap and wiring capacitance times the gate swing after turn-off, from the kit's parameters |
| checks/hold_noise.tcl | `hold.noise_nv` | it lies within 25 % of the square root of 4kT Ron |
| checks/mirror_ratio.tcl | `tail.ratio`, `mirror.ratio` | the current ratio lies within 5 % of the drawn width ratio |
| checks/res_value.tcl | `resarray.r2_kohm`, `half_a_kohm`, `half_b_kohm`, `bias_kohm` | each lies within 1 % of the unit count times the kit's head plus sheet resistance times squares, with the body's temperature terms |
| checks/cap_value.tcl | `mimarray.cn_pf`, `crn_pf`, `comp_pf` and the two bottom-plate figures | each capacitance lies within 0.5 % of the unit count times the kit's area and perimeter density plus the extracted wiring, each bottom plate within 2 % of its extracted wiring |

`tests/run.tcl` runs every `tests/*.test` file and ends with `N passed, N failed`.
Cases known to fail stay in and are listed in `tests/misses`.

## Sizing

`tclsh sizing/azsize.tcl` sizes the auto-zeroed amplifier with the equations of
"A High Temperature Precision Amplifier" (Sections II and III), one procedure an
equation. It runs the device decks `sizing/point.sp` and `sizing/leakage.sp` with
ngspice at the three corners, at the six crossings of the crossings study and at
150 C, one thread and one folder a run under `build/sizing/runs`, prints every value
it derives and judges each against the architecture's design targets. Its last line
is `azsize: PASS` or `azsize: MISS` with the missed targets.

`make` writes the sizing note to `build/sizing/sizing.rst`, and `make test` fails
when a target is missed or when the committed `doc/sizing.rst` differs from it in
anything but the line naming its run. `make sizing-doc` rewrites `doc/sizing.rst`
from a fresh run, named by the commit checked out.

## Documents and studies

| file | content |
|---|---|
| doc/ccpair.rst | the pair generator, its cells and their figures |
| doc/mirror.rst | the mirror generator, its cells and their figures |
| doc/holdswitch.rst | the hold switch, its sizing and its figures |
| doc/resarray.rst | the resistor array generator, its cells and their figures |
| doc/mimarray.rst | the MiM array generator, its cells and their figures |
| doc/azamp.rst | the signal path at schematic level: devices, benches, figures at the corners, crossings and faults |
| doc/sizing.rst | the amplifier's first cut and its figures at every point, generated by `sizing/azsize.tcl` |
| doc/design_review.rst | review findings on the plan, each with the test or run that covers it |
| study/review2 | decks behind the design review's C rows, run by hand with `tclsh study/review2/run.tcl` |
| study/pair_ports | layout offset with the pair's ports at the riser ends, `tclsh study/pair_ports/run.tcl` |
| study/crossings | the signal path at the crossing corners, at 150 C, from power-up, and its operating points, `tclsh study/crossings/run.tcl` |
| study/mirror_layout | layout error of the folding mirror with a narrow supply bus or plain alternation, `tclsh study/mirror_layout/run.tcl` |
| study/slew | what limits each edge of the main amplifier's slew, and changes tried on it, `tclsh study/slew/run.tcl` |
| study/extracted_core | the core benches with either extracted amplifier or both in place of their schematics, `tclsh study/extracted_core/run.tcl` |

Studies are run by hand, outside CI, and write only under `build/study/`.
