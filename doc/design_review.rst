Design review
=============

The auto-zeroed amplifier and its primitives are held against a table of review
findings. Each row gives a case in which the plan as first written would fail a
specification row or hide a failure, the change made to the plan, and the test or
run that covers it. A row is closed only when that test runs in CI. Until then the
row names the part of the library that will carry the test and its entry in
``signoff/pending``. Nothing of the amplifier is built yet. The common-centroid
pair (``lib/ccpair.tcl``), its guard ring, the pair bench ``pair`` and the checks
``checks/centroid.tcl``, ``checks/dummies.tcl`` and ``checks/ring.tcl`` are being
built now.

Rows R1 to R10 and N1 restate the first review of the plan ("Design review of the
plan"), whose figures came from the reviewers' own small decks. Rows C1 to C3 come
from a second review that worked by reading only. We checked each of its cases with
one-off ngspice 45 decks on the kit's models (one device or block at one corner,
one thread, fixed seeds), which are kept outside the repository. A case that the
decks showed wrong stays in the table with the run that showed it and has no
pending entry.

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
     - ``sizing:azsize`` (range procedure and its test), ``azamp:*`` (ol_main and
       ol_null at three corners), ``study:crossings``
   * - R2
     - high
     - A strong-inversion constant-gm core runs at 2.08 times its tt current at ss,
       125 C, R low and 4.5 V, which takes the supply current to about 1.8 mA
       against the 1.5 mA row. The three CI corners pair slow devices with high R
       and never show it.
     - Constant-gm core in weak inversion, so the current goes as T/R. Supply
       current budgeted at 1.3 mA at the crossings.
     - ``sizing:azsize`` (crossing table), ``study:crossings``, ``azamp:*``
       (az.idd_ma)
   * - R3
     - medium-high
     - With the strong-inversion core the range spans 11.6 mV (ff, -40 C, R high)
       to 41 mV (150 C). The quarter-2R fault then still nulls 10 mV when hot.
     - The weak-inversion core of R2. The range window is checked at the crossings
       and at 150 C.
     - ``sizing:azsize``, ``faults:r2_quarter`` at three corners,
       ``study:crossings``
   * - R4
     - medium
     - Equation (13) with our own perturbation on 20 pF gives an optimum alpha_n of
       only 5 to 13. With C_C near 19 pF the gain-of-10 offset bench falls outside the
       stability window of equation (21).
     - alpha_m is set by the window at 25 to 30 (at least 20 C_C / Cm). The sizing
       script prints the optimum of (13) and the offset of (9) beside the chosen
       value.
     - ``sizing:azsize`` (window test), ``azamp:*`` (loop_phi1, loop_phi2 and az
       at gain 10)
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
     - ``azamp:*`` (az_inject self-check), ``faults:r2_quarter``
   * - R6
     - medium
     - The equation (8) check compared magnitudes, so a prediction of the wrong
       sign passed. At the inherent-offset points (8) predicts about 1.5 uV, below
       the solver's floor.
     - Benches also print signed residuals. The check compares signed values at
       points at least ten times above the floor (the two 10 mV injections and one
       larger one), at reltol 1e-6 and without noise.
     - ``checks:eq8`` (its tests feed a wrong-sign and a factor-of-3 prediction
       that must fail)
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
     - ``azamp:*`` (noise at three corners), ``checks:noise`` (one switch against
       4kT Ron), ``cells:holdswitch``, ``views:datasheet``
   * - R9
     - medium
     - At the default gmin the leakage bench reads gmin times V (5 pA at 27 C),
       not the junctions. At gmin 1e-18 the kit's leakage fits neither n_i nor
       n_i squared alone.
     - The leakage bench runs at gmin 1e-18 and prints the gmin share. The sizing
       script fits a n_i + b n_i^2 to the 27 C and 85 C readings, checks 125 C
       within a factor of 2 and takes the droop from the fit.
     - ``cells:holdswitch``, ``primitives:spec:hold_*``, ``sizing:azsize`` (fit
       test)
   * - R10
     - low
     - The MiM hold arrays need 65,000 to 70,000 um2 once capm.2b spacing and the
       dummy ring are counted, more than first budgeted.
     - Area budget raised to about 0.18 mm2 (goal 0.2 mm2), still under the
       0.3 mm2 row.
     - ``azamp:*`` (area row)
   * - N1
     - note
     - In the held-clock benches the held nodes settle near ground through gmin
       (0.03 to 0.33 V). An auxiliary pair is then cut off and the DC point is one
       the clocked circuit never has.
     - The four held nodes (hold_n, ref_n, hold_m, ref_m) are labelled in the top
       cell, and every small-signal bench ties each of them to VREF through
       1 TOhm.
     - ``azamp:*`` (loop_phi1, loop_phi2, psrr, cmrr, noise)
   * - C1
     - none (case wrong)
     - The case held that the PMOS hold switch stops passing near 2.15 V at ss,
       -40 C and 4.5 V, so that Cm would stall short of 1.95 V (VREF of 2.25 V
       less alpha_m times 10 mV). The simulation does not bear this out.
     - None needed. In a one-off deck (ss, -40 C, 4.5 V, four 10/0.5 um
       pfet_g5v0d10v5 fingers, well at VDD, gate at 0 V) the on-resistance is
       0.74 kOhm at 1.95 V and reaches 50 kOhm only at 1.59 V. A 20 pF node driven
       from 2.25 V settles to 1.95 V and to 2.55 V within 10 uV in 0.15 us, and
       one driven toward 1.40 V stalls at 1.48 V. The same switch at ss, 125 C and
       4.5 V reaches 50 kOhm at 1.32 V, so the plan's rough 2 V at ss_hot is
       pessimistic for this size.
     - No pending entry. The one-off switch decks answer it.
   * - C2
     - medium-high
     - The nulling amplifier's own correction is never exercised at the corners.
       az_inject offsets only the main pair, the corner runs carry no mismatch and
       the 2R fault sits in the main amplifier only. With its 2R cut to a quarter
       the nulling amplifier's range is 6.2 mV at tt and 4.8 mV at ff_cold, so
       10 mV of its own offset leaves 3.8 to 5.3 mV uncorrected and no row is sure
       to fail. The figures take eta1 from a one-off deck (pfet_g5v0d10v5,
       160/2 um, 60 uA, gate at VDD/2, well at VDD) giving 0.236 at tt, 0.224 at
       ff_cold and 0.248 at ss_hot, with a 20 uA tail and 2R = 2 kOhm. The tail is
       taken to go as T/R, as the planned weak-inversion core should make it (the
       core is not built yet).
     - +10 mV and -10 mV are injected on the nulling pair's INP-side gates at every
       corner, 150 uV max. The 2R fault is planted in the nulling amplifier too.
     - ``azamp:spec:null_inject_plus_10mv``,
       ``azamp:spec:null_inject_minus_10mv``, ``azamp:faults:r2_quarter_null``
   * - C3
     - medium
     - The primitive limits let each internal amplifier's inherent offset exceed the
       10 mV (3 sigma) that the range is sized for. At the allowed 1 % the folding
       sinks (125 uA) give 1.25 uA, or 3.5 mV at gm_eff = 0.354 mS, and the PMOS
       loads (1 % of 65 uA) give 1.8 mV. With the pair's 2 mV this sums to 4.45 mV
       sigma, or 13.4 mV at 3 sigma, and the layout limits can add 1.2 mV. A
       one-off deck of a realistic sink (eight 10/4 um nfet_g5v0d10v5 fingers at
       125 uA, tt with mismatch, 30 fixed seeds) gives 0.31 % sigma between two
       sinks, which brings the sum to 8.8 mV with the pair and loads still at
       their limits. The gap lies in the limits, not in the devices.
     - A Monte Carlo of each internal amplifier's whole input-referred offset,
       3 sigma at most 10 mV.
     - ``azamp:spec:main_offset_3sigma``, ``azamp:spec:null_offset_3sigma``. The
       pair's share is held by the bench ``pair`` (being built), the mirrors' by
       ``primitives:spec:mirror_*``.

Rules from the second review
----------------------------

These rules apply to parts that are not built yet.

Hold switch drive (C1)
~~~~~~~~~~~~~~~~~~~~~~

No rule is added, because four 10/0.5 um fingers pass the held-node swing of a 10 mV
correction with about 0.35 V to spare at ss, -40 C and 4.5 V. A hold switch smaller
than this must be taken through the same ss_cold check before it is used.

Nulling amplifier correction (C2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nulling amplifier's own correction is tested as the main amplifier's is, by
+10 mV and -10 mV injected on its INP-side gates at every corner. The quarter-2R fault
planted in the nulling amplifier must be caught by those rows.

Offset budget (C3)
~~~~~~~~~~~~~~~~~~

Each internal amplifier's whole input-referred offset is simulated over mismatch and
must stay within 10 mV at 3 sigma. Meeting every primitive limit is not enough,
because the limits together allow 13.4 mV.
