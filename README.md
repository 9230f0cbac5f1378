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

    make          # draws every layout into build/ and the flattened views our checks read
    make test     # our tests, our layout checks, then signoff run on every configuration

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
| ccpair_naux | NMOS auxiliary pair, common source, 4 fingers of 4/4 um a side | 2, cross-coupled |
| ccpair_p1row | PMOS pair, split sources, 8 fingers of 5/1 um a side, two dummies at each end | 1 |

Every pair has a dummy finger at each row end (gate, source and drain on the
supply) and a guard ring: n-tap in the n-well (VDD) around PMOS, p-tap (VSS)
around NMOS. Ports are labelled on metal3 risers, the supply on the ring's metal1.

## Layout

| file | content |
|---|---|
| lib/rules.tcl | rule values, named after the kit's rules |
| lib/mos.tcl | finger strip with contacts, li and metal1 straps |
| lib/ccpair.tcl | common-centroid pair |
| lib/guardring.tcl | tap ring around a cell |
| layout/CELL.tcl | the generator call of each cell |
| flow/draw.tcl, flow/flatten.tcl | Magic drivers used by the Makefile |

Our own checks, which `signoff` does not make, run on every built pair:

| check | reads | passes when |
|---|---|---|
| checks/centroid.tcl | flattened extraction (`build/flat/CELL.ext`) | each side's finger centroid lies within 5 nm of the array centre in x and y |
| checks/dummies.tcl | flattened extraction | each row begins and ends with a dummy finger |
| checks/ring.tcl | flattened layout (`build/flat/CELL.mag`) | the tap ring is one closed piece around every device |
| checks/pair_sigma.tcl | the 30 mismatch samples of the `pair` bench from the last `signoff run` | the offset sigma lies within a factor of 1.5 of the kit's A_VT over the square root of the gate area |

`tests/run.tcl` runs every `tests/*.test` file and ends with `N passed, N failed`.
Cases known to fail stay in and are listed in `tests/misses`.

## Documents and studies

| file | content |
|---|---|
| doc/ccpair.rst | the pair generator, its cells and their figures |
| doc/design_review.rst | review findings on the plan, each with the test or run that covers it |
| study/review2 | decks behind the design review's C rows, run by hand with `tclsh study/review2/run.tcl` |
| study/pair_ports | layout offset with the pair's ports at the riser ends, `tclsh study/pair_ports/run.tcl` |

Studies are run by hand, outside CI, and write only under `build/study/`.
