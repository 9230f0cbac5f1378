Auto-zeroed amplifier, signal path
==================================

The signal path of the auto-zeroed amplifier follows Fig. 1 and Fig. 3 of "A High
Temperature Precision Amplifier". The main amplifier amplifies the input all the
time. The nulling amplifier nulls its own offset in phase 1 and the main
amplifier's in phase 2, and each amplifier takes its correction through an
auxiliary input made as in Section III-C of the reference: 2R between the sources
of the PMOS input pair and an NMOS pair whose drain currents are mirrored into the
two source nodes. The path is drawn as hand-written transistor netlists and proven
on its schematics before any of it is laid out. Its sizes are the first cut of the
sizing note, and every matched device, resistor and capacitor is an instance of the
unit that a primitive draws, so that the layouts can match the netlists device for
device.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Primitives used
   * - azamp_input
     - input stage: primary pair, 2R, tail, auxiliary pair with its tail and its
       mirrors into the source nodes
     - ccpair_pin, resarray_2r, mirror_ptail, ccpair_naux, mirror_ntaux, two
       mirror_paux
   * - azamp_null
     - folded-cascode nulling amplifier with its auxiliary input
     - azamp_input, mirror_nfold, mirror_pload, resarray_cas,
       resarray_fold_null, diode_pcp
   * - azamp_main
     - the same input stage, a class-A output stage, Miller compensation with a
       nulling resistor
     - the primitives of azamp_null with resarray_fold_main in place of
       resarray_fold_null, mirror_pdrv, mirror_nout, resarray_rz and
       mimarray_comp
   * - azamp_switch
     - S1 (two switches), S2 (two switches) and the two reference switches
     - six holdsw
   * - azamp_core
     - both amplifiers, the switches, Cn with Crn and Cm with Crm
     - two mimarray_hold

Both amplifiers are built from primitives only, and their layouts place the
same cells as their netlists. The hold capacitors' bottom plates and the guard
rings go to VSS.

Polarity
~~~~~~~~

INP drives side A of each input pair, whose source node is ``main_sa`` or
``null_sa``. In the nulling amplifier the load's diode sits on side A, so OUT
follows INP. In the main amplifier the diode sits on side B and the output driver
inverts, so OUT follows INP there too. In both, the auxiliary input AN mirrors its
current into SA and is inverting toward OUT, and AP is non-inverting. Cn
(``hold_n``) therefore sits on the nulling amplifier's AN and Cm (``hold_m``) on the
main amplifier's AP, so both loops are negative, and Crn and Crm hold VREF on the
other inputs.

Ports of azamp_core
~~~~~~~~~~~~~~~~~~~

The bias currents enter as currents, one port a source of the bench, so that the
bias block can replace each one for one. A current into the port is delivered from
VDD, a current out of it is sunk to VSS. The switch drives are low while their
switches conduct.

.. list-table::
   :header-rows: 1

   * - Port
     - At tt
     - Takes
   * - VDD, VSS
     - 5 V
     - supply, substrate
   * - INP, INN, OUT
     -
     - the amplifier's inputs and output
   * - VREF
     - VDD/2
     - reference of both auxiliary inputs
   * - PHI1N, PHI2N
     - 0 V or VDD
     - drives of the phase 1 switches (S1 to INP, S2 to Cn, Crn to VREF) and the
       phase 2 switches (S1 to INN, S2 to Cm, Crm to VREF)
   * - MTAIL, NTAIL
     - 12.5 uA, 6.25 uA out
     - tail mirror reference, 1:4 to each source node
   * - MSINK, NSINK
     - 25 uA, 18.75 uA in
     - folding mirror reference, 1:4 to each folding node, entering at the
       output cascodes' gates (see Cascode bias)
   * - MCP, NCP
     - 10 uA out
     - the load's cascode bias diode, two 3.9/11.16 um fingers
   * - MAUX, NAUX
     - 5 uA in
     - auxiliary pair tail reference, 1:4
   * - MOUT
     - 35 uA in
     - output sink reference, 1:8

Devices
-------

Currents, transconductances and saturation margins (the magnitude of Vds less
that of Vdsat) are read at tt with the clock held in phase 2, the amplifier as a
follower and the held nodes tied to VREF through 1 GOhm, by the bench ``core_op``
of ``tclsh study/crossings/run.tcl`` on the schematic of commit 900a7c1. The bench
prints its devices but no figure line, so the study takes them from its logs.
Currents and gm are those of all the fingers of the line together, and the
margin that of one finger.

Main amplifier
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current (uA)
     - gm (uS)
     - Margin (V)
   * - input pair, a side
     - pfet
     - 10/2
     - 20
     - 59.5
     - 609
     - 2.98
   * - tail source, a side
     - pfet
     - 6/6
     - 8
     - 49.7
     - 149
     - 0.53
   * - tail reference
     - pfet
     - 6/6
     - 2
     - 12.5
     - 37.5
     - 1.11
   * - auxiliary pair, a side
     - nfet
     - 0.5/4
     - 4
     - 9.9
     - 29.2
     - 2.36
   * - auxiliary tail
     - nfet
     - 5/2
     - 8
     - 20
     - 242
     - 0.67
   * - auxiliary tail reference
     - nfet
     - 5/2
     - 2
     - 5
     - 60.6
     - 0.80
   * - auxiliary mirror diode, a side
     - pfet
     - 2.5/2
     - 4
     - 9.84
     - 56.5
     - 1.02
   * - auxiliary mirror output, a side
     - pfet
     - 2.5/2
     - 4
     - 9.74
     - 56
     - 0.76
   * - folding sink, a side
     - nfet
     - 10/4
     - 8
     - 102
     - 609
     - 0.54
   * - folding cascode, a side
     - nfet
     - 10/4
     - 8
     - 42.7
     - 407
     - 2.18
   * - folding reference
     - nfet
     - 10/4
     - 2
     - 25
     - 147
     - 0.15
   * - folding reference cascode
     - nfet
     - 10/4
     - 2
     - 25
     - 154
     - 0.42
   * - load, output side
     - pfet
     - 15/6
     - 8
     - 42.7
     - 234
     - 0.18
   * - load cascode, output side
     - pfet
     - 15/6
     - 8
     - 42.7
     - 232
     - 1.03
   * - load, diode side
     - pfet
     - 15/6
     - 8
     - 42.7
     - 234
     - 0.18
   * - load cascode, diode side
     - pfet
     - 15/6
     - 8
     - 42.7
     - 232
     - 0.56
   * - load cascode bias diode
     - pfet
     - 3.9/11.16
     - 2
     - 10
     - 18.5
     - 1.20
   * - output driver
     - pfet
     - 10/1
     - 2
     - 283
     - 585
     - 1.87
   * - output sink
     - nfet
     - 5/2
     - 16
     - 283
     - 1.41e+03
     - 2.22
   * - output sink reference
     - nfet
     - 5/2
     - 2
     - 35
     - 175
     - 0.88

The input stage is ``azamp_input``, the folding sinks and their cascodes
``mirror_nfold`` and the load ``mirror_pload``, as in the nulling amplifier. The
sinks' cascode gates are biased by ``resarray_cas`` and ``resarray_fold_main``,
the load's by ``diode_pcp`` (see Cascode bias). The output driver is ``mirror_pdrv`` and the output sink
``mirror_nout``, whose 10/2 um units are each two 5/2 um fingers.

C_C is ``mimarray_comp``, 39 units (12.19 pF of units, see the MiM array's note,
doc/mimarray.rst), with its bottom plate on OUT. The
nulling resistor is ``resarray_rz``, one unit of 2R (2.85/33.8 um, about 4 kOhm),
between the first stage's output and C_C's top plate.

Nulling amplifier
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current (uA)
     - gm (uS)
     - Margin (V)
   * - input pair, a side
     - pfet
     - 10/2
     - 20
     - 34.7
     - 429
     - 3.12
   * - tail source, a side
     - pfet
     - 6/6
     - 8
     - 24.9
     - 110
     - 0.72
   * - tail reference
     - pfet
     - 6/6
     - 2
     - 6.25
     - 27.7
     - 1.07
   * - auxiliary pair, a side
     - nfet
     - 0.5/4
     - 4
     - 9.98
     - 29.3
     - 2.36
   * - auxiliary tail
     - nfet
     - 5/2
     - 8
     - 20
     - 242
     - 0.67
   * - auxiliary tail reference
     - nfet
     - 5/2
     - 2
     - 5
     - 60.6
     - 0.80
   * - auxiliary mirror diode, a side
     - pfet
     - 2.5/2
     - 4
     - 9.92
     - 56.7
     - 1.02
   * - auxiliary mirror output, a side
     - pfet
     - 2.5/2
     - 4
     - 9.83
     - 56.3
     - 0.80
   * - folding sink, a side
     - nfet
     - 10/4
     - 8
     - 76.4
     - 524
     - 0.44
   * - folding cascode, a side
     - nfet
     - 10/4
     - 8
     - 41.7
     - 400
     - 2.79
   * - folding reference
     - nfet
     - 10/4
     - 2
     - 18.8
     - 127
     - 0.15
   * - folding reference cascode
     - nfet
     - 10/4
     - 2
     - 18.8
     - 133
     - 0.44
   * - load, output side
     - pfet
     - 15/6
     - 8
     - 41.7
     - 232
     - 0.19
   * - load cascode, output side
     - pfet
     - 15/6
     - 8
     - 41.7
     - 230
     - 1.69
   * - load, diode side
     - pfet
     - 15/6
     - 8
     - 41.7
     - 232
     - 0.18
   * - load cascode, diode side
     - pfet
     - 15/6
     - 8
     - 41.7
     - 229
     - 0.56
   * - load cascode bias diode
     - pfet
     - 3.9/11.16
     - 2
     - 10
     - 18.5
     - 1.20

The nulling amplifier's folding reference takes ``resarray_fold_null``, seven
units of 2R, because its reference current is 18.75 uA against the main
amplifier's 25 uA.

Switches and capacitors
~~~~~~~~~~~~~~~~~~~~~~~

Each switch is ``holdsw``, two 2/0.5 um pfet_g5v0d10v5 fingers around one minimum
held diffusion, with its well on VDD. The held diffusion faces the hold or reference
capacitor (S2 and the reference switches) or the nulling amplifier's INN (S1). Each
hold capacitor is one side of ``mimarray_hold``, 64 units (20.0 pF at tt).

Cascode bias
------------

The folding sinks bias their cascodes from their own reference current through
resistors of the bias core's kind (res_high_po, 2.85 um wide, the unit of 2R), and
the load's cascodes take their gate from a diode.

- The sinks' reference current (ISINK, 25 uA in the main amplifier and 18.75 uA in
  the nulling amplifier at tt) enters at the output cascodes' gates (VC of
  mirror_nfold). It flows through RCAS (resarray_cas, four 4 kOhm units) to the
  reference's own cascode gate (VCR, net SC), and through RFOLD
  (resarray_fold_main, six 2.85/31.5 um units, or resarray_fold_null, seven
  2.85/33.8 um units) to the mirror gates (IN, net SG).
- The load's cascode gates (VC of mirror_pload) sit on ``diode_pcp``, two
  3.9/11.16 um pfet fingers fed 10 uA by ICP. The load's mirror devices are eight
  15/6 um fingers a branch, a W/L of 5, twice that of the old 10/6 um fingers a
  branch of four.

The reference's drain sits I RFOLD above the mirror gates less the amount by
which its cascode's Vgs exceeds theirs (0.41 V against an I RFOLD of 0.56 V in
the main amplifier at tt), and the sinks' drains about I RCAS higher. The core's current goes as T/R and the resistors as R, so each drop
is proportional to absolute temperature and free of the resistor corner, as the
drain voltage that keeps a device in saturation roughly is. The reference's
cascode takes a gate of its own because its window is the narrow one: the
reference is diode-connected through its cascode, so its drain must stay above
its Vdsat and below Vgs less the cascode's Vdsat, about 0.32 V wide at sf_hot. The
sinks' outputs do not share that window, and the higher gate keeps their drains
0.3 V further into saturation, which is worth 4 to 6 dB of open-loop gain. The
load keeps one cascode gate for both sides, because the diode side is one of the
signal's two sides and both must keep equal drain voltages.

The ports MCN and NCN and the diode diode_ncn are gone (design review C17), and
diode_pcp is redrawn. The old diodes, 0.62/7.9 um and 1.58/11.16 um fingers in
strong inversion, gave cascode gates that moved with temperature far faster than
the windows. The main amplifier's folding cascode gate ran from 1.78 V at
ff_cold_rhigh to 2.87 V at ss_hot_rlow, so the reference's cascode fell to
-0.58 V of margin there and -0.71 V at 150 C, and the load's diode-side cascode to
-0.23 V.

Attempts
~~~~~~~~

Each attempt was read with ``core_op`` at the nine points of the corners and
crossings and at 150 C, and with ``signoff sim --schematic`` of ol_null, ol_main,
main_loop and main_slew, on working copies of commits 247ee84 to bab1bb0 with the
change in place. The copies were not kept.

- **The diodes' geometry alone.** With the load's 10/6 um fingers no diode works:
  at ff_hot_low the load's reference and its cascode together have 0.09 V of
  margin, so no gate voltage gives both 0.1 V. For the sinks, diodes of the same
  current density at L = 4, 8 and 12 um (0.83/4, 1.7/8 and 2.5/12 um, two fingers)
  reached a least margin of 0.075 V, the reference at ff_cold_rhigh against its
  cascode at ff_hot_low. A diode stacked on a device with its gate on the diode did
  no better (0.090 V). A strong-inversion diode's Vgs tracks the cascode's Vgs with
  twice its temperature slope.
- **Self-biased sinks with one gate for all their cascodes.** The least margin was
  0.121 V, but the sinks' drains came down from about 0.9 V to 0.5 V, and ol_null
  fell to 88.4 dB at tt and 82.5 dB at ff_cold. The sizing's offset of (9) read
  57.6 uV at ss_hot_rlow against its 50 uV target.
- **The reference's cascode on its own tap, and a self-biased load.** A resistor
  of four units from the load's mirror gates to the diode-side folding node
  tracked best (0.138 V least margin on the load), and ol_null came back to
  94.1 dB at tt. The load's W/L must be 5 for its window. With 25/5 um fingers the
  extracted sigma was 0.505 % against load_budget_sigma's 0.5 %, because the
  fingers sit in moderate inversion at the amplifier's 42.5 uA, so the load took
  eight 15/6 um fingers a branch (0.358 % extracted). A 30 um finger would break
  LU.3. The self-biased load puts all sixteen cascode gates on the folding node,
  and the main amplifier's phase margin fell to 52.6 deg at ss_hot_rlow (60.1 deg
  with the diode-biased load before). Its slew at ss_hot, 5.28 V/us, fell short
  of the 5.3 V/us that the sizing's compensation rule needs for 36 units with
  the extracted wiring.
- **Adopted: the load's cascodes on a diode again.** With the W/L of 5 the diode
  fits the window: the least margin is 0.119 V (the load's diode side at
  ff_cold_rhigh). The phase margin is 60.5 deg at ss_hot_rlow with 36 units, and
  the follower slews 5.95 V/us at ss_hot, so the compensation rule now gives 39
  units, three rows of 13. With them the phase margin is 63.4 deg at ss_hot_rlow
  and the unity-gain frequency 3.66 MHz at tt (``signoff sim --schematic`` on
  commit d40ac33).

The aux tail mirror_ntaux went from 2.5/4 to 5/2 um fingers, the same gate area,
because its drain (VREF less the aux pair's Vgs) kept only 0.04 V of margin at
ss_hot_rlow and -0.004 V at 150 C. Its mismatch moves only the correction range.

Margins over the range
~~~~~~~~~~~~~~~~~~~~~~

The least margin of each device class over tt, ss_hot, ff_cold and the six
crossings, and at 150 C (ss, 4.5 V, R and C low), from ``tclsh
study/crossings/run.tcl`` on the schematic of commit 900a7c1. The held nodes are
tied to VREF through 1 GOhm. ``sizing/azsize.tcl`` holds the same list to
0.1 V up to 125 C and 0 V at 150 C in CI.

.. list-table::
   :header-rows: 1

   * - Device class
     - Main, least (V) and where
     - Main at 150 C (V)
     - Nulling, least (V) and where
     - Nulling at 150 C (V)
   * - input pair
     - 2.25, ff_hot_low
     - 2.21
     - 2.43, ff_hot_low
     - 2.40
   * - tail source
     - 0.14, ss_hot_rlow
     - 0.13
     - 0.42, ss_hot_rlow
     - 0.42
   * - tail reference
     - 0.93, ff_hot_low
     - 0.99
     - 0.88, ff_hot_low
     - 0.93
   * - auxiliary pair
     - 1.90, sf_hot
     - 1.97
     - 1.91, sf_hot
     - 1.97
   * - auxiliary tail
     - 0.19, ss_hot_rlow
     - 0.15
     - 0.19, ss_hot_rlow
     - 0.15
   * - auxiliary tail reference
     - 0.61, sf_hot
     - 0.68
     - 0.61, sf_hot
     - 0.68
   * - auxiliary mirror diodes
     - 0.81, ff_hot_low
     - 0.85
     - 0.81, ff_hot_low
     - 0.85
   * - auxiliary mirror outputs
     - 0.48, ss_hot_rlow
     - 0.49
     - 0.54, ss_hot_rlow
     - 0.54
   * - folding sinks
     - 0.43, fs_cold
     - 0.71
     - 0.35, fs_cold
     - 0.56
   * - folding cascodes
     - 1.06, ss_hot_rlow
     - 0.93
     - 1.10, ff_hot_low
     - 1.03
   * - folding reference
     - 0.12, fs_cold
     - 0.14
     - 0.12, fs_cold
     - 0.15
   * - folding reference cascode
     - 0.13, sf_hot
     - 0.16
     - 0.15, sf_hot
     - 0.19
   * - load, output side
     - 0.12, ff_cold_rhigh
     - 0.34
     - 0.13, ff_cold_rhigh
     - 0.34
   * - load cascode, output side
     - 0.83, ff_hot_low
     - 0.88
     - 1.07, ss_hot_rlow
     - 0.99
   * - load, diode side
     - 0.12, ff_cold_rhigh
     - 0.33
     - 0.12, ff_cold_rhigh
     - 0.34
   * - load cascode, diode side
     - 0.14, ff_hot_low
     - 0.09
     - 0.13, ff_hot_low
     - 0.09
   * - load cascode bias diode
     - 1.05, ff_hot_low
     - 1.13
     - 1.05, ff_hot_low
     - 1.13
   * - output driver
     - 1.32, ss_hot_rlow
     - 1.26
     - 
     - 
   * - output sink
     - 1.82, ss_hot_rlow
     - 1.78
     - 
     - 
   * - output sink reference
     - 0.72, sf_hot
     - 0.81
     - 
     - 

Figures after the repair
~~~~~~~~~~~~~~~~~~~~~~~~

Before is the extracted amplifiers of commit 17d5a3e (C_C of 36 units, the old
diodes) from ``signoff run signoff/azamp.toml`` there, with the nulling
amplifier's figures of commit 2fdafce and idd_ma on the schematic core of 2fdafce.
After is ``signoff run signoff/azamp.toml`` on commit 900a7c1 (SIGNOFF OPEN, every
open item on ``signoff/pending``, every own row met), extracted with "rc", and
idd_ma on the schematic core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - ss_hot, before / after
     - ff_cold, before / after
   * - main_gain (dB)
     - 103.60 / 100.80
     - 99.60 / 102.44
     - 83.59 / 82.56
   * - null_gain (dB)
     - 94.95 / 93.38
     - 89.14 / 90.04
     - 89.40 / 88.39
   * - main_range (mV)
     - 24.63 / 24.58
     - 32.03 / 32.07
     - 19.69 / 19.63
   * - null_range (mV)
     - 24.64 / 24.59
     - 31.97 / 32.00
     - 19.72 / 19.66
   * - main_offset_layout (mV)
     - 0.012 / 0.041
     - 0.016 / 0.008
     - 0.064 / 0.279
   * - null_offset_layout (mV)
     - 0.065 / 0.161
     - 0.072 / 0.054
     - 0.385 / 0.739
   * - main_ugb (MHz)
     - 3.64 / 3.42
     - 2.89 / 2.76
     - 4.71 / 4.44
   * - main_pm (deg)
     - 75.5 / 75.2
     - 79.4 / 80.2
     - 69.5 / 68.7
   * - main_slew (V/us)
     - 6.04 / 5.87
     - 5.31 / 5.44
     - 6.70 / 6.39
   * - core_az idd_ma, schematic
     - 0.822 / 0.807
     - 0.878 / 0.860
     - 0.802 / 0.788

- The supply falls by the two removed ports, 12.5 and 9.375 uA at tt, and
  little else.
- The ranges hold within 0.3 %. At 150 C they read 33.9 to 35.0 mV (main) and
  33.9 to 35.0 mV (nulling), under 40 mV.
- The 30-sample 3 sigma at tt is 4.24 mV (main) and 4.71 mV (nulling), against
  8.3 mV.
- The drawn offset grows at ff_cold, where the nulling amplifier reads 0.739 mV
  against the 1 mV row. The schematic reads 0.715 mV there (``signoff sim
  signoff/azamp.toml ol_null --corner ff_cold --schematic`` on commit a317604), so
  it belongs to the circuit, not the wiring (0.361 mV on the schematic of commit
  b7510f9, before the repair). On the schematic it reaches 0.793 mV at fs_cold
  and 0.785 mV at ff_cold_rhigh, crossings that CI does not run. A probe with
  RCAS of six units in place of four, which lifts the sinks' drains by another
  0.2 V, read 0.568 mV at ff_cold, 0.633 mV at fs_cold and 0.628 mV at
  ff_cold_rhigh, with 2 dB more gain and no margin under 0.117 V, so the sinks'
  output resistance carries much of it. The probe was a working copy of commit
  a317604 and is not adopted here.
- The slew at ss_hot rises, because C_C has 39 units where it had 36 and the
  load is larger. The crossings stay short of 5 V/us on the schematic, 4.25 at
  ss_cold and 4.52 at ff_cold_rhigh (``signoff sim --schematic`` on commit
  d40ac33).

At ss_hot_rlow, on the extracted cells (``signoff sim
study/crossings/crossings.toml BENCH --corner ss_hot_rlow --samples 0`` on commit
a317604), and at 150 C there (``--at temp=150``):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_rlow
     - ss_hot_rlow, 150 C
   * - main_gain (dB)
     - 100.51
     - 98.43
   * - null_gain (dB)
     - 88.80
     - 87.60
   * - main_range, null_range (mV)
     - 31.70, 31.68
     - 33.55, 33.57
   * - main_ugb (MHz), main_pm (deg)
     - 3.69, 62.2
     - 3.58, 61.9

Limits of the scheme
~~~~~~~~~~~~~~~~~~~~

The margins above are held at the specification's corners and crossings and its
150 C point, with ideal port currents and the held nodes at VREF. The review of
the repair (design review D1 to D5) found where they run out:

- The load's diode-side cascode keeps 0.069 V at fs, 125 C, R low and goes
  0.022 V into triode at fs, 150 C, because diode_pcp's Vsg rises with
  temperature. No row fails there.
- The windows take about 4 % of error in ISINK or ICP, so the bias block must
  deliver each within about 3 % at every corner, its own mismatch included.
- The aux tail's margin falls under 0.1 V once a held node sits 0.28 V under
  VREF at ss_hot_rlow.
- About 0.5 V/us of the slew at ss_hot comes from the sinks' VC node moving
  under the step, so the bias block must not decouple ISINK.

Port currents
~~~~~~~~~~~~~

Every remaining port keeps the current it had, so the bias block delivers the
currents with which both amplifiers were proven (``benches/corebias.spice``). The
table gives them in uA at every point as the benches' replica of the core scales
them (node s, read by ``core_op`` of the same run), beside the two ports that
are gone. A current into the port is delivered from VDD, out of it sunk to VSS.

.. list-table::
   :header-rows: 1

   * - Port
     - Now
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot_low
     - ss_hot_rlow
     - ff_cold_rhigh
     - sf_hot
     - fs_cold
     - 150 C
   * - MTAIL (out)
     - kept
     - 12.50
     - 13.35
     - 12.17
     - 8.82
     - 17.73
     - 17.69
     - 9.20
     - 13.37
     - 12.14
     - 18.41
   * - MSINK (in)
     - kept
     - 25.00
     - 26.69
     - 24.34
     - 17.64
     - 35.46
     - 35.39
     - 18.40
     - 26.75
     - 24.28
     - 36.82
   * - MCP (out)
     - kept
     - 10.00
     - 10.68
     - 9.74
     - 7.06
     - 14.18
     - 14.15
     - 7.36
     - 10.70
     - 9.71
     - 14.73
   * - MAUX (in)
     - kept
     - 5.00
     - 5.34
     - 4.87
     - 3.53
     - 7.09
     - 7.08
     - 3.68
     - 5.35
     - 4.86
     - 7.36
   * - MOUT (in)
     - kept
     - 35.00
     - 37.37
     - 34.08
     - 24.70
     - 49.64
     - 49.54
     - 25.76
     - 37.45
     - 33.99
     - 51.55
   * - NTAIL (out)
     - kept
     - 6.25
     - 6.67
     - 6.08
     - 4.41
     - 8.86
     - 8.85
     - 4.60
     - 6.69
     - 6.07
     - 9.21
   * - NSINK (in)
     - kept
     - 18.75
     - 20.02
     - 18.25
     - 13.23
     - 26.59
     - 26.54
     - 13.80
     - 20.06
     - 18.21
     - 27.62
   * - NCP (out)
     - kept
     - 10.00
     - 10.68
     - 9.74
     - 7.06
     - 14.18
     - 14.15
     - 7.36
     - 10.70
     - 9.71
     - 14.73
   * - NAUX (in)
     - kept
     - 5.00
     - 5.34
     - 4.87
     - 3.53
     - 7.09
     - 7.08
     - 3.68
     - 5.35
     - 4.86
     - 7.36
   * - MCN (in)
     - removed
     - 12.50
     - 13.35
     - 12.17
     - 8.82
     - 17.73
     - 17.69
     - 9.20
     - 13.37
     - 12.14
     - 18.41
   * - NCN (in)
     - removed
     - 9.38
     - 10.01
     - 9.13
     - 6.62
     - 13.30
     - 13.27
     - 6.90
     - 10.03
     - 9.10
     - 13.81
   * - all ports
     - kept
     - 127.5
     - 136.1
     - 124.1
     - 90.0
     - 180.8
     - 180.5
     - 93.8
     - 136.4
     - 123.8
     - 187.8
   * - all ports
     - removed
     - 21.9
     - 23.4
     - 21.3
     - 15.4
     - 31.0
     - 31.0
     - 16.1
     - 23.4
     - 21.2
     - 32.2

The two removed ports took 21.9 uA at tt, which the supply of the whole
amplifier no longer carries.

Benches
-------

The configuration ``signoff/azamp.toml`` gives azamp_input, azamp_null and
azamp_main their layouts, so ol_null, ol_main, main_loop and main_slew run on the
extracted amplifiers. The switches and the core have no layout, so their rows are
held on the schematic (the item ROW/schematic) and each row stays open in
``signoff/pending`` until the layouts exist. The core benches keep the schematic
amplifiers, because a cell with no layout is simulated on its schematic hierarchy. All benches run at reltol 1e-5.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Set-up
     - Figures
   * - ol_null, ol_main
     - azamp_null, azamp_main
     - follower at DC through 1e9 H, AC at 1 Hz, auxiliary inputs at VREF, then
       steered 1.5 V each way; ol_main with CL 20 pF and RL 10 kOhm to VDD/2
     - gain_db, aux_db, offset_mv and its magnitude offset_abs_mv, range_mv (the
       lesser of the two steered shifts)
   * - core_az
     - azamp_core
     - gain of 10 (90 kOhm, 10 kOhm to VREF), CL and RL, input at VDD/2, clock at
       10 kHz with 200 ns between phases, six periods
     - offset_uv and signed_uv (mean of (OUT - VDD/2)/10 over the last four periods),
       idd_ma, settle_periods
   * - core_inject_main, core_inject_null
     - azamp_core
     - the command ``benches/inject.tcl``: core_az with +10 mV and -10 mV on the
       pair's INP-side gates
     - main_plus_uv, main_minus_uv, null_plus_uv, null_minus_uv, their signed
       values, the self-check ratios
   * - core_loop1, core_loop2
     - azamp_core
     - follower into CL and RL, clock held in phase 1 or 2, loop gain by a voltage
       probe at INN
     - ugb_mhz, pm_deg
   * - main_loop
     - azamp_main
     - follower into CL and RL, AP and AN tied to VREF through 1 TOhm, loop gain
       by the same probe
     - ugb_mhz, pm_deg
   * - main_slew
     - azamp_main
     - follower into CL and RL, INP stepped by 1 V about VREF and back
     - rise_vus, fall_vus, slew_vus (the lesser edge)

Every bias current of the benches is an ideal source scaled by a replica of the
sizing deck's weak-inversion core (node s, 1 at tt), so that the currents follow
T/R at each corner as the bias block's will. The replica runs from a copy of the
supply, and idd_ma is the current of the signal path with its bias currents, not of
the bias block.

The clocked benches start in phase 1, so that the operating point at t = 0 is the
nulling amplifier nulling itself, with Cm and Crm set to VREF by ``.ic``. The
residual then settles in one period at every corner and sample, and six periods
leave one period of margin before the four that are averaged.

The held-clock benches (the loops and the injection self-checks) tie each held node
to VREF through 1 TOhm (design review N1) and run at gmin 1e-18. At the default
gmin the kit's junction gmin of each switch device pulls the held nodes toward its
well: in a trial at tt all four sat at 4.17 V, the 2:1 divider of two switch devices'
gmin against the 1 TOhm tie, which lifts both auxiliary pairs' common mode by
1.67 V. At gmin 1e-18 the undriven held nodes sit within 5 uV of VREF at tt and
ff_cold. At ss_hot they sit 0.34 V above it, because the switches' junction
leakage (0.34 pA at 125 C) flows through the 1 TOhm ties. Both nodes of a pair move
alike, so the auxiliary pair sees common mode only, and the loop rows are met there,
but the tie no longer sets the held-clock operating point when hot. At 150 C the
same leakage is 2.4 pA, so a held-clock bench at 150 C would need a tie below
about 1 GOhm.

Injection
~~~~~~~~~

``benches/inject.tcl`` reads the netlist that signoff gives the command. A
schematic netlist is flattened, with an inner net named after its instance path
(x1/n becomes X1_n), as Magic's extraction names it, and an extracted one is
already flat. A finger is moved when it is a MOS whose gate is on INP or INP__* and
one of whose diffusions is on ``main_sa`` or ``main_sa__*`` (``null_sa`` for the
nulling pair). The diffusions are matched in either order, because Magic writes
source and drain in either order. The bench stops with an error unless exactly 20
fingers moved. Before its transients it holds the clock in phase 1 (main pair) or
phase 2 (nulling pair) and checks that OUT moves by 10 times the injected offset
within 5 %. ``tests/inject.test`` holds the flattening, the choice on a nested
netlist, on a flat one with split nets and on Magic's own extraction of
``ccpair_pin``, and the self-check just inside and just past 0.95 and 1.05.

Figures at the corners
----------------------

The figures of this section and of the sections below, but for the floorplans
and areas of the layout sections, predate the cascode repair. Those of the
repaired amplifiers are under Cascode bias.

From ``signoff run signoff/azamp.toml`` on commit 2fdafce (SIGNOFF OPEN). The
nulling amplifier's open-loop figures are of its extracted layout, every other
figure is met on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - main gain_db / aux_db
     - 103.6 / 74.6
     - 99.8 / 70.0
     - 83.7 / 55.2
     - no bound
   * - nulling gain_db / aux_db (extracted)
     - 95.0 / 65.9
     - 89.1 / 59.4
     - 89.4 / 60.8
     - 80 dB (stretch)
   * - alpha_m, alpha_n (from the gains)
     - 28.1, 28.2
     - 30.6, 30.5
     - 26.4, 26.9
     -
   * - main range_mv
     - 24.46
     - 31.67
     - 19.76
     - 14 to 40
   * - nulling range_mv (extracted)
     - 24.64
     - 31.97
     - 19.72
     - 14 to 40
   * - nulling offset_mv (extracted, no mismatch)
     - 0.065
     - 0.072
     - 0.385
     - 1 mV max
   * - core_az offset_uv (signed)
     - 14.68 (-14.68)
     - 12.76 (-12.76)
     - 14.76 (-14.76)
     - 150 max
   * - main pair +10 mV, -10 mV (signed, uV)
     - -10.82, -19.32
     - -1.55, -22.84
     - -9.17, -28.03
     - 150 max
   * - nulling pair +10 mV, -10 mV (signed, uV)
     - -11.80, -16.47
     - -4.57, -22.04
     - -2.11, -18.23
     - 150 max
   * - UGB phase 1, phase 2 (MHz)
     - 3.04, 3.00
     - 2.40, 2.36
     - 4.01, 3.95
     - 2 min
   * - phase margin phase 1, phase 2 (deg)
     - 88.0, 86.8
     - 91.9, 90.8
     - 82.4, 81.2
     - 45 min
   * - idd_ma
     - 0.822
     - 0.878
     - 0.802
     - no bound
   * - settle_periods
     - 1
     - 1
     - 1
     - no bound

The range at 150 C is 33.6 to 34.6 mV for the main amplifier's schematic and 33.9
to 35.1 mV for the extracted nulling amplifier, under 40 mV. Every injection
self-check read 0.998 to 1.000 at the corners. The core figures moved by less than
1 uV from those of commit c3f7ed9, before the auxiliary devices and bias diodes
became primitives.

The loop figures are for the follower, and no row holds the loop at another gain.
The amplifier is to be used only at non-inverting closed-loop gains (1/beta)
inside the window of equation (21) of "A High Temperature Precision Amplifier"
(Section III-C), the range in which that paper finds the amplifier stable. The
sizing note (run of commit e01f8ba) gives the window at every point. Its upper
end is 45.9 at tt, 43.3 at ff_cold and, the least, 37.1 at ff_cold_rhigh.

The residual of about -14 uV with no injection holds at every corner and is a
third of the 50 uV design target. Its cause has not been separated by a run. The
likely one is the switches: S2 opens onto the nulling amplifier's output, a
high-impedance node, while the reference switch beside it opens onto VREF, so the
two split their channel charge differently and leave a difference on Cn and Cm.

OUT is disturbed at the start of every phase 2, because the nulling amplifier's
output runs toward VSS while its inverting input floats between the phases, and S2
then shares it onto Cm. The residual figures are means over whole clock periods,
and a reading must average over whole periods too.

Mismatch
~~~~~~~~

Over the 30 samples of the same run at tt:

- ol_main offset_mv has a mean of 0.21 mV and a sigma of 1.93 mV, so the mean
  plus 3 sigma that main_offset_3sigma judges is 6.0 mV against 8.3 mV;
- ol_null offset_mv, on the extracted nulling amplifier, has a mean of 0.09 mV
  and a sigma of 1.61 mV, 4.9 mV against the 8.3 mV of null_offset_3sigma;
- core_az offset_uv lies between 13.3 and 16.6 uV (mean 14.7 uV, sigma 0.76 uV),
  every sample negative and settled in one period.

The nulling amplifier's 3 sigma was 6.3 mV on commit c3f7ed9. Thirty samples
estimate sigma only to about 13 %, and the samples' random draws follow the
netlist's device order, which the new primitives changed. ``signoff sim
signoff/azamp.toml ol_null --corner tt --samples 300`` gives the better figure:
a sigma of 1.61 mV on the schematic of commit 1ea6df0, 1.52 mV on the schematic of
commit 65cc05d (``--schematic``) and 1.70 mV on its extracted layout, before the
supply feeds of design review C12. The last two
differ by 12 %, about twice the spread of either estimate. The cause has not been
separated by a run.

Faults
~~~~~~

2R cut to a quarter in either amplifier is caught by its range window and by its
own pair's two injection rows, each entry on a figure. Each amplifier's patch
(``tests/faults/r2_quarter.patch`` for the main amplifier, whose entries carry the
locked key, and ``tests/faults/r2_quarter_null.patch``) changes the layout and the
netlist alike. It adds a 2R array of sixteen units a side and an input stage of
the amplifier's own, azamp_input_quarter, drawn by ``input::draw`` with that array,
and that amplifier alone places it in place of azamp_input. LVS still matches, so
only the figures can catch it. The fault's build remakes the amplifier's layout
(``make build/layout/azamp_main.mag`` or ``azamp_null.mag``), and signoff extracts
it again. The main amplifier's layout leaves its output column right of the wider
input stage, so that the faulted cell is clean in DRC and LVS too (checked by
``signoff run --only drc,lvs,pex`` on a patched copy of commit ae48a7b). The
earlier netlist-only patches tested nothing that these do not, and were replaced.

azamp_input itself is left as it is, because both amplifiers place it, and a
patch of it would cut both amplifiers' 2R (design review C11).
``tests/fault_scope.test`` runs ``checks/fault_scope.tcl`` on each amplifier's
fault patch. The check applies the patch to a copy of the project, flattens
azamp_core from the configuration's schematic list before and after, and fails
unless every device that was added, removed or changed lies under the
amplifier's instance (XNULL or XMAIN). A patch that changes no device fails too.
Its cases include a cut of azamp_input's 2R and a change of one finger of
mirror_pload (``load_finger_long.patch``, diode_ncn's finger before the cascode
repair), which both amplifiers place, and which both amplifiers' instances see.

.. list-table::
   :header-rows: 1

   * - Entry
     - Row
     - Under the fault (worst at ff_cold)
   * - r2_quarter_range
     - main_range_window
     - 4.94 to 7.90 mV, below 14 mV at all three corners
   * - r2_quarter_null_range
     - null_range_window (extracted)
     - 5.09 to 8.15 mV, below 14 mV at all three corners
   * - r2_quarter_plus, r2_quarter_minus
     - core_main_plus_10mv, core_main_minus_10mv
     - 2,168 to 5,102 uV
   * - r2_quarter_null_plus, r2_quarter_null_minus
     - core_null_plus_10mv, core_null_minus_10mv
     - 2,135 to 5,353 uV

Layout of the nulling amplifier
-------------------------------

.. image:: azamp_null.png
   :alt: azamp_null floorplan

The picture is made by ``make pictures`` (``doc/floorplan.py`` on the GDS that
``signoff extract`` writes). The nulling amplifier is one Magic cell that places
built primitives and wires them, and draws no device of its own. The input stage
is a cell of its own, so that the main amplifier can place it again. Its floorplan
and wiring are the procedure ``input::draw`` in ``lib/input.tcl``, which takes the
2R cell as an option, so that a fault can give one amplifier an input stage of its
own with another 2R. ``layout/azamp_input.tcl`` calls it with resarray_2r, and
``layout/azamp_null.tcl`` places the cell it builds. Both use the procedures of
``lib/place.tcl``, and their netlists are ``cells/azamp_input.spice`` and
``cells/azamp_null.spice``.

Floorplan
~~~~~~~~~

In the input stage the pair and 2R sit side by side at the bottom, with the tail
mirror over the pair. The tail's two output risers stand on the pair's SA and SB
risers, and a metal3 bridge joins each pair, so the tail current enters the source
nodes without a track. The auxiliary mirrors stand in a column at the right, the
B mirror one riser pitch (0.7 um) to the right of the A mirror, so that both
auxiliary outputs reach their source risers by tracks of exactly equal length,
81.755 um each (the draw log of azamp_input says so and stops if they differ).
These outputs are current sources, so the equal lengths match the two nodes'
capacitance, not their DC levels. Each source track runs at the height of its
mirror's output riser and reaches its 2R bar by a stub, SA 1 um left and SB 1 um
right of the middle of 2R, whichever bar lies higher. The auxiliary pair sits over
its mirrors and its tail along the top.

In the nulling amplifier the folding sinks and the cascode load sit side by side
under the input stage, their tops in line. The two bias resistors stand in a row
under the sinks, rfold at the left and RCAS at the right. The row is narrower
than the sinks, so the load stands 2.5 um right of the sinks, and the sinks and
the load set the cell's width. The load's bias diode (diode_pcp, pcp in the
picture) stands under the load with its IN riser in line with the load's VC
riser, and a metal3 bridge joins the two risers. The load over the diode is
still not as tall as the sinks over the row, so the row sets the cell's height.

The sinks' bias tracks (SC, SG and ISINK) run low on the sinks, and both folded
branches cross to the load above them, because the bias tracks reach out to the
resistors wherever these stand. The diode-side node (FA) takes the lower branch
track to the load's IN riser. ICP is labelled on a metal4 track that leaves the
diode's IN riser at its middle and runs 10 um to the right. The diode's ring is
tied at one point, to the load's VDD trunk carried down over the load, so that
the diode's Vsg is taken from the load's own feed.

Wiring
~~~~~~

Every primitive brings its signals up on metal3 risers and its supply on the metal1
of its ring. Metal3 is used only on the risers and the bridges, because every
primitive has risers. Tracks run on metal4 and trunks on metal5, which no
primitive uses, so both can cross any cell. A track takes a via3 on a riser
wherever it crosses the riser's height, and a via stack on a ring side or a 2R bar.
The wiring was cleared by Magic's full rules and the kit's KLayout deck through
signoff.

Each supply reaches a ring only through via stacks, so where it enters shapes the
drop along the ring, which the devices' sources see. The tail's ring and the
load's ring are fed on both sides alike from a via on the cell's axis. The sinks'
ring is fed at its four corners, where each output branch has one unit on each
side, so that neither a left-right nor a top-bottom drop favours one branch (the
feed was chosen by the runs in design review C12). The other rings are tied at one
point each: the pair's and 2R's carry no DC current, and the auxiliary mirrors
and the auxiliary tail carry 25 uA at most. The bias resistors' rings carry no
current and share one track.

Cells are 2.5 um apart, beyond the 2.0 um that the kit asks between two 5 V
n-wells. Each primitive keeps its own ring, so every device stays inside a closed
ring of its own type.

Area
~~~~

From ``signoff run signoff/azamp.toml --only drc,lvs`` on commit e76a410 (the
figure CELL.area_um2 of the lvs check, with the sizes from ``make pictures``):

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Primitives' boxes (um2)
     - Budget (um2)
   * - azamp_input
     - 125.4 x 53.3
     - 6,685
     - 4,858
     -
   * - azamp_null
     - 129.9 x 138.9
     - 18,054
     - 14,405
     - 10,000

The nulling amplifier is 1.8 times the plan's budget. Its primitives' own boxes,
rings and wells included, already take 14,405 um2, of which the cascode load
(65.4 x 70.4 um, sized for its mismatch) takes 4,603 um2, the two bias resistors
2,243 um2 and the load's bias diode 323 um2. The primitives alone are over the
budget, so no packing of this layout meets it. The budget is to be restated from
the measured blocks when the whole amplifier is laid out (design review C15), and
the locked area row is on the whole amplifier (0.3 mm2), far from this.

Layout checks
~~~~~~~~~~~~~

The centroid, dummy and ring checks run on every primitive that the two cells
place, and pass. They cannot run on the blocks themselves: the centroid and dummy
checks read one array a cell, grouped by drain net, and the ring check asks for
one closed ring. A block draws only metal and vias at its own level, so every
device it holds lies in a primitive that those checks have passed, and that is
what stands in for a check of the block whole.

Open-loop figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic by ``signoff sim signoff/azamp.toml ol_null --corner CORNER --schematic
--samples 0`` (and ``--samples 30`` for the 3 sigma) on commit 65cc05d, whose
netlists are those of 2fdafce. Extracted by ``signoff run`` on commit 2fdafce.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain_db, schematic / extracted
     - 95.01 / 94.95
     - 89.21 / 89.14
     - 89.44 / 89.40
   * - aux_db, schematic / extracted
     - 65.94 / 65.94
     - 59.46 / 59.44
     - 60.78 / 60.81
   * - range_mv, schematic / extracted
     - 24.43 / 24.64
     - 31.75 / 31.97
     - 19.53 / 19.72
   * - range_mv at 150 C, schematic / extracted
     - 33.98 / 34.24
     - 33.65 / 33.88
     - 34.76 / 35.07
   * - offset_mv, no mismatch, schematic / extracted
     - 0.041 / 0.065
     - 0.050 / 0.072
     - 0.362 / 0.385
   * - 3 sigma of 30 samples (mV), schematic / extracted
     - 4.27 / 4.93
     -
     -

Extraction raises the range by 0.7 to 1.0 % at every point. The range is set by
2R, and the wiring between the pair's sources and the 2R bars lies in series with
it. The reviewer of C12 read about 20 Ohm a side, and with that wiring shorted
its deck read the schematic's range.

The offset with no mismatch rises by 22 to 23 uV at every corner. It comes from
the supplies. With the wiring of one net at a time shorted in the extracted deck
of ff_cold (one-off decks run by hand on commit 2fdafce, not kept), VSS is worth
+35 uV, VDD -7 uV, SA and SB -1.5 uV and DA and DB nothing. The sinks' sources
sit 1.358 mV (branch B, DA) and 1.371 mV (branch C, DB) above the VSS port, so
their currents differ. That difference comes from the drop along each row's bus
to the ring at the row ends: in the pattern BCC BAB CCB branch B has all four of
its units at row ends and branch C two of its four at row middles. The first
layout fed the sinks' ring at one point (33 uV added), and a feed at the middles
of both sides made it worse (67 uV), before the corner feed (design review C12).
The worst offset, 0.385 mV at ff_cold, leaves 0.6 mV of the 1 mV of
null_offset_layout. The gains move by less than 0.1 dB.

Core benches with both extracted amplifiers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of ``signoff run`` keep the core on its schematic until the whole
amplifier is laid out, because each extracted transient added to CI now would be
paid again then. ``tclsh study/extracted_core/run.tcl`` runs the core benches with
the extracted amplifiers by hand, outside CI. For each bench and corner it runs
``signoff sim`` on the schematic core, then the same decks with
``build/extracted/azamp_main.spice`` and ``build/extracted/azamp_null.spice``,
both from ``signoff extract``, in place of the amplifiers' schematics. The option
``-amplifiers main`` or ``-amplifiers null`` swaps in one of them alone, and
``-benches`` picks the benches, so that a set of runs can be shared between cores.

The pieces of each port's net in an extraction (``SA__label1xt2``) become ports of
their own. In the core each joins a net named after the core's net, the instance
and the piece (``null_sa__xnull_label1xt2``), so that the injection command finds
each pair's fingers on INP and ``main_sa`` or ``null_sa`` pieces as it does on an
extracted top cell. The instance is part of the name because both extractions
hold pieces of the same name on VDD, VSS and INP, which a shared name would short
together. The study stops when an extracted cell's ports differ from its
schematic's in name or order, when a new net's name is already in use, and when
its own rerun of the schematic core_az deck does not give signoff's figure within
0.001 uV.

The figures below are from the study on commit 89ab4c5, where C_C has 36 units,
with both amplifiers extracted. Its runs were shared between two cores as below,
one after the other on each, with other projects' runs on the machine's other
cores. Every ngspice run used one thread.

.. list-table::
   :header-rows: 1

   * - Core
     - Runs
   * - 6
     - ``tclsh study/extracted_core/run.tcl -corners ff_cold -benches core_inject_null``,
       then ``-corners tt``
   * - 7
     - ``tclsh study/extracted_core/run.tcl -corners ss_hot``, then
       ``-corners ff_cold -benches "core_az core_inject_main"``

.. list-table::
   :header-rows: 1

   * - Figure (uV, signed), schematic / extracted
     - tt
     - ss_hot
     - ff_cold
   * - core_az residual
     - -14.75 / -18.05
     - -12.84 / -14.59
     - -14.90 / -19.00
   * - main pair +10 mV
     - -11.21 / -13.30
     - -2.00 / -2.24
     - -10.19 / -13.41
   * - main pair -10 mV
     - -19.11 / -23.27
     - -22.76 / -25.72
     - -27.82 / -32.23
   * - nulling pair +10 mV
     - -12.18 / -15.56
     - -4.81 / -6.27
     - -3.19 / -7.81
   * - nulling pair -10 mV
     - -16.16 / -20.04
     - -21.70 / -24.25
     - -17.31 / -21.66

The injection moved exactly 20 fingers of each pair, on the schematic and on the
extraction, at every corner. Its self-checks on the extraction, below, agree with
the schematic's to within 0.0001.

.. list-table::
   :header-rows: 1

   * - Self-check, +10 mV / -10 mV, extracted
     - tt
     - ss_hot
     - ff_cold
   * - main pair
     - 0.99989 / 0.99997
     - 0.99986 / 0.99990
     - 0.99934 / 0.99923
   * - nulling pair
     - 0.99949 / 0.99951
     - 0.99897 / 0.99880
     - 0.99860 / 0.99938

Every residual stays under 33 uV, against 150 uV. The extraction moves each
residual by -0.23 to -4.62 uV, always away from zero, and the supply current
by 0.4 to 0.6 uA (0.8223 to 0.8228 mA at tt), while settling stays at one period.
The share of each amplifier was not run. ``-amplifiers main`` and ``-amplifiers
null`` would separate it.

One extracted core_az run took 384 s at tt (390 s at ss_hot, 393 s at ff_cold)
against 17 s for the same schematic deck rerun on the same core. The injection
benches, a self-check and two transients each, took 682 to 882 s extracted. The
extracted main amplifier holds 10,709 resistors and 543 capacitors beside its 210
MOS devices, 13 poly resistor units and 70 MiM units, and the nulling amplifier
9,790 resistors and 511 capacitors beside its 182 MOS devices and 10 poly
resistor units. Each extracted transient therefore costs about 23 schematic ones.

Layout of the main amplifier
----------------------------

.. image:: azamp_main.png
   :alt: azamp_main floorplan

The main amplifier places the same input stage cell as the nulling amplifier, and
its folding sinks and cascode load are drawn by the same procedure,
``amplifier::fold`` in ``lib/amplifier.tcl``, which leaves the bias resistors to
the caller here and wires them through ``amplifier::bias``. The side of the
load's diode differs: in the nulling amplifier it takes side A (FA), in the main
amplifier side B (FB), and the load's output is then O1 on side A. The output
stage and the compensation are new primitives: the driver ``mirror_pdrv`` (two
10/1 um fingers, gate on a port of its own), the output sink ``mirror_nout`` (1:8
in units of two 5/2 um fingers, three rows), the nulling resistor ``resarray_rz``
(one 2R unit between dummies) and C_C, ``mimarray_comp`` of 36 units. The cell is
drawn by ``layout/azamp_main.tcl`` and its netlist is ``cells/azamp_main.spice``.

Floorplan
~~~~~~~~~

The nulling resistor stands upright in a column right of the load, over the
driver. C_C fills the right of the cell with its top edge level with the input
stage's, so that the top plate's bus lies at the height of the resistor's far
bar. The output sink and the two bias resistors stand in the space under C_C,
the resistors' feet in line with the load's, so that the cell is only as tall as
the input stage over the load. The load's bias diode (pcp in the picture) lies at
the foot of the column, its foot in line with the load's, and ICP joins the
load's VC riser to the diode's IN riser on one metal4 track along the foot of the
load. The diode's ring is tied to the load's VDD trunk, carried down to a track
1.4 um under ICP. The output sink stands over the diode, 2.5 um right of C_C's
bottom-plate riser, and rfold and RCAS, which carry bias only, stand beyond the
diode. The sinks' three bias tracks run out under the load and the output sink to
rfold and RCAS. Each of the three nodes of the compensation loop takes one short
route:

- O1 leaves the load's OUT1 riser on one metal4 track at 32.4 um, which meets the
  resistor's near bar on its centre line and the driver's gate riser, carried up
  by a metal3 extension.
- OUT joins the driver's drain, the output sink's drain and C_C's bottom-plate
  riser, carried down to it, on one track between the driver and the sink.
- Z rises from the resistor's far bar to metal5 and runs over C_C's left dummy
  column onto the top plate's bus. Metal4 covers every unit of the array, so Z
  cannot reach the bus below metal5.

C_C's bottom plate is on OUT, the low-impedance side, so its 0.21 pF to VSS
(``mim_comp_bottom``) loads the output, not O1.

Supplies
~~~~~~~~

The output stage's current follows the load, up to 480 uA on a rising edge, so it
shares no wire with the first stage (design review C12). The driver's ring is fed
by a metal5 trunk of its own that joins the input stage's VDD track at its end,
and the VDD port is labelled on the piece between them. The output sink's ring
returns on its own track to the VSS trunk at the height where the VSS port is
labelled. C_C's ring and the resistor's ring carry no current and join the trunk
lower down. C_C's bottom plate leaves no room for a via stack on its ring, so a
metal1 bridge joins its ring to the resistor's ring. The folded cascode's own
feeds are those of the nulling amplifier.

Area
~~~~

From ``signoff run signoff/azamp.toml --only drc,lvs`` and ``signoff run
signoff/primitives.toml --only drc,lvs`` on commit e76a410 (the lvs figure
CELL.area_um2):

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Budget (um2)
   * - azamp_main
     - 333.9 x 126.5
     - 42,248
     - 12,000, and C_C in the 18,000 of the compensation and VREF decoupling
   * - of which C_C (mimarray_comp, 36 units)
     - 186.9 x 68.2
     - 12,879
     - within the 18,000, leaving 5,100 for the VREF decoupling

Without C_C the main amplifier takes 29,369 um2 of its box, against 12,000 um2.
Its primitives other than C_C take 15,199 um2 of that. The cell's width is set
by C_C and its height by the input stage over the load, and about 5,600 um2 under
C_C right of RCAS is empty. The whole amplifier's area row (0.3 mm2) is far from
this, and the budget is to be restated when the whole amplifier is laid out
(design review C15).

Layout checks
~~~~~~~~~~~~~

As in the nulling amplifier, the centroid, dummy and ring checks run on every
primitive placed, including the three new ones, and pass. The block itself
draws only metal and vias.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

Schematic by ``signoff sim signoff/azamp.toml BENCH --corner CORNER --schematic
--samples 0`` (``--samples 30`` for the 3 sigma) on commit 17d5a3e. Extracted by
``signoff run signoff/azamp.toml`` on commit 17d5a3e, read from its run logs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain_db, schematic / extracted
     - 103.51 / 103.59
     - 99.73 / 99.60
     - 83.59 / 83.59
   * - aux_db, schematic / extracted
     - 74.44 / 74.58
     - 70.01 / 69.92
     - 54.92 / 55.00
   * - range_mv, schematic / extracted
     - 24.43 / 24.63
     - 31.81 / 32.03
     - 19.50 / 19.69
   * - range_mv at 150 C, schematic / extracted
     - 33.98 / 34.23
     - 33.70 / 33.92
     - 34.74 / 35.05
   * - offset_mv, no mismatch, schematic / extracted
     - -0.011 / 0.012
     - -0.036 / -0.016
     - -0.085 / -0.064
   * - 3 sigma of 30 samples (mV), schematic / extracted
     - 4.78 / 4.70
     -
     -
   * - main_loop ugb_mhz, schematic / extracted
     - 3.87 / 3.64
     - 3.07 / 2.89
     - 5.06 / 4.71
   * - main_loop pm_deg, schematic / extracted
     - 76.7 / 75.5
     - 80.6 / 79.4
     - 70.7 / 69.5
   * - main_slew rise_vus, schematic / extracted
     - 6.54 / 6.72
     - 5.51 / 5.68
     - 8.04 / 7.86
   * - main_slew fall_vus, schematic / extracted
     - 6.19 / 6.04
     - 5.45 / 5.31
     - 7.00 / 6.70

Every own row holds on the extracted cell: main_range_window (19.69 mV least),
main_range_150c (35.05 mV most), main_offset_3sigma (4.70 mV), main_offset_layout
(0.064 mV most), main_ugb (2.89 MHz least), main_pm (69.5 deg least) and the
stretch row main_slew (5.31 V/us least, at ss_hot on the falling edge).
Extraction raises the range by 0.8 to 1.0 %, as in the nulling amplifier, and
moves the offset by 20 to 23 uV. It lowers the unity-gain frequency by 6 to 7 %
and the phase margin by about 1.2 deg. The array's wiring adds about 6 % to C_C
(11.90 pF extracted against 11.25 pF of units at tt, in the MiM array's note), and
Z, O1 and OUT add their own wiring. The falling edge at ss_hot keeps 6 % above
5 V/us.

With the resized bias diodes the main amplifier's folding reference cascode keeps
the margin that the sizing gave it, 0.029 V at tt and 0.344 V at ss_cold
(``signoff sim study/crossings/crossings.toml core_op --corner tt`` and
``--corner ss_cold`` on commit ae48a7b, schematic). That margin is thin at tt but
is the schematic's own, and the gains above show no loss from it.

Main amplifier's loop and slew
------------------------------

The main amplifier has two benches of its own, which run it alone as a follower
into CL and RL with the bias currents of ``ol_main``. ``main_loop`` reads the loop
gain through the probe of the core loops, with AP and AN tied to VREF through
1 TOhm at gmin 1e-18 (design review N1). Its control part,
``benches/loop_gain.spice``, is the one that the core loops now include, and
their figures did not move. ``main_slew`` steps INP by 1 V about VREF, as the
sizing deck's follower does (1 ns edges at 0.2 us and 1.6 us, 3 us in all).
``benches/slew.spice`` reads each edge of OUT from 20 % to 80 % of the input's own
step, searching each from the input's crossing of half the step, so that ringing
after the rise is not read as the fall. ``tests/bench_control.test`` holds both
control parts on stand-in loops and ramps.

The schematic figures below are from ``signoff sim signoff/azamp.toml BENCH
--corner CORNER --schematic --samples 0`` on commit 17d5a3e, with C_C of 36 units.
The first cut with 51 units (``tclsh study/slew/run.tcl`` on commit 6c07de8) is
given beside them. The figures on the extracted cell are in the main amplifier's
layout section above. Each run is one ngspice process on one thread, 1 to 2 s on
the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - ugb_mhz, 36 units (51 units)
     - 3.87 (3.04)
     - 3.07 (2.39)
     - 5.06 (4.01)
     - main_ugb, 2 min
   * - pm_deg, 36 units (51 units)
     - 76.7 (88.0)
     - 80.6 (91.9)
     - 70.7 (82.4)
     - main_pm, 45 min
   * - rise_vus, fall_vus, 36 units
     - 6.54, 6.19
     - 5.51, 5.45
     - 8.04, 7.00
     -
   * - slew_vus, 36 units (51 units)
     - 6.19 (4.52)
     - 5.45 (3.85)
     - 7.00 (5.35)
     - main_slew, 5 min (stretch)

With 51 units the loop figures agreed with ``core_loop1`` to 0.1 %, the slew
rates agreed with the sizing note's follower of the time (4.50 and 3.80 V/us at
tt and ss_hot), and the stretch row was missed at tt and ss_hot. With 36 units
it is met at every corner, on the schematic and after extraction.

Unity-gain frequency by hand
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As in the sizing note's estimate (design review C7), the hand value is
gm_eff / (2 pi C_C) times A2 / (1 + A2). gm_eff, C_C and A2 are the sizing note's,
from its run on commit 5ad60e3 with 36 units, where C_C is the units alone at the
corner's MiM value. The sizing's own estimate adds the Miller zero of the nulling
resistor and the output pole. main_loop is ``signoff sim signoff/azamp.toml
main_loop --corner CORNER --schematic --samples 0`` on commit 2ff05d1, as the slew
study below ran it.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_eff (uS)
     - C_C (pF)
     - A2
     - Hand (MHz)
     - With zero and pole (MHz)
     - main_loop (MHz)
     - Hand over main_loop
   * - tt
     - 350.1
     - 11.25
     - 5.30
     - 4.17
     - 3.81
     - 3.87
     - 1.08
   * - ss_hot
     - 300.7
     - 12.74
     - 4.25
     - 3.04
     - 2.89
     - 3.07
     - 0.99
   * - ff_cold
     - 414.3
     - 9.86
     - 6.44
     - 5.79
     - 5.03
     - 5.06
     - 1.14

With 36 units the plain hand value reads 8 % high at tt and 14 % high at ff_cold.
The unity-gain frequency has come close to the output pole, which the sizing note
puts at 4.70, 3.87 and 5.64 MHz, and A2 / (1 + A2) alone no longer covers what
that pole takes. With the zero and the pole the estimate is 0.98, 0.94 and 0.99 of main_loop.

What limits the slew
~~~~~~~~~~~~~~~~~~~~

``tclsh study/slew/run.tcl`` reruns each deck of ``main_slew`` and ``main_loop``
that ``signoff sim`` left, in a folder of its own, with a 0 V source in series
with each branch it reads and one in series with CL. On the schematic (``-view
schematic``, the default) the sources sit in azamp_main at the ports of its
instances: the pair's drains at DA and DB of ``xin``, the folding cascodes at OUT1
and OUT2 of ``xsink``, C_C's branch at O1 of ``xrz``, the driver at D of ``xdrv``
and the output sink at OUT1 of ``xos``. The extracted cell (``-view extracted``)
is flat, so there each branch is the sum of one source at every device terminal
it passes through, found by device kind and net, NET or one of its pieces
NET__k. These are the nulling resistor's end on o1, the nfets' ends on o1 and fb,
the pfets' ends on da and db, and the nfets' and pfets' ends on OUT. The study
stops when an instance is missing or a count of devices differs from the
netlist's (1, 8, 8, 20, 20, 16 and 2), and unless the rerun with its sources
gives signoff's figures within 0.001. It prints the mean of each current over
each edge's 20 % to 80 % window, the least current of each cascode and of the
driver there, and O1's range over the window.

The figures below are from ``tclsh study/slew/run.tcl -attempts "base sink_tail
comp_38 comp_51 iout_45"`` (44 s) and ``tclsh study/slew/run.tcl -view extracted
-attempts "base sink_tail iout_45"`` (10 min), both on commit 2ff05d1 under
``taskset -c 0,1``. The base is the committed design, C_C of 36 units. On the
schematic it read, in uA:

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - V/us
     - Into C_C
     - Cascode A (least)
     - Cascode B (least)
     - Pair A, B
     - Output sink
     - Driver (least)
     - Into CL
     - O1 range (mV)
   * - tt, rise
     - 6.54
     - -88.3
     - 90.2 (72.2)
     - 0.1 (-0.1)
     - 11.1, 104.3
     - 284.0
     - 506.9 (494.0)
     - 131.5
     - 33
   * - tt, fall
     - 6.19
     - 93.6
     - 0.1 (-1.4)
     - 80.0 (70.8)
     - 101.7, 20.1
     - 281.3
     - 61.5 (44.5)
     - -124.3
     - 179
   * - ss_hot, rise
     - 5.51
     - -86.9
     - 90.0 (65.1)
     - 0.1 (-1.0)
     - 17.0, 107.4
     - 302.5
     - 504.5 (481.0)
     - 110.3
     - 51
   * - ss_hot, fall
     - 5.45
     - 92.3
     - 0.0 (-1.8)
     - 80.7 (67.0)
     - 106.8, 26.5
     - 300.2
     - 95.6 (82.9)
     - -109.3
     - 136
   * - ff_cold, rise
     - 8.04
     - -92.8
     - 93.9 (76.4)
     - 0.1 (-0.3)
     - 6.3, 105.4
     - 277.3
     - 534.0 (516.9)
     - 161.5
     - 42
   * - ff_cold, fall
     - 7.00
     - 96.1
     - 0.1 (-1.0)
     - 82.1 (69.0)
     - 101.2, 15.9
     - 274.0
     - 36.4 (16.1)
     - -140.1
     - 223

On the extracted azamp_main it read:

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - V/us
     - Into C_C
     - Cascode A (least)
     - Cascode B (least)
     - Pair A, B
     - Output sink
     - Driver (least)
     - Into CL
     - O1 range (mV)
   * - tt, rise
     - 6.72
     - -95.8
     - 98.3 (78.9)
     - 0.1 (0.0)
     - 4.2, 108.4
     - 285.3
     - 520.8 (494.2)
     - 136.8
     - 70
   * - tt, fall
     - 6.04
     - 98.4
     - 0.1 (-0.1)
     - 85.8 (67.8)
     - 103.2, 15.8
     - 280.8
     - 57.8 (38.6)
     - -120.9
     - 211
   * - ss_hot, rise
     - 5.68
     - -93.7
     - 97.1 (70.5)
     - 0.1 (0.0)
     - 11.3, 109.8
     - 303.7
     - 517.6 (486.4)
     - 114.3
     - 69
   * - ss_hot, fall
     - 5.31
     - 94.9
     - 0.0 (-0.0)
     - 83.1 (67.2)
     - 106.7, 24.9
     - 299.7
     - 93.5 (81.4)
     - -106.4
     - 142
   * - ff_cold, rise
     - 7.86
     - -95.8
     - 97.4 (79.6)
     - 0.1 (-0.0)
     - 2.7, 106.6
     - 278.8
     - 536.4 (502.0)
     - 157.6
     - 72
   * - ff_cold, fall
     - 6.70
     - 101.0
     - 0.1 (-0.0)
     - 89.2 (66.9)
     - 104.6, 11.1
     - 273.5
     - 33.6 (10.6)
     - -134.4
     - 250

The first stage sets both edges at the three corners, on the schematic and on the
extracted cell, as it did with 51 units. On each edge the side of the pair that
takes the tail starves its cascode (0.1 uA or less on average), so what reaches
C_C is the other side's folding sink less the part of the tail pushed into that
side. That is 87 to 96 uA on the schematic and 94 to 101 uA on the extracted
cell, which pushes less of the tail into the other side (3 to 25 uA against 6 to
27 uA). With 51 units the same current was 86 to 92 uA (commit 6c07de8).

The rise is that current alone. The driver carries 504 uA or more, and O1 moves
by 72 mV or less over the window.

The fall shares its limit with the output stage. The output sink's 273 to 300 uA
has to carry what CL and C_C take, 201 to 236 uA, so the driver falls to a mean of
34 to 96 uA, least 11 uA on the extracted cell at ff_cold. As the driver turns
down, O1 climbs by 136 to 250 mV over the window, and OUT falls by C_C's change
of voltage less that climb. So the fall is below the rise at every corner, by 1
to 13 % on the schematic and 7 to 15 % extracted, although more current flows
into C_C on the fall. The attempt ``iout_45`` below confirms it: with the output
sink raised, the fall gains 8 to 11 % while the current into C_C grows by 4 %
at most. Even so the driver never reaches zero in the base, and the output sink
does not set either edge by itself.

Attempts
~~~~~~~~

Each attempt is one change, made in the study's copies of the decks and the
cells. The committed benches and cells are unchanged. ``sink_tail`` and
``comp_38`` are the attempts of the 51-unit study, kept as they were recorded.

- ``sink_tail``: the folding sinks raised to the tail's current, ISINK 30 uA in
  place of 25 uA, with the cascode bias diodes at the sizing's ratios (ICN
  15 uA, ICP 15 uA).
- ``comp_38``: C_C of 38 units, two more than the committed 36. On commit
  6c07de8 it meant 13 fewer than 51.
- ``comp_51``: C_C of 51 units, the count before the cut, to hold this run
  against the 51-unit figures of commit 6c07de8.
- ``iout_45``: the output sink's reference IOUT at 45 uA in place of 35 uA (360 uA
  in the sink), to see whether the output stage shares the fall's limit.

The units attempts change the schematic's ``mimarray_comp`` and do not run on the
extracted cell. On the schematic, from the run above:

.. list-table::
   :header-rows: 1

   * - Attempt, corner
     - Rise, fall (V/us)
     - UGB (MHz)
     - PM (deg)
     - Loop gain at 10 Hz (dB)
     - Added supply (uA)
   * - base, tt
     - 6.54, 6.19
     - 3.87
     - 76.7
     - 103.0
     - 
   * - base, ss_hot
     - 5.51, 5.45
     - 3.07
     - 80.6
     - 99.3
     - 
   * - base, ff_cold
     - 8.04, 7.00
     - 5.06
     - 70.7
     - 83.6
     - 
   * - sink_tail, tt
     - 8.36, 6.95
     - 3.88
     - 78.0
     - 99.5
     - 52.5
   * - sink_tail, ss_hot
     - 7.31, 6.18
     - 3.03
     - 80.2
     - 76.0
     - 56.3
   * - sink_tail, ff_cold
     - 9.80, 7.27
     - 5.07
     - 72.3
     - 82.1
     - 51.1
   * - comp_38, tt
     - 6.18, 5.93
     - 3.73
     - 78.5
     - 102.9
     - 0.0
   * - comp_38, ss_hot
     - 5.21, 5.21
     - 2.96
     - 82.5
     - 99.3
     - 0.0
   * - comp_38, ff_cold
     - 7.59, 6.77
     - 4.89
     - 72.5
     - 83.6
     - 0.0
   * - comp_51, tt
     - 4.53, 4.53
     - 3.04
     - 88.0
     - 102.5
     - 0.0
   * - comp_51, ss_hot
     - 3.85, 3.95
     - 2.39
     - 91.9
     - 99.0
     - 0.0
   * - comp_51, ff_cold
     - 5.52, 5.32
     - 4.01
     - 82.4
     - 83.6
     - 0.0
   * - iout_45, tt
     - 6.66, 6.66
     - 4.10
     - 80.1
     - 106.2
     - 90.5
   * - iout_45, ss_hot
     - 5.61, 5.87
     - 3.26
     - 84.0
     - 100.5
     - 96.5
   * - iout_45, ff_cold
     - 8.18, 7.67
     - 5.33
     - 74.0
     - 86.8
     - 88.2

On the extracted azamp_main, from the run above:

.. list-table::
   :header-rows: 1

   * - Attempt, corner
     - Rise, fall (V/us)
     - UGB (MHz)
     - PM (deg)
     - Loop gain at 10 Hz (dB)
     - Added supply (uA)
   * - base, tt
     - 6.72, 6.04
     - 3.63
     - 75.5
     - 103.0
     - 
   * - base, ss_hot
     - 5.68, 5.31
     - 2.89
     - 79.4
     - 99.2
     - 
   * - base, ff_cold
     - 7.86, 6.70
     - 4.71
     - 69.5
     - 83.6
     - 
   * - sink_tail, tt
     - 7.72, 6.64
     - 3.64
     - 77.0
     - 99.6
     - 52.6
   * - sink_tail, ss_hot
     - 6.82, 5.94
     - 2.85
     - 79.3
     - 76.0
     - 56.4
   * - sink_tail, ff_cold
     - 8.98, 7.03
     - 4.73
     - 71.4
     - 82.2
     - 51.1
   * - iout_45, tt
     - 6.79, 6.54
     - 3.84
     - 78.8
     - 106.1
     - 90.7
   * - iout_45, ss_hot
     - 5.78, 5.74
     - 3.06
     - 82.7
     - 100.2
     - 96.7
   * - iout_45, ff_cold
     - 7.93, 7.41
     - 4.97
     - 72.6
     - 86.9
     - 88.4

``comp_51`` gives the 51-unit figures of commit 6c07de8 within 0.03 V/us,
0.01 MHz and 0.1 deg, so placing the primitives and the new bias diodes left the
slew and the loop where they were. ``comp_38`` gives a lesser edge of 5.93, 5.21
and 6.77 V/us, within 0.01 V/us of what it gave on commit 6c07de8.

``sink_tail`` lifts the lesser edge to 6.95, 6.18 and 7.27 V/us on the schematic
(6.64, 5.94 and 7.03 extracted), but as with 51 units the loop gain at 10 Hz falls
by 23 dB at ss_hot, which points to the load's cascode leaving saturation (its
margin was not read), and the supply grows by 51 to 56 uA. On the ff_cold fall the driver then reaches zero
(least -0.1 uA on the schematic, 0.5 uA extracted), so with raised sinks the
output sink limits that edge. The 51-unit study on commit 6c07de8 read 75 uA
added at ff_hot_low, which takes the sizing's supply current there over the
1.3 mA target.

``iout_45`` is a probe, not a proposal. It lifts the fall to 6.66, 5.87 and
7.67 V/us on the schematic (6.54, 5.74 and 7.41 extracted) and the rise by 1 to
2 %, and adds 88 to 97 uA. The sizing note's 1.248 mA at ff_hot_low leaves no room
for that under the 1.3 mA target.

The 51-unit study on commit 6c07de8 was also run at three crossings
(``-config study/crossings/crossings.toml -corners "ss_cold ss_hot_rlow
ff_hot_low"``). At ss_cold the bias currents are lowest (about 70 uA a sink), and
the lesser edge was 2.80 V/us, 3.74 with the raised sinks and 3.82 with 38 units.
At ss_hot_rlow 38 units left 63.6 deg of phase margin (73.7 deg with 51). The
locked slew row is held at the three corners only.

Not run in this study: the crossings with 36 units (the figures at the crossings
below are from ``signoff sim`` alone), the core benches (``core_loop1``,
``core_loop2``, ``core_az`` and the injections) with any attempt, the sizing
script with any attempt, and the units attempts on the extracted cell.

C_C of 36 units
~~~~~~~~~~~~~~~

C_C is now 36 units, three rows of 12, in place of 51. Thirty-eight units would
have left 4 % at ss_hot before extraction, and 38 does not fill three rows. The
table under "Main amplifier's loop and slew" keeps the 51-unit figures of commit
6c07de8. The figures below are from ``signoff sim signoff/azamp.toml BENCH
--corner CORNER --schematic --samples 0`` on commit b058cbd (51 units) and on the
tree of commit a76bc9e (36 units), one thread a run on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 51 / 36
     - ss_hot, 51 / 36
     - ff_cold, 51 / 36
   * - main_loop ugb_mhz
     - 3.04 / 3.87
     - 2.39 / 3.07
     - 4.01 / 5.06
   * - main_loop pm_deg
     - 88.0 / 76.7
     - 91.9 / 80.6
     - 82.4 / 70.7
   * - main_slew rise_vus, fall_vus
     - 4.53, 4.53 / 6.54, 6.19
     - 3.85, 3.95 / 5.51, 5.45
     - 5.52, 5.32 / 8.04, 7.00
   * - core_loop1 ugb_mhz, pm_deg
     - 3.04, 88.0 / 3.87, 76.7
     - 2.40, 91.9 / 3.07, 80.6
     - 4.01, 82.4 / 5.06, 70.7
   * - core_loop2 ugb_mhz, pm_deg
     - 2.99, 86.8 / 3.82, 76.0
     - 2.36, 90.8 / 3.03, 79.9
     - 3.95, 81.2 / 4.99, 69.9
   * - core_az offset_uv
     - 14.75 / 14.75
     - 12.85 / 12.84
     - 14.90 / 14.90
   * - core_az signed_uv
     - -14.75 / -14.75
     - -12.85 / -12.84
     - -14.90 / -14.90
   * - core_az settle_periods
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - core_az idd_ma
     - 0.822 / 0.822
     - 0.877 / 0.877
     - 0.802 / 0.802

The lesser edge is 6.19 V/us at tt, 5.45 at ss_hot and 7.00 at ff_cold, so
``main_slew`` is met at the three corners on the schematic. The loop keeps 3.07 MHz
and 70.7 deg or more, the clocked path's offset and supply current do not move,
and each core loop still settles in one period. On the extracted azamp_main
(``signoff sim signoff/azamp.toml BENCH --corner CORNER --samples 0``, same tree,
with the floorplan not yet adjusted to the narrower array) the lesser edge is
6.04, 5.31 and 6.70 V/us and the loop 3.64, 2.89 and 4.71 MHz with 75.5, 79.4 and
69.5 deg at tt, ss_hot and ff_cold. The same commands, run by the slew study on
commit 2ff05d1, whose layout is that of a76bc9e, give the same figures.

At the crossings, ``signoff sim study/crossings/crossings.toml BENCH --corner
CORNER --samples 0`` on the extracted azamp_main, on the same two trees, read:

.. list-table::
   :header-rows: 1

   * - Crossing
     - UGB (MHz), 51 / 36
     - PM (deg), 51 / 36
     - Lesser edge (V/us), 51 / 36
   * - ss_cold
     - 2.89 / 3.63
     - 94.9 / 83.1
     - 2.78 / 4.05
   * - ff_hot_low
     - 3.01 / 3.83
     - 74.5 / 62.4
     - 6.18 / 7.97
   * - ss_hot_rlow
     - 3.00 / 3.81
     - 73.1 / 61.0
     - 6.14 / 7.93
   * - ff_cold_rhigh
     - 2.81 / 3.56
     - 98.0 / 86.5
     - 3.08 / 4.43
   * - sf_hot
     - 2.18 / 2.81
     - 92.0 / 80.8
     - 3.91 / 5.41
   * - fs_cold
     - 3.74 / 4.72
     - 81.4 / 69.3
     - 5.19 / 6.70

The least phase margin is 61.0 deg at ss_hot_rlow, against the 45 deg of main_pm.
The slew stays short at ss_cold (4.05 V/us) and at ff_cold_rhigh (4.43 V/us),
where the stretch row is not held. The edge currents with 36 units are under
"What limits the slew" above.

Crossings, 150 C and power-up
-----------------------------

``tclsh study/crossings/run.tcl`` on the tree of commit c3f7ed9 runs the benches
through ``study/crossings/crossings.toml`` (the amplifier's configuration with the
crossing corners) without mismatch. It is run by hand, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Main range (mV)
     - Nulling range (mV)
   * - ss_cold
     - 18.88
     - 18.86
   * - ff_hot_low
     - 31.54
     - 31.57
   * - ss_hot_rlow
     - 31.24
     - 31.24
   * - ff_cold_rhigh
     - 19.97
     - 19.98
   * - sf_hot
     - 31.60
     - 31.63
   * - fs_cold
     - 19.65
     - 19.65

.. list-table::
   :header-rows: 1

   * - Point
     - core_az (uV)
     - main pair +10, -10 mV (uV)
     - nulling pair +10, -10 mV (uV)
   * - ss_cold
     - -12.67
     - -8.91, -16.70
     - -10.25, -14.62
   * - tt at 150 C
     - -14.56
     - -7.28, -23.52
     - -7.57, -19.68
   * - ss_hot at 150 C
     - -12.94
     - +1.25, -27.82
     - +0.02, -25.10
   * - ff_cold at 150 C
     - -14.94
     - -8.44, -22.93
     - -8.96, -19.11

Every residual is under 30 uV, and the injection self-checks read 0.985 to 1.000.
The nulling pair's self-check falls to 0.985 at 150 C, where the held nodes of the
self-check are lifted by the switches' leakage through their 1 TOhm ties (see
Benches). At
ss_hot and 150 C the +10 mV residual of the nulling pair is 0.016 uV, a crossing of
zero, so the residual figures are taken as printed.

From power-up, with every source ramped from 0 V in 10 us and every node, the four
held nodes among them, at 0 V at t = 0, the residual reaches its final value in the
first period: -12.67 uV at ss_cold and -14.99 uV at ff_cold after one period of
20 (``core_powerup`` of the same study run).

The low end of the input common-mode range at ss_cold is not measured yet.

Equation (8)
------------

A first comparison, by hand, of the injection residuals with equation (8) of the
reference. Between the +10 mV and -10 mV runs of one pair the switch terms of (8)
would cancel if they did not depend on the held voltage, and the difference is
20 mV (alpha_m / alpha_n) / A'_on for the main pair and 20 mV / A'_on for the
nulling pair, with A'_on = A_on / alpha_n from the open-loop gains above.

.. list-table::
   :header-rows: 1

   * - Corner
     - A'_on
     - (8) (uV)
     - Main pair, simulated (uV)
     - Nulling pair, simulated (uV)
   * - tt
     - 2157
     - 9.27
     - 7.80 (0.84)
     - 3.89 (0.42)
   * - ss_hot
     - 966
     - 20.7
     - 20.67 (1.00)
     - 16.80 (0.81)
   * - ff_cold
     - 1262
     - 15.9
     - 16.89 (1.07)
     - 13.40 (0.85)
   * - ss_cold (study)
     - 2256
     - 8.87
     - 7.79 (0.88)
     - 4.37 (0.49)

The signs agree everywhere: a positive injection moves the residual up. The
nulling pair falls short at the cold and typical points, at tt beyond the factor of
2 that the equation (8) check will allow. The switch term does depend on the held
voltage there: an injection of +-10 mV moves Cn by alpha_n times 10 mV, about
+-0.28 V, and the step of Cn less Crn when S2 opens is then +139 uV and -12 uV at
ss_cold. That difference over alpha_n is 5.5 uV, and (8) with it gives 3.40 uV
against 4.37 uV simulated (0.78). This reading comes from the study's ss_cold decks
run once more with the phase means and the step of Cn less Crn printed, a one-off
that was not kept. The equation (8) check must therefore take the switch
perturbations from simulation at each held voltage, as the plan says, or use
injections whose held swing is small.

CI cost
-------

``signoff run signoff/azamp.toml`` makes 69 transients of six periods each:

- core_az at three corners and 30 samples, 33 runs;
- the two injection benches at three corners, two transients each, 12 runs;
- the four injection fault entries, which run their row at three corners, 24 runs.

``main_slew`` adds one transient of 3 us at each corner on the extracted main
amplifier, 23 s of ngspice on one thread at tt (its ``run.sp`` from ``signoff sim
signoff/azamp.toml main_slew --corner tt`` on commit 17d5a3e, rerun by hand with
the signoff ``.spiceinit`` lines), against about 1.5 s on the schematic.

The amplifiers' other extracted benches add no transient: ol_null and ol_main are
an operating point and two AC points, run at three corners, at 150 C and over 30
samples, and main_loop is one AC sweep at each corner.

One core_az run at tt takes 12 s on one thread (``signoff sim`` on commit c3f7ed9),
and one injection bench at one corner 24 s, the longest bench, so the transients
take about 14 min of thread time. azamp_core now holds 350 five-volt device instances, 430
MiM units and 23 poly resistors (counted from ``cells/`` on commit 17d5a3e). In ``bash .ci/run`` on a clean clone of commit
daddf59 on two cores, ``signoff run signoff/azamp.toml`` took 12 min (spec 505 s,
faults 210 s) of the 18 min 25 s of the whole CI run. With both amplifiers
extracted a core_az run takes about 23 times as long (see the study above), so
when the whole amplifier's rows move to its layout the 69 transients will need
about 7 h of thread time, far beyond the 60 min of CI on two cores, unless the
benches are cut down then.
