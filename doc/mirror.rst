Current mirror
==============

The mirror generator (``mirror::draw`` in ``lib/mirror.tcl``) draws a current
mirror of 5 V devices with one reference branch and one or more output branches,
in one or more rows, with dummy fingers at each row end and a guard ring. It takes
the finger strip, gate contacts, ring and routing of the pair generator. The
amplifier's folding sinks, cascode loads and tail sources come from it, and so do
the auxiliary pair's tail and mirror, the load's cascode bias diode and the main
amplifier's class-A output stage (mirror_nout and mirror_pdrv).

Structure
---------

Branch widths are set by finger count. ``-ratio`` gives each branch's share and
``-fingers`` the reference's finger count, so ``-ratio {1 4 4} -fingers 2`` is a
reference of two fingers and two outputs of eight. Fingers come in units that
share their drain, so each branch faces left as often as right.

- Without cascodes a unit is source, gate, drain, gate, source. With cascodes it is
  source, mirror gate, X, cascode gate, drain, cascode gate, X, mirror gate,
  source. X is the contacted diffusion between a mirror device and its cascode,
  which the folding mirror needs as a port for the input pair's drains.
- Every source is the supply, so each row is one strip in which neighbouring
  units and the dummies share their source diffusions.
- The reference is diode-connected. Without cascodes its gate is its drain IN.
  With cascodes the mirror gates are tied to the reference cascode's drain IN and
  the cascode gates to VC, which gives the wide-swing form, with the mirror devices
  of every branch at the same drain voltage.
- Units are placed so that half a turn about the array centre maps every branch
  onto itself, which puts each branch's centroid exactly on the centre in both
  axes. An array with an odd branch and an odd number of units in an odd number
  of rows places that branch in the centre unit. Places are given out from the
  outside in, a tie going to the branch served last, so that an output pair in
  one row comes out as BCCB rather than BCBC and takes equal shares of outer and
  inner places. In three rows of three units the reference takes the centre and
  each output two corners (BCC, BAB, CCB).
- Mirror gates are joined by a poly bar above the row and cascode gates by one
  below, each exactly poly.2 from the other gates' endcaps. Dummy gates have their
  own contacts above the row and are strapped to the outer columns.
- Metal2 buses run along each row. The supply bus takes what the others leave at
  0.5 um each, because it carries every branch's current to the row ends, where
  the outer dummy columns tie it to the ring. Every other net has a metal3 riser
  at the middle of the array, which also carries its port label.
- A finger narrower than its stack of buses has its column metal1 and gate
  endcaps carried past the diffusion, and the gate bars move out with them, as in
  the pair generator.
- When the middle of the array would lie 15 um or more from the ring's contacts
  (LU.2 and LU.3), a tap strip is drawn between every two rows and joined to the
  ring's sides. Of the cells below only mirror_nfold needs them.

A ratio of one part (``-ratio {1}``) draws the reference alone. The fingers are
diode-connected between dummies inside the ring, and the ports are IN and the
supply. diode_pcp sets the gate voltage of the load's cascode from its bias
current (see Bias diodes below).

``-gate 1`` draws branch 0 as a plain device rather than a diode: its drain is
the port D, and the gates (the mirror gates with cascodes) are joined by their
bar as before but taken to a port G of their own, on a riser left of the
others. The ports are G, D, then OUT1 and on as without it. With a ratio of one
part this is a plain device array, which mirror_pdrv, the main amplifier's output
driver, uses. Any value but 0 or 1 is refused. With ``-gate 0``, the default, every
cell draws as before the option existed.

``-split 1`` takes the reference's cascode gates to a port VCR of their own, while
the outputs' cascode gates stay on VC, so that the folding sinks can hold their
drains higher than the reference's window allows (doc/azamp.rst, Cascode bias).
The ports are then IN, OUT1, OUT2, VC, VCR, X1, X2 and the supply. In each row the
VC bar is drawn in pieces around the reference's unit and joined by a metal1
strap over its gates, and the reference's cascode gates run on down to a VCR bar
one poly space lower. Every row moves 0.54 um further apart for it, so the rows
keep one pitch and the common centroid. It needs ``-cascode 1``, and any value but
0 or 1 is refused. With ``-split 0``, the default, every cell draws as before.

Bias diodes
-----------

diode_pcp biases the load's cascodes: two 3.9/11.16 um fingers at 10 uA, which
hold the load's mirror devices 0.12 V or more above their saturation voltage from
ss_cold to 125 C, with the load's fingers at a W/L of 5. The folding cascode's
diode_ncn is gone, because the sinks' cascodes are now biased by resistors. The
earlier shapes of both diodes, chosen to match the single 0.625/4 and 1.67/6 um
devices they replaced (design review C13), are kept in ``study/diodes``, which
reads them as it did on commit 6fde1fa. The cascode bias and its margins are in
the signal path's note (doc/azamp.rst, Cascode bias).

The centroid and dummy checks read a mirror as they read a pair. The centroid
check groups fingers by their drain and source nets, so a cascoded branch is two
groups, and both must lie on the centre. The fault ``mirror_unit_swapped`` lets
the first two units of the first row trade places. LVS still matches and the
centroid check fails on mirror_nfold, mirror_pload, mirror_ptail and mirror_paux.
mirror_ntaux's first two units are both outputs, so the swap leaves it as drawn,
and a diode's rows have a single place, which the placement returns before the
swap.

Cells
-----

The sizes come from the architecture's current budget. Each output's mismatch is
set by (gm/Id) sqrt(2) A_VT / sqrt(W L n), with A_VT of 8.2 mV um for
nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5, and each cell is drawn to about
0.3 % sigma against the own rows' 0.5 %. The PMOS cells use long gates, because a
lower gm/Id buys matching without more area. Areas are those of the sign-off run
named under Figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers (W/L, um)
     - Ratio
     - Cascode
     - Rows
     - Currents (uA)
     - Area (um2)
   * - mirror_nfold
     - nfet_g5v0d10v5
     - 2 + 8 + 8 (10/4)
     - 1:4:4
     - yes, the reference's on VCR
     - 3 (BCC, BAB, CCB), tap strips between
     - 31.25 in, 125 each out
     - 2423
   * - mirror_pload
     - pfet_g5v0d10v5
     - 8 + 8 (15/6)
     - 1:1
     - yes
     - 4 (AB, BA, AB, BA), tap strips between
     - 42.5 in, 42.5 out
     - 4603
   * - mirror_ptail
     - pfet_g5v0d10v5
     - 2 + 8 + 8 (6/6)
     - 1:4:4
     - no
     - 3 (BCC, BAB, CCB)
     - 15 in, 60 each out
     - 1261

With cascodes every finger count doubles, because each mirror finger has a
cascode finger of the same size. The centroid check needs one finger size a cell.

The cells of the nulling amplifier's auxiliary path took the total sizes of the
devices they replaced in azamp_null. The aux tail was since redrawn in 5/2 um
fingers of the same gate area, for the margin of its drain at ss_hot_rlow. mirror_nout and mirror_pdrv are the main amplifier's
output sink and driver, for its layout. No bench of their own measures them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers (W/L, um)
     - Ratio
     - Rows
     - Replaces (W/L, um)
     - Area (um2)
   * - mirror_ntaux
     - nfet_g5v0d10v5
     - 2 + 8 (5/2)
     - 1:4
     - 1 (BBABB)
     - XTR1, XTA1 to XTA4 (5/4 each), by gate area
     - 222
   * - mirror_paux
     - pfet_g5v0d10v5
     - 4 + 4 (2.5/2)
     - 1:1
     - 1 (ABBA)
     - XDA1, XDA2, XOA1, XOA2 or the B side's (5/2 each)
     - 134
   * - diode_pcp
     - pfet_g5v0d10v5
     - 2 (3.9/11.16)
     - 1
     - 1
     - XCP (1.67/6), redrawn for the load of W/L 5
     - 323
   * - mirror_nout
     - nfet_g5v0d10v5
     - 2 + 16 (5/2)
     - 1:8
     - 3 (BBB, BAB, BBB)
     - XOR1, XOS1 to XOS8 of azamp_main (10/2 each)
     - 426
   * - mirror_pdrv
     - pfet_g5v0d10v5
     - 2 (10/1), gates on G (``-gate 1``)
     - 1
     - 1
     - XDR1, XDR2 of azamp_main (10/1 each)
     - 98

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - mirror_nfold
     - IN, OUT1, OUT2, VC, VCR, X1, X2, VSS
   * - mirror_pload
     - IN, OUT1, VC, X1, VDD
   * - mirror_ptail
     - IN, OUT1, OUT2, VDD
   * - mirror_ntaux
     - IN, OUT1, VSS
   * - mirror_paux
     - IN, OUT1, VDD
   * - diode_pcp
     - IN, VDD
   * - mirror_nout
     - IN, OUT1, VSS
   * - mirror_pdrv
     - G, D, VDD

Benches
-------

Each cell has a bench that feeds IN from an ideal current, holds the outputs at
fixed voltages and reads their currents. The error that sets the amplifier's
offset is the one between the two sides of the signal path, so ``error_pct`` is
sink to sink for ``mirror`` (mirror_nfold), output to input for ``load``
(mirror_pload) and tail to tail for ``tail`` (mirror_ptail). The reference-to-output
error moves only the bias and is printed beside it as ``ref_error_pct``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Outputs held at
     - Cascode gate
   * - mirror
     - VDD/2
     - 2.1 V (VC), 1.7 V (VCR)
   * - load
     - VDD/2
     - VDD - 2.05 V
   * - tail
     - VDD - 1 V, near the input pair's sources
     - none

The output resistance is read from two operating points 0.1 V either side of the
held output voltage. The cascode gates and the load's 42.5 uA are those of the
amplifiers at tt (``core_op`` of ``study/crossings``), while the mirror bench keeps
its reference at 31.25 uA.

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` on commit
900a7c1 (SIGNOFF PASS), on the
extracted netlists with wiring resistance. The sigma rows use the 30 fixed-seed
samples at tt. The layout rows are mirror_error_layout (locked) and our own
load_error_layout and tail_error_layout, all at most 0.2 %. The sigma rows are
mirror_error_sigma (locked, 1 %) and our own mirror_budget_sigma,
load_budget_sigma and tail_budget_sigma (0.5 %, design review C3).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - mirror: sink-to-sink error, no mismatch (%)
     - 0.030
     - 0.024
     - 0.036
   * - mirror: reference-to-sink error (%)
     - 2.60
     - 4.07
     - 1.97
   * - mirror: sink current (uA)
     - 128.3
     - 130.1
     - 127.5
   * - mirror: X, the mirror devices' drain (V)
     - 0.713
     - 0.718
     - 0.715
   * - mirror: output resistance (MOhm)
     - 444
     - 109
     - 242
   * - load: output-to-input error, no mismatch (%)
     - 0.009
     - 0.010
     - 0.010
   * - load: source-drain voltage of the mirror devices (V)
     - 0.530
     - 0.581
     - 0.508
   * - load: output resistance (MOhm)
     - 309
     - 274
     - 336
   * - tail: tail-to-tail error, no mismatch (%)
     - 0.030
     - 0.025
     - 0.036
   * - tail: reference-to-tail error (%)
     - -0.72
     - -0.79
     - -0.72
   * - tail: output resistance (MOhm)
     - 1.08
     - 0.78
     - 1.12

.. list-table::
   :header-rows: 1

   * - Row
     - Sigma over 30 samples (%)
     - Hand estimate (%)
     - Limit (%)
   * - mirror_error_sigma, mirror_budget_sigma
     - 0.340
     - 0.35
     - 1 and 0.5
   * - load_budget_sigma
     - 0.358
     - 0.35
     - 0.5
   * - tail_budget_sigma
     - 0.253
     - 0.27
     - 0.5

The hand estimates take gm/Id from a one-device operating point at tt in a deck
that was not kept (5.4 /V for the sinks, 2.7 /V for the tails). The load's
estimate takes gm/Id from ``core_op`` at tt (235 uS over 42.7 uA, 5.5 /V) with
A_VT of 12 mV um over eight 90 um2 fingers a side. Its lower overdrive, which the
load needs for its saturation window, costs the matching that the larger area
buys back.

``checks/mirror_ratio.tcl`` holds the current ratio at tt against the drawn width
ratio of 4, within 5 %, for mirror_nfold (X1 against the reference's X, 4.10,
because the reference's drain now sits lower than the sinks', see ``-split``)
and mirror_ptail (OUT1 against IN, 3.971). The tails read 0.7 % low because the
reference's source-drain voltage is its gate voltage, 1.69 V, and the tails' is
1 V.

Layout error
------------

Most of the folding mirror's layout error comes from the supply drop along its
rows. Both ends of each row's supply bus are tied to the ring, so the drop is
highest mid-row, and a branch that holds more inner places than the other sees a
higher source voltage. ``tclsh study/mirror_layout/run.tcl`` builds the cell with
the supply bus as narrow as the others, with the units in plain alternation, and
with both, and reads the sink-to-sink error of the extracted cell. Plain
alternation is the placement without its tie rule.

We first ran the study on the one-row drawing (BCCBABCCB, about 165 um long) at
commit 4e11cfa (2026-12-23).

.. list-table::
   :header-rows: 1

   * - Variant
     - Units
     - tt (%)
     - ss_hot (%)
     - ff_cold (%)
   * - as drawn
     - BCCBABCCB
     - 0.039
     - 0.030
     - 0.048
   * - narrow supply bus
     - BCCBABCCB
     - 0.091
     - 0.070
     - 0.113
   * - plain alternation
     - BCBCACBCB
     - 0.162
     - 0.127
     - 0.201
   * - both
     - BCBCACBCB
     - 0.263
     - 0.205
     - 0.325

In one row, with both changes undone, the cell failed the 0.2 % row at every
corner, and the order of the units mattered more than the width of the bus. The
three-row drawing has rows a third as long, and the same study at commit fd00ce1
gives the figures below (signed, as the study prints them).

.. list-table::
   :header-rows: 1

   * - Variant
     - Units
     - tt (%)
     - ss_hot (%)
     - ff_cold (%)
   * - as drawn
     - BCC, BAB, CCB
     - 0.030
     - 0.023
     - 0.037
   * - narrow supply bus
     - BCC, BAB, CCB
     - 0.050
     - 0.039
     - 0.062
   * - plain alternation
     - BBC, CAC, CBB
     - -0.028
     - -0.022
     - -0.034
   * - both
     - BBC, CAC, CBB
     - -0.045
     - -0.035
     - -0.056

Every variant now stays well inside 0.2 %. The supply bus width still matters,
and the order of the units no longer does.
