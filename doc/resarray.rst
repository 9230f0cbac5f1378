Unit-resistor array
===================

The resistor array generator (``resarray::draw`` in ``lib/resarray.tcl``) draws
one or more resistors from identical sky130_fd_pr__res_high_po units in one row,
interleaved so that every resistor has its centroid on the row centre, with
dummy units at both ends and a p-tap guard ring. 2R of both internal amplifiers
and the bias resistor come from the same unit, so that the correction range
(1 + eta1) R I_tail, with I_tail set by the bias resistor, tracks the sheet
resistance.

Structure
---------

A unit is a vertical strip of P+ poly (Magic's ``xhrpoly``) with a contact head
at each end. The head is ``xpc``, licon.1c plus li.5 on both sides (2.16 um)
long and as wide as the unit, covered by li, mcon and metal1. Magic extracts a
unit as the kit's fixed-width model (sky130_fd_pr__res_high_po_2p85 for a
2.85 um unit) with l 0.16 um longer than the drawn body, so the body is drawn
``-l`` less 0.16 um. Only the kit's five widths are accepted.

- Units stand poly.9 (0.48 um) apart. The ring's tap is poly.9 from the outer
  units and from the ends of the routing.
- Each resistor is ``-series`` segments of ``-parallel`` units. A resistor's units
  are taken left to right, ``-parallel`` to a segment, and the chain turns at each
  segment, so that every joint lies along one end of the row. A resistor with an
  even number of segments has both terminals at the bottom end.
- The order of the units is the mirror's placement for one row (half a turn maps
  each resistor onto itself). Two resistors of four units come out as ABBAABBA.
- Metal1 stubs run from every head across metal2 tracks beyond its end, with a
  via1 only on the stub's own net. Tracks are 1 um wide. Nets whose units do not
  overlap along the row share a track.
- The dummies' heads are strapped to the ring at both ends, so a dummy is shorted
  to VSS and LVS drops it.
- Ports are labelled on their metal2 tracks and VSS on the ring's metal1. A net
  may end at only one end of the row. The generator refuses a set of resistors
  that would put a net at both ends and asks for one resistor to be turned.

The generator prints the row with D for a dummy and each resistor's centroid
offset from the row centre, computed from the drawn unit positions.

Cells
-----

The unit is 2.85/33.8 um, about 4 kOhm at tt. The 2R value is the architecture's
starting value, and the bias resistor is two units in series until the sizing
script sets the bias core. Areas are those of the sign-off run named under
Figures, but resarray_rz's, which is from ``signoff run signoff/primitives.toml
--only drc,lvs,pex`` on commit 6fde1fa, and those of the three cascode bias
resistors, which are from ``signoff run signoff/primitives.toml`` on commit
900a7c1. These carry the folding sinks' reference current, which follows the
bias core as T/R, so their drops follow T and not the resistor corner
(doc/azamp.rst, Cascode bias). Their values are not benched on their own, since
no row bounds them and the amplifiers' margins read their effect.

.. list-table::
   :header-rows: 1

   * - Cell
     - Resistors
     - Units
     - Row
     - Ports
     - Area (um2)
   * - resarray_2r
     - A-M and B-M, 1 kOhm each
     - 4 in parallel for each half
     - DABBAABBAD
     - A, M, B, VSS
     - 1556
   * - resarray_bias
     - A-B, 8 kOhm
     - 2 in series
     - DAAD
     - A, B, VSS
     - 663
   * - resarray_rz
     - A-B, 4 kOhm, the main amplifier's Miller nulling resistor (XRZ)
     - 1
     - DAD
     - A, B, VSS
     - 522
   * - resarray_cas
     - A-B, 16 kOhm, between the folding sinks' output and reference cascode gates (XRCAS)
     - 4 in series
     - DAAAAD
     - A, B, VSS
     - 945
   * - resarray_fold_main
     - A-B, about 22 kOhm of 2.85/31.5 um units, from the main amplifier's reference cascode gate to its mirror gates (XRFOLD)
     - 6 in series
     - DAAAAAAD
     - A, B, VSS
     - 1161
   * - resarray_fold_null
     - A-B, 28 kOhm, the same in the nulling amplifier
     - 7 in series
     - DAAAAAAAD
     - A, B, VSS
     - 1368

The unit's value follows from the kit's model. At tt the head is
345.83 Ohm / (W_eff + 0.1558 um) = 115 Ohm and the body
325 Ohm (L + 0.247 um) / W_eff = 3884 Ohm, with W_eff = W - 0.001 um. The head
has no temperature coefficient in the model, and the body has
tc1 = 0.514e-3 /K about 30 C.

The kit draws a mismatch of 2.06 % / sqrt(W L) on the body's sheet resistance and
6.3 % / sqrt(W) on the head, with the unit's W and L in um. For one unit that is
0.204 % and 0.107 % of its value, or 0.230 % together. A half of four parallel
units has 0.115 %, so the half-to-half error is 0.163 % sigma against the
locked 0.5 %. ``signoff sim signoff/primitives.toml resarray --samples 300`` on
commit df56d6b gave 0.160 %.

Bench
-----

``resarray`` drives 100 uA from A to B of resarray_2r with B at VDD/2 and M
unloaded, and reads each half from the node voltages. ``error_pct`` is
R(A-M) / R(M-B) - 1 in %, and its sigma over 30 samples is the locked row
res_error_sigma. The same current through resarray_bias gives ``bias_kohm``.

After ``signoff run``, ``checks/res_value.tcl`` holds ``r2_kohm``, the two halves
and ``bias_kohm`` at tt against the unit value above within 1 %. It reads the
kit's model files, the cell netlists and the run deck's temperature, and applies
the body's temperature terms, which lower the unit by 0.15 % at 27 C
(3993 Ohm). In the run named under Figures each figure is 1.002 times its hand
value, the rest being the extracted wiring.

Checks
------

The ring check reads the resistor layers (``ppolyres``, ``xpolycontact``) and
runs on both cells. The centroid and dummy checks read MOS fingers from the
extraction and are not run on the resistor arrays. Their order is held instead
by ``tests/passive_arrays.test``, which checks the row, the chain and the track
sharing of the generator's own procedures, and by the mirror placement's tests.

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` in
``.ci/run`` on a clean clone of commit df56d6b (2026-12-23), on the extracted
netlists with wiring resistance. The sigma is over the 30 fixed-seed samples at
tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - 2R, A to B (kOhm)
     - 2.001
     - 2.403
     - 1.666
   * - half-to-half error, no mismatch (%)
     - -0.022
     - -0.019
     - -0.027
   * - bias resistor (kOhm)
     - 8.005
     - 9.613
     - 6.668
   * - half-to-half error sigma, 30 samples (%)
     - 0.197
     -
     -

The layout error comes from the metal2 tracks, whose port labels sit at their
left ends. It is about a tenth of the sigma and stays well inside the 0.5 %.
