Common-centroid pair
====================

The pair generator (``ccpair::draw`` in ``lib/ccpair.tcl``) draws a differential
pair of 5 V devices in one or more rows of fingers, with a dummy finger at each row
end and a guard ring around the whole. Both amplifiers take their input pairs and
auxiliary pairs from it.

Structure
---------

A pattern letter stands for a unit of two fingers that share their drain (source,
gate, drain, gate, source), so each side has as many fingers facing left as right.
The row pattern is tiled to the row length, and the second row of the
cross-coupled form swaps A and B (``ABBA`` then ``BAAB``). Each side then has its
finger centroid exactly on the array centre. Neighbouring units share a source
diffusion only when they carry the same source net. With split sources, which both
amplifiers need for the 2R between their input sources, the strip breaks at
difftap.15a wherever A meets B.

- Gates of side A are joined by a poly bar above the row and those of side B by a
  bar below it. Each bar lies exactly poly.2 from the endcaps of the other side's
  fingers, so the rule value in ``lib/rules.tcl`` sets a real spacing in every
  pair.
- Sources and drains are strapped on metal1 and collected by metal2 buses across
  the row, in the same order on every row.
- A finger too narrow for its buses, which must each be as wide as the riser's
  via2, has its column metal1 and its gate endcaps carried past the diffusion on
  both sides, and the buses stack over the column ends. The gate bars move out by
  the same distance and still lie exactly poly.2 from the other side's endcaps.
  Only ``ccpair_naux`` needs this, with three buses over 0.5 um fingers.
- Each port has a metal3 riser near the middle of the array, and the risers of
  side A mirror those of side B. The port label sits at the middle of its riser.
- Dummies have gate, source and drain on the supply, on their own diffusion, and
  are tied to the ring by metal1.
- The ring is n-tap in an n-well (VDD) around PMOS and p-tap (VSS) around NMOS,
  contacted on li and metal1, spaced from the array by the larger of
  difftap.15b, li.3 and met1.3b.

Connect a pair at the middle of its source risers. The layout offset comes almost
wholly from the riser resistance between the port and the two rows. With the ports
moved to the top ends of the risers, the layout offset of ``ccpair_pin`` rises to
0.057 mV at ss_hot (``tclsh study/pair_ports/run.tcl`` on commit 9358dfa,
2026-12-23, and the same on commit 021935f after the port labels moved into
``lib/route.tcl``), more than half the 0.1 mV row.

Cells
-----

Every cell has one dummy finger at each row end, except ``ccpair_p1row``, which
has two and so exercises the generator's dummy count. Areas are those of
``signoff run signoff/primitives.toml`` on commit ea84bae.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers a side (W/L, um)
     - Rows
     - Sources
     - Area (um2)
   * - ccpair_pin
     - pfet_g5v0d10v5
     - 20 (10/2)
     - 2
     - split
     - 1407
   * - ccpair_naux
     - nfet_g5v0d10v5
     - 4 (0.5/4)
     - 2
     - common
     - 217
   * - ccpair_p1row
     - pfet_g5v0d10v5
     - 8 (5/1)
     - 1
     - split
     - 261

Figures
-------

The pair bench ``pair`` holds ``ccpair_pin`` with 50 uA into each source, 2 kOhm
between the sources, the gates at VDD/2 and the drains held at 1 V. An ideal servo
finds the gate voltage difference that makes the drain currents equal. The figures
below come from ``signoff run signoff/primitives.toml`` in ``.ci/run`` on a clean
clone of commit 9358dfa (2026-12-23), on the extracted netlist with wiring
resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Layout offset (mV)
     - below 1e-5
     - below 1e-5
     - below 1e-5
   * - gm of one side (uS)
     - 544.9
     - 500.1
     - 642.7
   * - gm of the pair with 2R (uS)
     - 325.2
     - 313.1
     - 359.3
   * - Source-gate voltage (V)
     - 1.441
     - 1.309
     - 1.533

The offset sigma over the 30 fixed-seed samples at tt is 1.089 mV, against the
2 mV row. The kit draws one threshold shift for each device, of
A_VT / sqrt(W L mult) with A_VT = 12 mV um for pfet_g5v0d10v5, and no current-factor
mismatch. Twenty independent 10/2 um fingers a side therefore give
sqrt(2) A_VT / sqrt(400 um2) = 0.85 mV. The simulated sigma is 1.28 times this
(``tclsh checks/pair_sigma.tcl``, which fails outside a factor of 1.5). The fixed
seeds 1 to 30 happen to draw high.

The schematic in ``cells/`` has one instance per finger. A single instance with
``m=20`` would share one threshold draw among all twenty fingers, and its sigma
would read about sqrt(20) times too high.
