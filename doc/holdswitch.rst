Hold switch
===========

The hold switch (``holdswitch::draw`` in ``lib/holdswitch.tcl``, cell ``holdsw``)
is a pfet_g5v0d10v5 of two fingers. The held node H is the one diffusion between
the two gates, as narrow as its contact allows (licon.1 plus licon.11 on each
side, 0.28 um). The driven side D is the two outer diffusions, joined by metal1
below the strip. Both gates share a contacted poly bar above the strip, and an
n-tap ring in the n-well holds the well at VDD. S1, S2 and the reference switches
of the amplifier are all this cell, so that the reference switches inject and leak
as the hold switches do.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - D
     - metal1, below the strip
     - driven side (amplifier output or VREF)
   * - H
     - metal1, on the held column
     - held node, to the hold capacitor
   * - G
     - metal1, on the gate bar
     - gate, at 0 V to close the switch and at VDD to open it
   * - VDD
     - metal1, on the ring
     - n-well

The generator prints the held node's diffusion area and perimeter in the draw log
as Magic counts them (the gate edges are part of the perimeter), and
``checks/held_node.tcl`` holds them against the AS/AD and PS/PD of the netlist
that ``signoff extract`` writes. For the drawn switch this is 0.28 x 2 um, an area
of 0.56 um2 and a perimeter of 4.56 um. The fault ``held_node_outside`` labels the
outer diffusions H. LVS still matches, because the two fingers are symmetric, and
only the held node check fails.

Sizing
------

Three figures pull the width in opposite directions. The injected charge grows
with W L, the on-resistance falls with W/L, and the lowest voltage the switch can
pass is set by its threshold with the well at VDD and hardly moves with W. We took
the minimum length of 0.5 um and two fingers of 2 um.

- The charge row allows 10 fC. Half the channel charge, Cox W (L - 2 dlc) Vov / 2,
  is about 3.3 fC at tt, and the gate overlap and wiring capacitance to H add about
  3.6 fC more as the gate rises after the channel has gone. ff_cold, with the largest
  gate swing, is the worst corner.
- Ron times 20 pF is 0.11 us at ss_hot with H at VREF, far inside the 25 us phase.
- The lowest voltage that a 20 pF node reaches within 10 uV in 25 us is 1.61 V at
  ss, -40 C and 4.5 V. The amplifier moves a held node at most 1.25 alpha_m times
  10 mV below VREF, to 1.875 V at 4.5 V (design review C1).

Benches
-------

The bench ``hold`` (``benches/hold.sp``) holds four copies of the switch in one
deck, one for each measurement, so that no analysis disturbs another.

- Leakage. Switch open (gate at VDD), H and D at VDD/2, gmin at 1e-18. The gmin
  part is the growth of the reading from a second operating point at 100 times that
  gmin, divided by 99. The readings at 27, 85, 125 and 150 C are taken last,
  because they leave the temperature changed.
- Injected charge. H on 20 pF, D at VDD/2, the gate rising from 0 V to VDD in 1 ns.
  The figure is 20 pF times the step on H.
- On-resistance. Gate at 0 V, H 1 mV above D, D swept from 1.5 V to 3.5 V.
- Threshold. Extrapolated from the channel conductance at gate voltages of 0 and
  0.25 V with H at VDD/2, for the charge estimate.
- Low pass limit. H starts at VREF on 20 pF, and the switch closes onto a lower
  target for 25 us. The target is found by bisection to 5 mV.
- Noise. Switch closed onto 20 pF, D at VDD/2 and AC-grounded, density at 1 kHz.

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` in
``.ci/run`` on a clean clone of commit 021935f (2026-12-23), on the extracted
netlist with wiring resistance. The limits are those of the specification
(hold_leakage and hold_charge) and of our own row hold_pass_ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Leakage at the corner (pA)
     - 2.1e-5
     - 0.337
     - 1.4e-5
     - 100
   * - Injected charge (fC)
     - 7.56
     - 6.66
     - 8.66
     - 10
   * - Ron at VDD/2 (kOhm)
     - 3.69
     - 5.45
     - 2.56
     -
   * - Threshold with the well at VDD (V)
     - 1.12
     - 1.07
     - 1.00
     -
   * - Noise at H, 1 kHz (nV/rtHz)
     - 7.22
     - 10.11
     - 5.30
     -
   * - Lowest passed voltage at the corner (V)
     - 1.504
     - 1.361
     - 1.593
     -
   * - Lowest passed voltage at -40 C and 4.5 V (V)
     - 1.547
     - 1.605
     - 1.483
     - 1.875

The junction leakage does not depend on the process corner in the kit, so the
readings from 27 C to 150 C are the same at every corner. They are taken at tt.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Leakage (pA)
     - gmin share
   * - 27 C
     - 2.1e-5
     - 26 %
   * - 85 C
     - 0.0086
     - 0.06 %
   * - 125 C
     - 0.337
     - 0.002 %
   * - 150 C
     - 2.45
     - 0.0002 %

The 27 C reading is at the solver's resolution. Across the corners and runs it
takes only the values 6.9e-6, 1.4e-5, 2.1e-5 and 2.4e-5 pA, multiples of about
3.5e-6 pA, and its gmin share reaches 67 % at -40 C. The true junction current at
27 C is therefore known only to lie below about 2.5e-5 pA. That point is too
coarse for a fit of a n_i + b n_i^2, and the sizing script should fit the 85 C
and 125 C readings and check the 150 C one instead.

The on-resistance across the input range, in kOhm:

.. list-table::
   :header-rows: 1

   * - Node voltage
     - tt
     - ss_hot
     - ff_cold
     - ss at -40 C, 4.5 V
   * - 1.5 V
     - 138
     - 32.9
     - 1400
     - 2237
   * - 2.0 V
     - 6.81
     - 7.31
     - 6.25
     - 6.74
   * - 2.5 V
     - 3.69
     - 4.42
     - 3.08
     - 3.26
   * - 3.0 V
     - 2.69
     - 3.30
     - 2.22
     - 2.33
   * - 3.5 V
     - 2.20
     - 2.69
     - 1.83
     - 1.90

Hand calculations
-----------------

``checks/hold_charge.tcl`` and ``checks/hold_noise.tcl`` hold the tt figures
against hand estimates after every sign-off run.

- Charge. Cox from toxe and epsrox, dlc, cgdo and cf are read from the kit's model
  bin for a 2/0.5 um pfet_g5v0d10v5, the threshold from the bench, and the wiring
  capacitance between G and H from the extracted netlist (0.18 fF). The estimate is
  Cox W (L - 2 dlc) (Vsg - Vt) / 2 + (W (cgdo + cf) + C_GH) (VDD - Vsg + Vt), and
  the simulated charge must lie within 0.8 to 1.25 times it.
- Noise. The density at H must lie within 25 % of the square root of 4kT Ron. A
  pfet_g5v0d10v5 in triode gives about 0.93 of it.
