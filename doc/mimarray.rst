MiM capacitor array
===================

The MiM array generator (``mimarray::draw`` in ``lib/mimarray.tcl``) draws one
capacitor, or a ratioed pair, from identical sky130_fd_pr__cap_mim_m3_1 units on
one metal3 bottom plate, inside a ring of dummy units and a p-tap guard ring. The
hold capacitors come in pairs (Cn with Crn, Cm with Crm), one cell each, and the
compensation capacitor is a cell of its own.

Structure
---------

Every unit is a square of ``mimcap`` with its contact (``mimcc``) inset by capm.4
plus via3.4 and metal4 over the contact. Units stand capm.2a (0.84 um) apart on a
single bottom plate, so capm.2b and capm.11 never apply inside a cell.

- Every active column holds ``-rows`` units of one capacitor. Its centroid
  therefore lies on the array's centre line across the columns, and the column
  order, the mirror's placement for one row, puts it on the centre line along
  the rows too. A pair of eight columns each comes out as ABBAABBAABBAABBA.
- The top plates of a column are joined by a 3 um metal5 strap with a via4 on
  each unit. The first capacitor's straps end on a metal5 bus above the array,
  the second's on one below it. Both buses run over the outer dummy row and span
  every active column, so the two capacitors see the same bus.
- A ring of dummy units, ``-dummies`` deep, surrounds the active units. Each
  dummy's metal4 reaches a via3 beside its outer edge, which shorts it to the
  bottom plate, so LVS drops it.
- The bottom plate reaches ``capm.5`` plus a via3 and 0.5 um past the outer
  dummies, and the p-tap ring ties the substrate under it to VSS.
- The capacitors' ports are labelled on their metal5 buses, the bottom plate on
  metal3 along its left edge and VSS on the ring's metal1.

Because the dummies sit on the bottom plate, their plate area adds to its
parasitic. The hold pair's bottom plate goes to VSS in the amplifier. The
compensation capacitor's bottom plate goes to OUT, the low-impedance side, so
that the 0.21 pF lands on the output stage rather than on the first stage.

Cells
-----

The unit is 12.35 x 12.35 um, 312.5 fF at tt in the kit's model. A unit of
17.53 um (625 fF) was tried first. With the same dummy ring it gave 34,777 um2
for the hold pair and 19,672 um2 for the compensation capacitor (area figures of
``signoff run --only drc,lvs,pex`` on the working tree before df56d6b). The
smaller unit thins the dummy ring relative to the active area. The
compensation capacitor was first drawn with 51 units in three rows of 17
columns, because 17 rows of three took more area (17,425 um2, ``signoff run
--only drc,lvs`` on the working tree before ea84bae). It was then cut to 36
units in three rows of 12 columns, so that the main amplifier's follower slews
5 V/us at every corner (design review C8). With the self-biased folding sinks the
follower slews faster, and the sizing's rule (the most whole rows that keep
3 MHz at tt and 5 V/us at the corners) gives 39 units in three rows of 13, which
it now is (doc/azamp.rst, Cascode bias).

.. list-table::
   :header-rows: 1

   * - Cell
     - Capacitors
     - Units
     - Rows and column order
     - Units in all
     - Ports
     - Area (um2)
   * - mimarray_hold
     - CN and CRN, 20.0 pF each
     - 64 each
     - 8, ABBAABBAABBAABBA
     - 180 (18 x 10)
     - CN, CRN, B, VSS
     - 32,347
   * - mimarray_comp
     - T, 12.19 pF
     - 39
     - 3, 13 columns
     - 75 (15 x 5)
     - T, B, VSS
     - 13,785

Against the architecture's area budget, four hold capacitors take two
mimarray_hold cells, 64,694 um2 of the 68,000 um2 budgeted. The compensation
capacitor takes 13,785 um2 of the 18,000 um2 budgeted for it with the VREF
decoupling, which leaves 4,215 um2 for the decoupling. The decoupling capacitor
is not drawn yet.

The kit's model gives each unit ca (w + dw)(l + dw) with ca = 2 fF/um2 and
dw = 0.15 um at tt. That is ca w l of area, ca dw / 2 a unit of perimeter and
ca dw^2 at the corners. Its mismatch is 0.47 % / sqrt((w + dw)(l + dw)), with
sizes in um, or 0.0376 % a unit and 0.0047 % for 64 units, so the
hold-to-reference error is 0.0066 % sigma against the locked 0.2 %, or 0.0063 %
once the 1.13 pF of extracted wiring, which does not vary, is counted.
``signoff sim signoff/primitives.toml mimarray --samples 300`` on commit df56d6b
gave 0.0058 %.

Extraction
----------

Magic's sky130A technology counts the metal4 over each unit as metal4 over
metal3 (84.03 aF/um2 and 70.52 aF/um of edge), although the ``mimcap`` plate lies
between them and carries the same net as the metal4. For a hold capacitor that
is 0.98 pF of the 1.04 pF that the extraction puts between CN and B. The
extracted capacitors are therefore about 5 % above the kit's model. Sign-off
simulates the extracted netlist, so the figures below include it, and we expect
the value in silicon to lie nearer the model's. The ratio is not affected, because
both capacitors carry the same overcount.

Bench
-----

``mimarray`` holds every net of both cells at a DC voltage and drives one net at a
time with 1 V AC at 1 MHz. The capacitance is the imaginary part of the source
current over 2 pi f. ``cn_pf`` and ``crn_pf`` are the held nodes' capacitances
with every other net at AC ground, and ``error_pct`` is cn_pf / crn_pf - 1 in %,
whose sigma over 30 samples is the locked row mim_error_sigma. For
``hold_bottom_pf`` the bottom plate is driven together with both top plates, so
no current crosses the units and only the plate's parasitic to VSS is read.
``comp_pf`` and ``comp_bottom_pf`` are read the same way on mimarray_comp.

After ``signoff run``, ``checks/cap_value.tcl`` holds ``cn_pf``, ``crn_pf`` and
``comp_pf`` within 0.5 %, and the two bottom-plate figures within 2 %, against
the unit count times the model's unit value plus the wiring capacitors of the
extracted netlist.

Checks
------

The ring check reads the MiM layers (``mimcap``, ``mimcapcontact``) and runs on
both cells. The centroid and dummy checks read MOS fingers from the extraction
and are not run on the MiM arrays. The column order and the dummy ring are held
by ``tests/passive_arrays.test`` on the generator's own procedures.

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` on the tree
of commit a76bc9e (SIGNOFF PASS), on the extracted netlists with wiring
capacitance, and the ss_hot and ff_cold columns from ``signoff sim
signoff/primitives.toml mimarray --corner CORNER`` on the same tree. Areas in
the table under Cells come from the same run. The hold pair's figures did not
move from the run on commit ea84bae. The sigma is over the 30 fixed-seed samples at
tt. The corners move the kit's ca and dw (cap high at ss_hot, low at ff_cold).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - CN (pF)
     - 21.131
     - 23.771
     - 18.661
   * - CRN (pF)
     - 21.120
     - 23.761
     - 18.651
   * - hold-to-reference error, no mismatch (%)
     - 0.049
     - 0.043
     - 0.056
   * - hold pair bottom-plate parasitic (pF)
     - 0.472
     - 0.472
     - 0.472
   * - compensation capacitor (pF)
     - 11.897
     - 13.382
     - 10.507
   * - compensation bottom-plate parasitic (pF)
     - 0.208
     - 0.208
     - 0.208
   * - hold-to-reference error sigma, 30 samples (%)
     - 0.0059
     -
     -

The error with no mismatch comes from the two outer columns, which are CN's.
Their metal4 faces the dummies' metal4, on B, across the gap, while every CRN
column faces active columns. The wiring parasitics do not change with the
corner, because the extraction is made once.
