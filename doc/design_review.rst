Design review
=============

The auto-zeroed amplifier and its primitives are held against a table of review
findings. Each row gives a case in which the plan as first written would fail a
specification row or hide a failure, the change made to the plan, and the test or
run that covers it. A row is closed only when that test runs in CI. Until then the
row names the part of the library that will carry the test and its entry in
``signoff/pending``. The amplifier's signal path (``azamp_core`` with both
amplifiers, the switches and the hold capacitors) is built at schematic level and
held on its schematics in CI by ``signoff/azamp.toml``, see its design note
(``doc/azamp.rst``). The nulling amplifier and its input stage are laid out and
their rows hold the extracted cell. The rest of the layout, the bias block and the
clock generator are not built yet.
The common-centroid
pair (``lib/ccpair.tcl``), the current mirror (``lib/mirror.tcl``), the hold
switch (``lib/holdswitch.tcl``), the resistor and MiM arrays
(``lib/resarray.tcl``, ``lib/mimarray.tcl``), the guard ring, their benches and our
checks of centroid, dummies, ring and held node are built and run in CI. So is the
sizing script (``sizing/azsize.tcl``), whose figures are in the sizing note
(``doc/sizing.rst``).

Rows R1 to R10 and N1 restate the first review of the plan ("Design review of the
plan"), whose figures came from the reviewers' own small decks. Rows C1 to C3 come
from a second review that worked by reading only. We checked each of its cases with
small ngspice 45 decks on the kit's models (one device or block at one corner, one
thread, fixed seeds). The decks are kept in ``study/review2``, and
``tclsh study/review2/run.tcl`` runs them on the models in ``$PDK_ROOT`` and prints
every figure these rows quote from them. It is run by hand and is not part of CI.

The rules that C1 to C3 add to the plan were then read by one fresh reviewer, who
reran the C1 to C3 figures in its own one-off decks, found the rules too weak in
places and raised C4 to C6. Its changes are entered in the rows and rules below.
Figures marked "fresh review" come from those decks, which were not kept.

The first layouts of the nulling amplifier and its input stage depart from the
plan's area budget, and the two cascode bias diodes change shape. A third fresh
reviewer read them against the plan, reran ``ol_null`` on the extracted cell and
ran one-off decks of its own, not kept, and raised C11 to C15. Figures quoted
from its decks say so.

The sizing's first cut departs from the plan's current budget (the main folding
sinks at 100 uA, the output stage at 280 uA) and resizes the auxiliary pair and
C_C. Another fresh reviewer read it against the plan with one-off decks of its
own, not kept, and raised C7 to C10. The figures quoted from the reviewer's decks
say so, and the others come from the sizing note. The changes made while laying
out the main amplifier, from C_C of 36 units to the fault scope check, were read
by one more fresh reviewer, who ran ``signoff sim`` and a one-off patch of its own,
not kept, and raised C16 to C18.

Rows G1 to G5 restate the review of the whole amplifier's plan ("Design review of
the plan", section "Review of the whole amplifier's plan"), whose figures come from
that reviewer's own decks. G4 is closed by the cascode repair.

The cascode repair of C17 changes how both amplifiers bias their cascodes. One
fresh reviewer read it against the plan, reran the design note's margins and ran
decks of its own, not kept, and raised D1 to D6. Figures quoted from its decks
say so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - high
     - The range was taken as 2 I_tail R. Only half of the steered current crosses
       2R, so the range is (1 + eta1) R I_tail, and the first sizing (10 uA tail,
       2R = 2 kOhm) gave 12.5 mV at tt. The +10 mV and -10 mV rows would fail and
       the 2R fault would have nothing to break.
     - Range computed as (1 + eta1) R I_tail. Tails of 20 uA with 2R = 2 kOhm
       (25 mV at tt). At least 14 mV at every corner and crossing, below 40 mV up
       to 150 C. ol_main and ol_null steer the auxiliary pair fully and print
       range_mv.
     - ``sizing/azsize.tcl`` computes the range of both amplifiers at every corner,
       both crossings and 150 C, steers the auxiliary pair in its deck as a second
       reading, and fails outside 14 to 40 mV (19.2 to 33.0 mV in the sizing
       note). ``tests/sizing_equations.test`` holds the range procedure.
       ol_main and ol_null steer the pair at three corners on the schematics
       (19.8 to 31.7 mV), and ``study/crossings/run.tcl`` at the six crossings
       (18.9 to 31.6 mV). ``study:crossings`` stays open until the crossings are
       run on the laid-out amplifier
   * - R2
     - high
     - A strong-inversion constant-gm core runs at 2.08 times its tt current at ss,
       125 C, R low and 4.5 V, which takes the supply current to about 1.8 mA
       against the 1.5 mA row. The three CI corners pair slow devices with high R
       and never show it.
     - Constant-gm core in weak inversion, so the current goes as T/R. Supply
       current budgeted at 1.3 mA at the crossings.
     - ``sizing/azsize.tcl`` biases every branch from a weak-inversion core at the
       six crossings and fails above 1.3 mA (1.248 mA at ff_hot_low, the highest,
       in the sizing note). ``study:crossings``, ``azamp:spec:supply_current``
       (az.idd_ma). The schematic core prints core_az.idd_ma, 0.80 to 0.88 mA at the
       corners without the bias block
   * - R3
     - medium-high
     - With the strong-inversion core the range spans 11.6 mV (ff, -40 C, R high)
       to 41 mV (150 C). The quarter-2R fault then still nulls 10 mV when hot.
     - The weak-inversion core of R2. The range window is checked at the crossings
       and at 150 C.
     - ``sizing/azsize.tcl`` (range at both crossings and at 150 C, see R1). The
       fault entries r2_quarter_range and r2_quarter_null_range take each
       amplifier's range to 4.9 to 7.9 mV at the three corners on the schematics,
       and the rows main_range_150c and null_range_150c hold 34.6 mV at 150 C.
       ``study:crossings``
   * - R4
     - medium
     - Equation (13) with our own perturbation on 20 pF gives an optimum alpha_n of
       only 5 to 13. With C_C near 19 pF the gain-of-10 offset bench falls outside the
       stability window of equation (21).
     - alpha_m is set by the window at 25 to 30 (at least 20 C_C / Cm). The sizing
       script prints the optimum of (13) and the offset of (9) beside the chosen
       value.
     - ``sizing/azsize.tcl`` picks the auxiliary length for alpha_m of 25 to 30 at
       tt (28.0), fails below 20 for alpha_m C_m / C_C at any corner or crossing
       (28.3 at least) and prints the optimum of (13) and the offset of (9) beside
       it. ``tests/sizing_equations.test`` holds the window's order and the
       reference's alpha_n of 77.5. ``azamp:*`` (loop_phi1, loop_phi2 and az at
       gain 10)
   * - R5
     - medium
     - az_inject found the main pair by device name. Sign-off renumbers devices,
       the two pairs look alike and rc extraction splits the INP net, so under the
       2R fault the command crashes or moves nothing and the injection rows pass
       with no offset injected.
     - The main pair's source nets (main_sa, main_sb) are labelled in the top
       cell, and fingers are chosen by gate on INP or INP__* and source on those
       nets. The command exits non-zero unless it moved exactly the INP-side finger
       count. A held-clock self-check must see the injected offset times the gain
       at OUT within 5 %.
     - On the schematic core, ``core_inject_main`` (``benches/inject.tcl``)
       chooses fingers by gate on INP or INP__* and a diffusion on main_sa or
       main_sa__*, stops unless exactly 20 moved, and checks OUT with the clock
       held in phase 1 (0.999 to 1.000 at the corners). ``tests/inject.test`` holds
       the choice on a nested netlist, on split nets and on Magic's extraction of
       ``ccpair_pin``. The fault entries r2_quarter_plus and r2_quarter_minus are
       caught on figures (2.2 to 5.1 mV). The locked az_inject rows on the whole
       amplifier stay in ``signoff/pending`` with ``faults:r2_quarter``
   * - R6
     - medium
     - The equation (8) check compared magnitudes, so a prediction of the wrong
       sign passed. At the inherent-offset points (8) predicts about 1.5 uV, below
       the solver's floor.
     - Benches also print signed residuals. The check compares signed values at
       points at least ten times above the floor (the two 10 mV injections and one
       larger one), at reltol 1e-6 and without noise.
     - ``checks:eq8`` (its tests feed a wrong-sign and a factor-of-3 prediction
       that must fail). The core benches print signed residuals, and the design
       note of the signal path compares the injections with (8) by hand: the
       nulling pair's difference falls to 0.42 of (8) at tt, because the switch
       term of (8) moves with the held voltage
   * - R7
     - medium
     - trnoise sized from the 1 kHz density alone overstates the transient noise
       about five times, because the 5 V PMOS flicker corner is near 25 kHz.
       ngspice 45 does not seed trnoise, so repeated az runs differ.
     - trnoise is built from the white and the 1 kHz densities. The run-to-run
       spread of az.offset_uv (about 1 uV) is recorded, and the static and
       equation (8) checks run noise-free.
     - ``checks:noise`` (transient against .noise within 25 %), ``azamp:*``
       (noise)
   * - R8
     - medium
     - A fully-on nfet_g5v0d10v5 shows negative thermal noise in the kit. With an
       NMOS switch in the on-path, .noise reads low at tt and NaN at ff_cold.
     - Every analog switch is a pfet_g5v0d10v5, and trnoise is sized once from tt.
       The input common-mode range that the PMOS switches allow is measured and
       printed in the datasheet.
     - ``azamp:*`` (noise at three corners), ``checks:noise``, ``views:datasheet``.
       The hold switch ``holdsw`` is a pfet_g5v0d10v5, and
       ``checks/hold_noise.tcl`` holds its noise against 4kT Ron in CI.
   * - R9
     - medium
     - At the default gmin the leakage bench reads gmin times V (5 pA at 27 C),
       not the junctions. At gmin 1e-18 the kit's leakage fits neither n_i nor
       n_i squared alone.
     - The leakage bench runs at gmin 1e-18 and prints the gmin share. The sizing
       script fits a n_i + b n_i^2 to the 27 C and 85 C readings, checks 125 C
       within a factor of 2 and takes the droop from the fit.
     - The bench ``hold`` reads the leakage at gmin 1e-18 with its gmin share, at
       the corner and at 27, 85, 125 and 150 C (hold_leakage and the stretch rows
       hold_leak_* and hold_gmin_*). The 27 C point of the bench is at the
       solver's resolution, see the hold switch's design note, so
       ``sizing/azsize.tcl`` reads the switch's devices multiplied by 1000 and fits
       their junction current at 27 C and 85 C. It fails when the fit is more
       than a factor of 2 off the 125 C reading (1.74 in the sizing note), and
       ``tests/sizing.test`` has cases just inside and just past that factor.
   * - R10
     - low
     - The MiM hold arrays need 65,000 to 70,000 um2 once capm.2b spacing and the
       dummy ring are counted, more than first budgeted.
     - Area budget raised to about 0.18 mm2 (goal 0.2 mm2), still under the
       0.3 mm2 row.
     - ``azamp:*`` (area row). The built hold pair (``mimarray_hold``, signoff's
       area figure) takes 32,347 um2, so four hold capacitors take 64,694 um2
       of the 68,000 um2 budgeted, see the MiM array's design note.
   * - N1
     - note
     - In the held-clock benches the held nodes settle near ground through gmin
       (0.03 to 0.33 V). An auxiliary pair is then cut off and the DC point is one
       the clocked circuit never has.
     - The four held nodes (hold_n, ref_n, hold_m, ref_m) are labelled in the top
       cell, and every small-signal bench ties each of them to VREF through
       1 TOhm.
     - ``core_loop1`` and ``core_loop2`` tie each held node to VREF through
       1 TOhm. They also run at gmin 1e-18, because at the default gmin the kit's
       junction gmin of the two switch devices held the nodes at 4.17 V, not near
       ground. At ss_hot the switches' leakage through the ties still lifts the
       undriven held nodes 0.34 V, alike on both nodes of a pair, so a hot
       held-clock bench needs a lower tie (open, see the signal path's design note).
       ``azamp:*`` (loop_phi1, loop_phi2, psrr, cmrr, noise)
   * - C1
     - low
     - The case held that the PMOS hold switch stops passing near 2.15 V at ss,
       -40 C and 4.5 V, so that Cm would stall short of 1.95 V (VREF of 2.25 V
       less alpha_m times 10 mV). The decks show no stall at that voltage, but
       the pass limit is set by the threshold, not by the switch width, and is
       worst at ss_cold. In the switch decks of ``study/review2`` (four 10/0.5 um
       pfet_g5v0d10v5 fingers, well at VDD, gate at 0 V) the on-resistance at
       ss, -40 C and 4.5 V is 0.74 kOhm at 1.95 V and reaches 50 kOhm at 1.59 V.
       A 20 pF node driven from 2.25 V settles to 1.95 V and to 2.55 V within
       10 uV in 0.15 us, and one driven toward 1.40 V stalls at 1.48 V. The same
       switch reaches 50 kOhm at 1.32 V at ss, 125 C. That switch injects about
       65 fC onto 20 pF (fresh review), far over the 10 fC of hold_charge, so the
       real switch will be smaller. A 2 x 2.5/0.5 um switch still stalls near
       1.50 V (fresh review).
     - The hold switch bench prints the lowest held-node voltage reached within
       10 uV in the shortest phase at 20 kHz, at ss_cold. It must lie below VREF
       less the largest held swing (about 1.25 alpha_m times 10 mV, counting the
       auxiliary pair's nonlinearity).
     - The own row hold_pass_ss_cold on the bench ``hold``, at -40 C and 4.5 V
       at every process corner. The built switch (two 2/0.5 um fingers, 8.7 fC at
       most) passes down to 1.61 V at ss, see the hold switch's design note.
   * - C2
     - medium-high
     - The nulling amplifier's own correction is never exercised at the corners.
       az_inject offsets only the main pair, the corner runs carry no mismatch and
       the 2R fault sits in the main amplifier only. With its 2R cut to a quarter
       the nulling amplifier's range is 6.2 mV at tt, 4.8 mV at ff_cold and
       8.3 mV at ss_hot, so 10 mV of its own offset leaves 1.7 to 5.2 mV
       uncorrected and no row is sure to fail. The figures take eta1 from the pair
       device deck of ``study/review2`` (pfet_g5v0d10v5, 160/2 um, 60 uA, gate at
       VDD/2, well at VDD) giving 0.236 at tt, 0.224 at ff_cold and 0.248 at
       ss_hot, with a 20 uA tail and 2R = 2 kOhm. The tail is taken to go as T/R,
       as the planned weak-inversion core should make it (the core is not built
       yet). ``tclsh study/review2/run.tcl`` prints eta1 and the range at each
       corner.
     - +10 mV and -10 mV are injected on the nulling pair's INP-side gates at every
       corner, 150 uV max, by a bench of its own. The nulling pair's source nets
       (null_sa, null_sb) are labelled in the top cell, the bench moves exactly the
       nulling pair's INP-side finger count or exits non-zero, and a self-check
       with CLK held high (phase 2, where the nulling offset reaches OUT) must see
       the injected offset times the gain within 5 %. The 2R fault is planted in
       the nulling amplifier too, as two fault entries, one for each row. The added
       transients, about 12, are counted in the CI time.
     - On the schematic core, ``core_inject_null`` with the rows
       core_null_plus_10mv and core_null_minus_10mv (3.9 to 21.6 uV at the
       corners) and the self-check held in phase 2, and the fault entries
       r2_quarter_null_range, r2_quarter_null_plus and r2_quarter_null_minus,
       caught on figures. The rows on the whole amplifier,
       ``azamp:spec:nulling_pair_plus_10mv`` and
       ``azamp:spec:nulling_pair_minus_10mv``, stay open until it is built
   * - C3
     - medium
     - The primitive limits let each internal amplifier's inherent offset exceed the
       10 mV (3 sigma) that the range is sized for. At the allowed 1 % the folding
       sinks (125 uA) give 1.25 uA, or 3.5 mV at gm_eff = 0.354 mS, and the PMOS
       loads (1 % of 65 uA) give 1.8 mV. With the pair's 2 mV this sums to 4.45 mV
       sigma, or 13.4 mV at 3 sigma, and the layout limits can add 1.2 mV. The
       split-source tail sources add (1 + eta1) R times their mismatch, 0.74 mV
       sigma at 1 % of 60 uA (fresh review), and no primitive row holds them. The
       sink deck of ``study/review2`` (a realistic sink of eight 10/4 um
       nfet_g5v0d10v5 fingers at 125 uA, tt with mismatch, 30 fixed seeds) gives
       0.30 % sigma between two sinks, which brings the sum to 8.8 mV with the pair
       and loads still at their limits. ``tclsh study/review2/run.tcl`` prints both
       figures. The gap lies in the limits, not in the devices. A 3 sigma taken
       from 30 fixed seeds is itself loose: a design whose true 3 sigma is 11 mV
       passes a 10 mV bound on about 27 % of seed sets (chi-squared, 29 degrees
       of freedom, fresh review).
     - ol_main and ol_null print the input-referred offset (auxiliary input held
       at VREF, DC servo). Own rows bound its 3 sigma over 30 samples at 8.3 mV,
       which keeps the true 3 sigma under 10 mV with 90 % confidence. An own row
       holds the folding mirror, the loads and the tail sources at 0.5 % sigma,
       tighter than the locked 1 %, which leaves 8.5 mV plus 1.2 mV of layout.
     - main_offset_3sigma and null_offset_3sigma, met on the schematics at 6.0
       and 6.3 mV (sigma 1.93 and 1.95 mV), and open in ``signoff/pending`` until
       the layouts exist.
       The own rows mirror_budget_sigma, load_budget_sigma and tail_budget_sigma
       hold the folding mirror, the cascode load and the tail mirror at 0.5 %
       sigma (0.32, 0.24 and 0.29 %, see the mirror's design note), and
       load_error_layout and tail_error_layout hold their layout error at 0.2 %
       as mirror_error_layout does the folding mirror's. The pair's share is held
       by the bench ``pair`` (1.09 mV sigma, see the pair's design note)
   * - C4
     - medium
     - Raised by the fresh review. The 14 mV floor and 40 mV ceiling of the
       correction range live only in the sizing script and in the crossings study,
       which runs outside CI. The locked main_range and null_range rows have no
       bound. A nulling range of about 13.7 mV at tt (about 11 uA of tail) would
       give about 10.5 mV at ff_cold. It passes both 10 mV rows and the 3 sigma
       row of C3, yet parts beyond about 3.15 sigma go unnulled at -40 C
       (worked by hand, not simulated).
     - Own rows on ol_main.range_mv and ol_null.range_mv: at least 14 mV at every
       corner, at most 40 mV at every corner and at 150 C.
     - main_range_window, null_range_window, main_range_150c and
       null_range_150c, met on the schematics and open until the layouts exist
   * - C5
     - low
     - Raised by the fresh review. The locked list keeps the main amplifier's 2R
       fault under its own key (faults:r2_quarter), with no room for a sibling, so
       the nulling amplifier's fault stands under azamp. The first names given to
       the C2 rows (null_inject) read like the locked null_plus_10mv, which
       injects on the main pair.
     - The C2 rows are named after the nulling pair, and the key of its fault is
       explained here. The plan's sentence that the primitive rows keep each
       amplifier inside 10 mV no longer holds (C3).
     - This table
   * - C6
     - low
     - Raised by the fresh review. The PMOS switch's low pass limit is worst at
       ss_cold (50 kOhm at 1.59 V) and not at ss_hot (1.32 V), so an input
       common-mode range measured at the three CI corners overstates the low end
       by about 0.27 V.
     - The input common-mode range that S1 allows is also measured at ss_cold
       (through the crossings configuration), and the datasheet prints the worst
       corner.
     - ``azamp:spec:input_range_ss_cold`` (a stretch row with no bench yet, kept
       open by a 'tool:' row because signoff takes no pending row under a stretch
       row), ``views:datasheet``
   * - C7
     - high
     - Raised by the fresh review of the sizing's first cut. The unity-gain
       frequency was taken as gm_eff / C_C, as if the output stage had no limit
       of gain. Into 10 kOhm the driver's gain is only about 5 (4.3 at ss_hot),
       and the reviewer's loop deck read 1.99 MHz at ss_hot and 1.93 MHz at
       sf_hot against the 2 MHz rows, where the script printed 2.29 MHz. Its
       gm_eff check agreed only because both readings held the stage's output
       with an ideal source.
     - The estimate keeps A2/(1 + A2) of gm_eff/C_C and the magnitude of the
       Miller zero and the output pole. The device deck runs the main amplifier
       with its driver, C_C, nulling resistor, CL and RL and reads its open-loop
       gain by AC at every point, now at all six crossings. C_C is 36 units of the
       MiM array, the most whole rows that keep 3 MHz at tt and the follower's
       5 V/us at the corners (C8), and one 2R unit is the nulling resistor.
     - ``sizing/azsize.tcl``: unity-gain frequency at least 3 MHz at tt, 2.2 MHz
       at ss_hot and 2 MHz at every corner and crossing by AC (2.34 MHz at sf_hot
       at least), and the estimate within 0.8 to 1.25 of the AC reading. With
       36 units the sizing note (commit b9709f1) reads 3.92 MHz at tt,
       3.11 MHz at ss_hot and 3.02 MHz at sf_hot the least, estimates within
       0.87 to 0.98 of AC, and 60.0 deg at ss_150c_rlow the least margin.
       ``azamp:*`` (loop_phi1, loop_phi2). ``azamp:spec:main_ugb`` and
       ``main_pm`` hold the main amplifier alone as a follower (``main_loop``
       on the schematic, tree of commit a76bc9e: 3.07 MHz and 80.6 deg at
       ss_hot, 70.7 deg at ff_cold).
   * - C8
     - medium
     - Raised by the same review. The main folding sinks (100 uA) carry less than
       the pair's 120 uA, so the first stage delivers at most 100 uA, and the
       sizing did not estimate slew at all. A follower's 1 V step slews at about
       4.8 V/us at tt in the reviewer's deck, against the 5 V/us stretch row.
     - The sizing deck steps the main amplifier as a follower and prints the
       lesser edge from 20 % to 80 %. More sink current does not fit the load's
       headroom at 1.3 mA, and ``study/slew`` found the first stage's current
       into C_C the limit of both edges, so C_C is cut from 51 to 36 units at
       no added supply current. The sizing's choice of C_C holds the slew with
       the extracted array's wiring counted.
     - ``sizing/azsize.tcl`` prints the stretch row at the corners (6.20 V/us at
       tt, 5.43 V/us at ss_hot, 7.00 V/us at ff_cold, commit b9709f1).
       ``azamp:spec:slew`` in ``signoff/pending``. The stretch row
       ``main_slew`` prints the main amplifier's own follower, 5.45 V/us at
       ss_hot on the schematic and 5.31 V/us on the extracted cell (tree of
       commit a76bc9e). At the crossings ss_cold (4.05 V/us) and ff_cold_rhigh
       (4.43 V/us) stay short, where the row is not held.
   * - C9
     - low
     - Raised by the same review. The load's cascode margin was read with OUT at
       VREF only. With OUT 1 V below VREF the driver carries 100 uA less, its Vsg
       falls and the cascode leaves saturation at the hot points with R low.
       No row is known to fail, because the main gain stayed at 83 dB or more
       there in the reviewer's deck.
     - The sizing deck reads the driver's Vsg at 100 uA less and prints the
       load's margin there, without a bound.
     - ``sizing/azsize.tcl`` (the row "Load margin with OUT 1 V below VREF",
       -0.16 V at 150 C the least), ``azamp:*`` (the output swing benches)
   * - C10
     - low
     - Raised by the same review. The injected charge was read for a fixed held
       swing of 0.375 V, while alpha_m reaches 36 at the hot points, where the
       swing is about 0.45 V.
     - The injection difference is scaled from the deck's swing to 1.25 alpha
       times 10 mV with the larger alpha of the point.
     - ``sizing/azsize.tcl``, ``tests/sizing.test`` (the injection cases)
   * - C11
     - high
     - Raised by the review of the first layouts. The nulling amplifier's
       quarter-2R fault patches the input stage cell, which the main amplifier
       will place too. Once it does, the fault cuts both amplifiers' 2R, and an
       entry could be caught by the other amplifier's rows, so it would no longer
       prove that each amplifier's own rows catch its own fault (C2).
     - The input stage is drawn by ``input::draw`` with its 2R cell as an option.
       Each amplifier's fault patch adds an input stage with a quarter 2R
       (azamp_input_quarter) and switches only its own amplifier's instance to
       it, in layout and netlist alike. azamp_input stays untouched.
     - ``tests/fault_scope.test`` in CI: each patch's netlist differs only under
       its own amplifier (``checks/fault_scope.tcl``), with cases of a shared
       cell that must fail. The six fault entries are caught in
       ``signoff run``.
   * - C12
     - medium
     - Raised by the same review. The design note blamed the wiring of SA, SB, DA
       and DB for the 33 uV that extraction added to the offset. With the wiring
       of one net at a time shorted in the extracted deck at ff_cold, the
       reviewer found VSS worth +47 uV, VDD -10 uV, SA and SB -1.5 uV and DA and
       DB nothing: the sinks' ring was fed at one point on its right side. The
       auxiliary routes, current sources, carry no DC error, so their equal
       lengths guard nothing at DC.
     - The sinks' ring is fed at its four corners, where each output branch has
       one unit on each side, and the load's and the tail's rings on both sides
       from their axes. A feed at the middles of the sides made it worse
       (+67 uV at tt), because the branch with the middle row's ends then sits
       nearest the feeds. The offset that extraction adds fell to 22 to 23 uV.
       With the corner feed the sinks' sources still differ by 13 uV between the
       branches at ff_cold, from the drop along each row's bus in the pattern
       BCC BAB CCB, and VSS is worth +35 uV. In the main amplifier the output
       sink and the driver, whose currents follow the load, each return on a
       track of their own to the point where the supply port is labelled.
     - ``null_offset_layout`` and ``main_offset_layout`` (1 mV) in CI on the
       extracted cells (0.385 mV and 0.064 mV at worst, ff_cold).
   * - C13
     - medium
     - Raised by the same review. The bias diodes keep their W/L but not their
       Vgs: in the reviewer's device deck the sinks' diode (two 0.5/6.4 against
       0.625/4) gives 20 to 52 mV more and the load's (two 0.84/6 against 1.67/6)
       22 to 58 mV less. The main amplifier's folding reference cascode has only
       0.03 V at tt.
     - The nulling amplifier keeps its margins (``core_op`` on commit 2fdafce:
       0.12 V for its folding reference's cascode at tt, 0.18 V for its load
       reference at ss_cold). The diodes are sized to the old Vgs, or a margin
       check is added, before the main amplifier takes them. Sized: two
       0.62/7.9 (ncn) and two 1.58/11.16 (pcp) are within 3.0 and 2.2 mV of the
       old devices at every corner and current (``study/diodes``). With them
       the main amplifier's folding reference cascode keeps 0.029 V at tt and
       0.344 V at ss_cold, the sizing's own margin.
     - ``core_op`` of ``study/crossings`` and ``tclsh study/diodes/run.tcl``, by
       hand. The main amplifier's rows on its extracted cell in CI. The diodes
       matched to the old devices' Vgs were since replaced by the cascode repair
       of C17.
   * - C14
     - low
     - Raised by the same review. Our centroid, dummy and ring checks read one
       array or one ring a cell and cannot judge a block. Today the blocks paint
       only metal and vias, 5, 7 and 9 instances, so every device sits in a
       checked primitive, but nothing holds that.
     - The closing note and the design note say so. A check that a block's own
       paint holds no diffusion, poly or well, and a printed figure of the sink
       sources' difference, are not written.
     - Not built. The locked pending list takes no new row of ours, so this
       row and the closing notes carry it.
   * - C15
     - low
     - Raised by the same review. azamp_null is 11,920 um2 against the plan's
       10,000 um2, and the main amplifier will likely land near 13,000 to
       14,000 um2 against 12,000 um2 (the reviewer's estimate). The blocks already
       include their wiring, 32 % over their primitives' boxes, so the plan's 50 %
       routing share counts it twice. The main amplifier landed at 30,709 um2,
       of which C_C takes 12,879 um2, so 17,830 um2 against the 12,000 um2
       line (design note, the main amplifier's area). The cascode repair of C17
       takes them to 18,054 um2 (nulling) and 43,917 um2 (main, 30,132 um2
       without C_C of 39 units), from ``signoff run signoff/azamp.toml`` on
       commit 900a7c1. The two amplifiers and four hold capacitors then take
       about 126,600 um2 before the bias, clock, switches and top-level wiring.
     - The area budget is restated from the measured blocks when the whole
       amplifier is laid out. The total stays near 0.19 mm2, far from the 0.3 mm2
       row.
     - ``azamp:spec:area`` in ``signoff/pending``
   * - C16
     - medium
     - Raised by the review of the main amplifier's layout. The fault scope check
       reads only the schematic netlists, while the range entries run on the
       extracted amplifiers and the locked az_inject rows will run on the extracted
       azamp. The reviewer added to the main amplifier's quarter-2R patch a change
       that makes azamp_null's layout place azamp_input_quarter too (its Makefile
       rule and ``layout/azamp_null.tcl``). ``checks/fault_scope.tcl`` passed it
       ("24 added, 0 removed, 0 changed, all under XMAIN"), although it cuts the
       nulling amplifier's laid-out 2R as well. A fault entry simulates its row alone without LVS, so
       nothing in CI sees the leak. No entry is caught by the wrong amplifier
       today, because the range entries read their own amplifier's extracted cell
       and the injection entries the schematic core. Once the locked rows move to
       the extracted azamp, the C11 guarantee holds only for the netlist. The check
       also cannot see a patch that changes a bench, a bias current of the benches,
       the configuration beyond its library lists or a ``.param`` outside a subckt.
     - The check also builds each patched amplifier's layout and compares the
       device records of Magic's flattened extraction of both amplifiers before and
       after the patch. Only the faulted amplifier's devices may change. A patch
       that touches files other than cells, layouts, the Makefile and the
       configuration's schematic list fails.
     - Not built. ``tests/fault_scope.test`` keeps the reviewer's case, a layout
       leak into the other amplifier, as the case fault_scope.layout_leak, which
       must fail and today passes, so it stands as a known miss in
       ``tests/misses``. The locked pending list takes no new row of ours, so this
       row carries it.
   * - C17
     - low
     - Raised by the same review. The resized diodes keep the old devices' Vgs,
       but the old cascode bias already left both amplifiers' reference cascodes
       out of saturation at every hot point, and C13 read only tt and ss_cold. In
       this review's ``signoff sim study/crossings/crossings.toml core_op --corner
       CORNER --samples 0`` (schematic core, commit fe3bbef) the main amplifier's
       folding reference cascode has 0.03 V of margin at tt and 0.29 to 0.37 V at
       the cold points, but -0.40 V at ss_hot, -0.46 V at ff_hot_low, -0.58 V at
       ss_hot_rlow and -0.38 V at sf_hot (-0.71 V at ss_hot_rlow and 150 C). The
       nulling amplifier's is at -0.24 to -0.40 V at the same points. The load's
       cascode on the diode side, which is in the signal path, is at -0.08 V at
       ss_hot and -0.23 to -0.24 V at ff_hot_low and ss_hot_rlow in both
       amplifiers. The sizing's margin target omits both devices, so it reads met
       with 0.09 V at least. No row is known to fail. The reference cascode moves both sinks
       together (the output sinks carry 0.4 % more than the reference at ss_hot),
       the diode-side cascode sits on a low-impedance node, and ol_main keeps
       99.6 dB at ss_hot on the extracted cell (design note, figures after
       extraction).
     - The sizing's margin list takes every device of both amplifiers as built,
       at least 0.1 V at every corner and crossing and above 0 V at 150 C. The
       folding sinks are self-biased through resistors of the bias core's kind,
       with the reference's cascode on a gate of its own (mirror_nfold
       ``-split``), and diode_ncn with its ports MCN and NCN is gone. The load has
       fingers of W/L 5 (eight 15/6 um a branch) and diode_pcp is redrawn, and the
       aux tail has 5/2 um fingers. The least margin is now 0.119 V (the load's
       diode side at ff_cold_rhigh) and 0.086 V at 150 C (design note, Cascode
       bias, on commit 900a7c1). Points outside the specification's, and the
       tolerances that the bias block must keep, are D1 to D5.
     - Closed. ``sizing/azsize.tcl`` judges every device's margin at the ten
       points in CI (``make check-sizing``), with cases just inside and past both
       bounds in ``tests/sizing.test``. ``core_op`` of ``study/crossings`` prints
       every device's least margin by hand.
   * - C18
     - low
     - Raised by the same review. The lower end of the window of (21), 0.92 at
       ss_hot_rlow against 1 for the follower, is judged on the unity-gain
       estimate, which reads 0.87 to 0.98 of the sizing's own AC reading. With the
       AC reading it is 0.97 at ss_hot_rlow (4.15 MHz over an output pole of
       4.28 MHz), 0.96 at ss_150c_rlow and 0.95 at ff_hot_low. The bound is a
       two-pole reading that leaves out the nulling resistor's zero, and the phase
       margin holds. In this review's ``signoff sim`` runs on commit fe3bbef,
       ``core_loop2`` on the schematic core reads 61.2 deg at ss_hot_rlow and
       60.2 deg there at 150 C, and ``main_loop`` on the extracted main amplifier
       60.1 deg at ss_hot_rlow and 150 C. The extracted C_C carries the MiM
       array's overcount of about 5 %, which by scaling from the 51-unit and
       36-unit figures is worth about 1.7 deg less margin in silicon than
       extracted. A cut to 33 units would take the lower end to about 1.06 by AC.
     - The sizing judges the lower end with its AC reading of the unity-gain
       frequency, and the sizing note says that the phase margin rows, not this
       bound, hold the follower.
     - Closed. ``sizing/azsize.tcl`` judges the lower end by its AC reading at
       every corner and crossing in CI and prints the follower's phase margin
       beside it (0.94 at ss_hot_rlow at most, with C_C of 39 units, sizing note
       of commit d40ac33). ``core_pm_phi1``, ``core_pm_phi2`` and ``main_pm`` in CI
       at the corners. ``azamp:spec:pm_phi*`` in ``signoff/pending`` for the whole
       amplifier.
   * - G1
     - medium-high
     - From the review of the whole amplifier's plan. CI time: about 28 min of
       today's 35 stays once the schematic core transients retire, 32 thread-min of
       it the "rc" open-loop runs. The whole amplifier's set is about 87
       transients (36 az, 12 injections, 12 psrr and cmrr, 27 fault runs), at 40 s
       29 min on 2 cores and 57 min in all, before 21 more noise-free runs for
       equation (8), an input-range search by transients, the time step that
       trnoise forces and the bias and clock devices: at least 68 min against 60.
     - Every transient of ``.ci/run`` is counted with its thread time. The tran's
       largest step goes to as much as 1 us, the period count toward 4, one
       injection entry per fault beyond the range entry. Equation (8) reads the
       injection benches' logs and adds no transient. The input range is found by
       AC and confirmed by one az run. azamp is extracted with "c".
     - Not built. The whole amplifier's work item and each later closing note
       (transient count, thread time, CI time on 2 cores).
       ``azamp:spec:offset`` and the other whole-amplifier rows in
       ``signoff/pending``
   * - G2
     - medium-high
     - From the same review. With trnoise in the shared az deck the residual read
       -12.10 and -16.28 uV in two runs at tt and settle_periods 6 of 6. psrr and
       cmrr as differences of two noisy runs carry about 1.4 uV, so a true 110 dB
       prints as anything from 97 dB up, or as the log of a negative change.
     - trnoise goes only into az (offset, offset_mc, offset_150c,
       supply_current). The injections, psrr, cmrr, the input range and
       equation (8) use the same deck with the noise amplitude at zero, and
       settling is read from them.
     - Not built. az at tt with and without trnoise in the design note, psrr and
       cmrr twice at tt with identical figures, in the whole amplifier's loop and
       noise work item. ``checks:noise`` and ``azamp:spec:psrr``,
       ``azamp:spec:cmrr`` under ``azamp:*`` in ``signoff/pending``
   * - G3
     - medium-high
     - From the same review. The quarter-2R patches widen their amplifier by
       about 80 um, which moves AP, AN and OUT. Fault entries that build only
       ``azamp_main.mag`` or ``azamp_null.mag`` would route a stale azamp.mag to
       the old ports, and the r2_quarter entries would be caught by open auxiliary
       inputs, or voided, not by the 2R cut.
     - Every fault entry of the whole amplifier builds the top cell, whose
       Makefile rule depends on both amplifiers, and the top places and routes
       from the built cells' boxes and pins. A run with each patch applied checks
       drc, lvs and pex once.
     - Not built. ``signoff run --only drc,lvs,pex`` on a patched copy and the
       fault entries on a freshly drawn azamp, in the whole amplifier's work item.
       ``faults:hold_node_short`` and ``azamp:*`` in ``signoff/pending``
   * - G4
     - medium
     - From the same review. The cascode repair may move a port current while
       the bias block mirrors the bench currents of the time (MCN 12.5 uA, NCN
       9.375 uA, MCP and NCP 10 uA). The benches would follow the new currents
       and show the margins met while the extracted azamp got the old ones, with
       its cascodes at -0.40 V (ss_hot) and -0.71 V (150 C) and no row failing.
     - The repair works by the diodes' geometry where that is enough. Where a
       current must change, ``benches/corebias.spice`` and a table of port
       currents change with it, and the whole amplifier's work item checks that
       azamp_bias delivers those currents at every corner.
     - Closed for the repair. The cascodes became self-biased (see C17), which
       removes MCN, MCP, NCN and NCP. The remaining ports keep their currents,
       and the design note's table (Cascode bias, port currents) gives them at
       every corner and crossing beside the old set, from ``core_op`` of
       ``study/crossings``. The check that azamp_bias delivers them is in the bias
       block's work item, ``azamp:*`` in ``signoff/pending``.
   * - G5
     - medium
     - From the same review. The follower breaks bench code that assumes a gain
       of 10: ``az_periods.spice`` scales the residual by 1e5 and the injection
       self-check divides by 0.1. As a follower the self-check reads 0.100 and
       exits non-zero, voiding every injection row and entry, and az reads ten
       times low, so a sample with a true 1 mV residual would pass.
     - The clocked deck takes the closed-loop gain as one parameter, used for the
       residual's scale and by the self-check. Tests hold the self-check at gain 1
       and 10 in both orders.
     - Not built. ``tests/inject.test`` and ``tests/bench_control.test``, and the
       follower against the recorded -14.51 uV at tt, in the whole amplifier's
       work item. ``azamp:*`` in ``signoff/pending``
   * - D1
     - medium
     - Raised by the review of the cascode repair. diode_pcp is deep in strong
       inversion, so its Vsg rises with temperature while the centre of the
       load's window falls. At points outside the specification's corners and
       crossings the load's diode-side cascode loses its margin: 0.069 V at fs,
       125 C, R low (4.5 V), -0.022 V at fs, 150 C, and 0.023 V at ff_cold at
       150 C, one of the points of offset_150c (``core_op`` with ``--at``, the
       reviewer's runs on commit 5639b8f). No row fails there: ol_null
       92.8 dB, core_az 16.5 uV and the injections under 25 uV at fs, 150 C.
     - The crossings and the sizing's points take fs hot with R low and 150 C at
       ff and fs, and the load's cascode gate is derived so that the load's drain
       follows its own Vdsat plus a constant (about 0.15 V), or the design note
       states that this cascode runs in triode at fs and 150 C with these
       figures.
     - Not built. ``study:crossings`` in ``signoff/pending``. The design note's
       Cascode bias section gives the figures.
   * - D2
     - medium
     - Raised by the same review. The windows tolerate about 4 % of error in ISINK
       or ICP: ISINK or ICP 5 % high takes the least margin to 0.095 V
       (ff_cold_rhigh) and 0.097 V (ff_hot_low), 10 % to 0.072 V, and ICP 20 % high
       to -0.046 V at 150 C. A plain 10/4 um mirror already errs by 2 to 4 % from
       Vds alone.
     - Each port current gets a tolerance against the replica, about 3 % with the
       bias block's 3 sigma mismatch and the resistor gradient, and the bias
       block's bench prints the delivered ratios at every corner and crossing.
     - Not built. The bias block's work item, ``azamp:*`` in ``signoff/pending``.
   * - D3
     - low
     - Raised by the same review. With one aux input at its held voltage below
       VREF and the other at VREF, the main amplifier's aux tail keeps 0.110 V at
       ss_hot_rlow with the held node 0.25 V low and 0.056 V at 0.45 V low (0.022 V
       at 150 C), while the held swing there is about 0.45 V. The range bench
       steers both inputs at once and cannot see it. The one-sided range is still
       25 mV or more.
     - The margins are read with the held node at VREF less alpha times 10 mV,
       the range also with one input at VREF, and the aux tail sized for the held
       node's low end.
     - Not built. The sizing's margin list and ol_main, ol_null. This row
       carries it.
   * - D4
     - low-medium
     - Raised by the same review. The nulling amplifier's offset with no mismatch
       went from 0.362 to 0.715 mV at ff_cold on the schematic (0.739 mV
       extracted, 0.816 mV at fs_cold), against the 1 mV of null_offset_layout,
       which leaves about 0.2 mV to catch a layout error. The reviewer traced much
       of it to the diode-side folding cascode's impact ionisation, whose drain now
       sits higher (225 nA against 111 nA over eight fingers at ff_cold).
     - The layout rows judge extracted less schematic, and the offset budget
       carries the built-in offset of up to 0.82 mV.
     - Not built. ``null_offset_layout`` in CI at the corners holds the whole
       figure. The design note gives both views at the cold points.
   * - D5
     - low
     - Raised by the same review. About 0.5 V/us of the slew at ss_hot comes from
       the sinks' VC node moving under the step. With 20 pF on ISINK the extracted
       main_slew reads 5.17 V/us at ss_hot against 5.44.
     - The bias block must not decouple ISINK, or the compensation rule takes the
       slew with VC held.
     - Not built. The bias block's work item, ``azamp:*`` in ``signoff/pending``.
   * - D6
     - low
     - Raised by the same review. Stale text in the sizing note, a cell comment
       and the design note after the load's bias went back to a diode.
     - Mended.
     - The sizing note and the design note as mended with these rows.
   * - E1
     - medium
     - Raised by an issue report. No document bounded the closed-loop gain beside
       the follower's loop figures, or said that OUT is disturbed at each start of
       phase 2.
     - The design note says both.
     - No bench; the design note.

Rules for built parts
---------------------

Hold switch drive (C1)
~~~~~~~~~~~~~~~~~~~~~~

The hold switch bench prints the lowest voltage that a 20 pF held node reaches
within 10 uV in the shortest phase at 20 kHz, at -40 C and 4.5 V, and the own row
hold_pass_ss_cold holds it below VREF less 1.25 alpha_m times 10 mV (1.875 V).
Because the limit is set by the threshold, a narrower switch does not escape this
row.

Mirror budget (C3)
~~~~~~~~~~~~~~~~~~

The folding mirror, the cascode load and the tail mirror are each held at 0.5 %
sigma over 30 samples and at 0.2 % of layout error, on the error between the two
sides of the signal path.

Rules for parts not built yet
-----------------------------

Nulling amplifier correction (C2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nulling amplifier's own correction is tested as the main amplifier's is, by
+10 mV and -10 mV injected on its INP-side gates at every corner, with the same
safeguards as R5: labelled source nets (null_sa, null_sb), an exact finger count and
a self-check held in phase 2. The quarter-2R fault planted in the nulling amplifier
must be caught by those rows.

Offset budget (C3)
~~~~~~~~~~~~~~~~~~

Each internal amplifier's whole input-referred offset is simulated over 30 fixed
mismatch samples and its 3 sigma must stay within 8.3 mV. Meeting every locked
primitive limit is not enough, because those limits together allow 13.4 mV.

Range window (C4)
~~~~~~~~~~~~~~~~~

The correction range of each internal amplifier is a bounded own row, 14 mV to
40 mV, at every corner and at 150 C.

Input common-mode range (C6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low end of the input common-mode range is measured at ss_cold as well as at
the CI corners.
