Design review
=============

The plan of the pre-regulator was checked by hand calculation against the specification before design work
began. Each case below gives the failing condition, its severity, the change made to the design or the reason
for none, and the test or run that covers it. A case whose part is not built yet says so, and its row stays in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 36 30

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - DR1
     - With the loop opened at VSNS, VOUT still reaches the EA through its own rail and through Vref, so the EA
       gain reads near 3 and the dominant pole moves, which would fail the factor-of-2 gate.
     - Blocks the comparison at every corner
     - The loop bench prints only phase margin, crossover and gain margin. EA gain and poles are read in decks
       that feed the EA and the core from an ideal 1.2 V source.
     - The loop bench prints pm, ugf and gain_margin only. ``cowlregsizer compare`` reads the EA gain and the
       poles in a deck whose core and EA run from an ideal 1.2 V source, at fifteen points, against a gate of
       0.5 to 2 (``doc/reports/compare.md``). ngspice's ``.pz`` cannot serve those decks, so the poles come from
       each stage's AC response (pending row cowlregsizer:compare:pz).
   * - DR2
     - At ff and fs, 85 C and 0.1 mA the pass device sits at VGS near -0.10 V and VSB up to 1.26 V, outside a
       table that starts at VGS of 0.
     - Blocks sizing
     - Native tables start at VGS of -0.6 V and reach VSB of 1.35 V.
     - The point ``nfet_03v3_nvt ff 85 dr2`` of ``tests/test_table_accuracy.py`` looks up MN there and compares id,
       gm and gds with ngspice's own operating point (within 0.01 %), and ``test_error_by_hand_at_the_dr2_point``
       recomputes its error by hand.
   * - DR3
     - D0 carries the PTAT Iref, so its drop falls by about 0.63 mV/K. At Vref of 0.70 V the trimmed error
       reaches 62 mV at 85 C.
     - Blocks vout_high
     - D0 and R2 are chosen together from the tables at Iref(T), with the zero-slope point 80 mV inside the EA
       input range at ss and -40 C.
     - The sizer chooses D0 (W2/L0.5) and R2 (189 kOhm) so that Vref keeps 110 mV inside the input range at
       ss and -40 C and 96 mV at its worst corner, and ``cowlregsizer compare`` holds the predicted Vref within
       0.6 % of ngspice at 15 points. The dc bench trims at 27 C and holds VOUT within 1.202 to 1.215 V over
       load and VIN at every corner on the schematic (``doc/prereg.rst``). The extracted rows wait for the
       block's layout (pending row prereg:spec:vout_high).
   * - DR4
     - M7 at W/L 40/1 needs 0.97 V at ss and -40 C, which leaves 70 mV under the top of the EA output window
       against a 100 mV rule.
     - Degrades margin
     - M7 is W/L 40/0.5 or at a lower current density, and its window margin is held at 100 mV.
     - The sizer's window check at every corner, VIN and load (M7 of W40/L0.5 leaves 114 mV at sf_hot), and
       ``test_check_just_past_its_target`` in ``tests/test_prereg.py`` at 99 and 101 mV.
   * - DR5
     - A transmission-gate trim tree between the tap and M1 adds a pole at 3 to 7 MHz, and the phase margin
       falls to 42 degrees.
     - Blocks phase_margin
     - M1 takes a fixed tap. The trim shorts segments at the foot of R1 with LVT NMOS switches. The loop model
       keeps the tap pole and the gate capacitance of MN.
     - The block is built this way, and the sizer's small-signal loop model (with the tap, MN's gate and the
       EA's supply from VOUT) sets Cc for 55 degrees at every corner, load and capacitance. The loop bench meets
       the phase_margin row on the schematic at every corner and combination, least 55.1 degrees at ss_hot,
       VIN 2.2 V, 0.1 mA and 100 pF, where the sizer predicts 55.3 degrees. The extracted row waits for the
       block's layout (pending row prereg:spec:phase_margin).
   * - DR6
     - While the core is off, a floating EA output lets Cc park VOUT at 0.3 to 0.6 V, below what the core needs
       to start.
     - Blocks startup_time and duty_cycle
     - Replaced by the start-up sequence of R2-1 and R2-2.
     - The startup bench at every corner of the specification, from every node at zero and from the EN-low state,
       at VIN 2.2 and 3.6 V, 0.1 and 5 mA, 20 and 100 pF: every one of the 144 starts released once and settled
       within 3.65 us on the schematic. The EA output is held at MH's replica of M7's VGS, so it never floats. The
       duty bench waits for the next issue (pending row prereg:spec:duty_cycle), and the extracted rows for the
       block's layout.
   * - DR7
     - With the start-up device removed, VOUT parks near 0.8 V and a settling time taken against the run's own
       final value passes.
     - A planted fault passes
     - startup_time is measured against the corner's trimmed VOUT, a run that never enters the band prints a
       time past the limit, and every transient bench checks the core current.
     - The fault startup_removed (RINJ left out of the core), caught in the sign-off run: at ss and -40 C the core
       stays off, the ramp carries VOUT to 1.8 V and startup_time reads 40 us (the run's length after EN), while at
       the corners where the core starts by itself the start settles. The startup bench measures against the
       corner's trimmed VOUT from a power-up, and reads the last point of each start against the regulation
       windows (run high among them), printing a time past the limit where it fails them
       (``tests/test_start_reading.py``).
   * - DR8
     - With EN low and the divider connected, 0.15 to 0.9 uA flows from VIN.
     - Blocks disabled_leakage
     - An EN switch opens the foot of the divider. The core's detector reference, which drew about 1 uA from
       VIN with EN low, is opened by MTE, and MLE holds the detector's output.
     - The leak bench at every corner, from a power-up with EN low and the reading's check of the EN-low state:
       0.15 to 82.2 nA (fs_hot) against 100 nA, with VOUT resting at 0.26 to 0.44 V, now that EN low also switches
       the core and the EA off (M8). The extracted row waits for the block's layout (pending row
       stretch:disabled_leakage).
   * - DR9
     - At ss, 85 C, low resistance and VIN 3.6 V the quiescent current is about 26.5 uA, not 25 uA.
     - Degrades margin
     - The sizer holds the quiescent current at 27 uA or less at that corner.
     - The sizer predicts 25.8 uA at ss_hot and VIN 3.6 V and chooses M6 at five times M5 for it; the dc bench
       reads 26.2 uA there on the schematic. The extracted row waits for the block's layout (pending row
       prereg:spec:quiescent_current).
   * - DR10
     - A load step in 100 ns dips VOUT to 0.87 to 0.95 V and peaks at 1.45 to 1.53 V, and a 5 V cascode in the
       domain crossing loses its bias.
     - Degrades margin
     - Stretch rows step_peak and step_dip. The domain-crossing cascode is native.
     - Missed on the schematic: at sf_hot, VIN 3.6 V, code 26, a current-sink step took VOUT to 0.88 and 1.55 V;
       over tt, ss_cold, fs_cold, ff_hot and sf_hot, both VIN and CL, 0.81 to 1.61 V. Steps bench not built.

Measured on the amplifier
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 40

   * - ID
     - Case
     - Change
     - Covered by
   * - M1
     - A five-transistor LVT amplifier at 1 uA a side measured 32.6 dB at L of 1 um and 40 dB at 4 um, so 50 dB
       is out of reach without a cascode.
     - The loop budget uses an EA gain of 75. The EA cell's gain row is 34 dB, and prereg_ea uses L of 4 um in
       the pair.
     - The ea bench's ea_gain row at all nine corners on the extracted layout, 39.27 to 40.27 dB.
   * - M2
     - A W2/L2 mirror gave an input offset of 3.2 mV sigma, dominated by the mirror.
     - The mirror of prereg_ea is W32/L4, 128 um2 a device, wide enough to keep the input range open at sf
       and -40 C with VOUT at 1.14 V.
     - The ea bench's ea_offset row, 20 mismatch samples at tt on the extracted layout, mean 1.12 mV and
       3 sigma 3.39 mV.

Measured on a draft of the block
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 40

   * - ID
     - Case
     - Change
     - Covered by
   * - M3
     - Tian's probe at VSNS over every process corner at -40 and 85 C, both VIN, loads and capacitances: worst
       phase margin 41.2 degrees with Cc of 1.5 pF, 50.9 with 2 pF and 62.0 with 3 pF, always at 0.1 mA and
       100 pF at a hot corner.
     - The sizer holds 55 degrees before extraction and chose Cc of 44 um a side (3.9 pF).
     - The loop bench at every corner and combination on the schematic, least 55.1 degrees at ss_hot, VIN
       2.2 V, 0.1 mA and 100 pF, as in the draft at a hot corner with 0.1 mA and 100 pF.
   * - M4
     - The loop bench's operating point at ss, -40 C, VIN 3.6 V and 0.1 mA landed with the hold engaged.
     - Every bench checks the core current where it measures.
     - The reading after each run of the dc, loop, psrr and startup benches fails it where the drop across Rs, and
       so the core current, is under half its lowest design value
       (``test_dc_bench_fails_on_a_core_just_under_its_floor``), and where run is under half of VIN, so that a
       point measured with the hold engaged fails (``tests/test_reading.py``, run just over and just under half of
       VIN). Since M7 below, no bench solves the block from scratch.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 36 30

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R2-1
     - Releasing an EA output held at VSS lets Cc carry the gate of MN up by M7's gate-source voltage, about
       0.8 V, so VOUT can reach 1.8 V.
     - Threatens startup_peak
     - While held, M7 is cut off by a series switch, the EA output sits at a replica of M7's gate-source
       voltage, and R3 and M6 join only at the release.
     - The startup bench at every corner and combination: the highest peak on the schematic is 1.2820 V at
       ss_cold, VIN 3.6 V, 0.1 mA and 100 pF, against 1.32 V, and run rises exactly once in each of the 144
       starts. The sizer predicts the release's VOUT and a peak that leaves out the loop's overshoot, up to 77 mV
       under the bench (``doc/prereg.rst``, Start-up and enable). The extracted row waits for the block's layout
       (pending row prereg:spec:startup_peak).
   * - R2-2
     - A permitted load step at ss and -40 C dips VOUT below what the core needs, a hold with no memory
       re-engages, and VOUT collapses.
     - The logic on VOUT loses its state
     - After the first release the hold returns only after the core current has stayed under a quarter of its
       value for 5 us, or at once when EN falls.
     - In part. The core's run signal is built with that delay, and a test on a stepped rail at ss and -40 C
       keeps it high through a 1 us dip to 0.8 V. The hold and the steps bench of the block are not built
       (pending row prereg:spec:hold_through_steps).
   * - R3-1
     - A short EN-low interval leaves the gate of MN at VSS while the core runs on, so the release finds Cc far
       from its regulation voltage.
     - Threatens duty_cycle
     - The release also waits for the gate of MN to come up to VOUT; after the fourth review (F1), for a replica
       of MN to read that MN can carry the least load.
     - In part. The release needs rep_ok, which reads MR's current against its threshold, and run once set is
       kept whatever rep_ok reads (``tests/test_start_sequence.py`` on the product's macro at ss, -40 C and sf,
       85 C). The startup bench's restart from the EN-low state releases once at every corner. The 0.2 us EN-low
       interval is the duty bench's, which waits for the next issue (pending row prereg:spec:duty_cycle).
   * - R3-2
     - The injection into M11 raises every NMOS copy of the core current, so a detector on that side can read a
       dead core as running.
     - Threatens duty_cycle and startup_time
     - The sequence reads a copy of M8's current, the PMOS side, which the injection cannot raise.
     - A test of the core on a stepped rail at ss and -40 C, where 10 us at 0.4 V brings run low and keeps it
       low while the injection runs, and the core restarts when the rail returns. In the block the detector's copy
       is M15, on the PMOS side, and the startup bench's starts release once each.

Measured on the block's schematic
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 40

   * - ID
     - Case
     - Change
     - Covered by
   * - M6
     - Tian's probe at tt, ss_hot and ff_cold reads a loop gain of about -11 at 10 Hz (21 dB at -180 degrees), and
       with VSNS held at its closed-loop value VOUT ran away from 1.207 to 1.935 V at ss_hot. Vref follows VOUT
       through M14, a positive loop, so the closed loop is conditionally stable and a fall of about 21 dB in the
       gain through VSNS makes it unstable.
     - The loop bench prints gain_margin_low, the least magnitude above unity where the probe's loop gain crosses
       -180 degrees (200 dB where it never does). The sizer predicts it from its small-signal model, in which
       dVref/dVOUT stands against beta1, and holds it at 12 dB at every corner, VIN, load and capacitance.
     - The project's row gain_margin_low (at least 12 dB, every combination of the phase_margin row), met on the
       schematic from 20.59 dB (sf_cold, VIN 2.2 V, 5 mA, 20 pF) to 22.67 dB. The sizer's least prediction is
       20.19 dB at sf_cold, and ``cowlregsizer compare`` holds it to the bench at the fifteen points of the grid.
       ``tests/test_reading.py`` holds the reading on recorded responses, and ``test_lower_margin_at_tt_by_hand``
       holds the sizer to a hand calculation from k, beta1 and the forward gain.
   * - M7
     - The dc bench at 200 mismatch samples (tt, sf_cold, sf_hot, fs_cold and fs_hot): 12 void at the cold
       corners, five on the bench's own core check and seven on an overflow of res_xhigh_po's body term in gmin
       steps, and two on states that cannot be real (VOUT of 14.45 V and 0.953 V). A power-up regulated in every
       case.
     - Every bench takes its operating point from a power-up, with node sets on every net of the block at the
       state that the power-up leaves, and the reading after each run fails it unless the loop regulates where it
       measured (the tap within 15 mV of Vref, the core current above half its design value, VOUT and the gate of
       MN inside the rails). The line regulation comes from a power-up at the other end of VIN, not a DC sweep.
     - The review's 14 samples as fixed cases (``tests/test_samples.py``), each regulating at 1.2053 to
       1.2196 V trimmed. ``signoff sim`` of the dc, loop and psrr benches with 40 samples at each of the nine
       corners: 1080 runs, none void, and no gmin step in any log. The fault m11_w_doubled fails vout_low in the
       sign-off run. The dc bench at the 16 crossings of ``signoff/prereg.crossings.toml`` (``make crossings``)
       held every dc row: VOUT 1.1983 to 1.2160 V trimmed, quiescent current at most 27.3 uA.
   * - M8
     - The leak bench at every corner: with EN low the core kept running with VOUT near 0.3 V, fed by the native
       device's subthreshold current, and VIN drew 147 to 851 nA at 85 C against 100 nA.
     - EN low switches the core and the EA off: MOFF holds the core's nb at VSS, MED the EA output, MGD the gate of
       MN, and the hold, the ramp, the least load and the replica's comparison are all off; MHB, MTE, MRE and MFE
       hold the VIN-domain nodes at the levels that hold.
     - The leak bench, whose reading fails unless the gate of MN is at most 10 mV, the drop across Rs under 2 %
       of its design value and VOUT between 0 and its target: 0.15 to 82.2 nA over the nine corners, VOUT at 0.26
       to 0.44 V (``tests/test_start_reading.py`` holds each check just inside and just outside).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 36 30

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - F1
     - At 85 C the native follower carries 0.1 mA with its gate -0.04 to +0.07 V from VOUT, so a release that
       waits for the gate to reach VOUT came at sf, 85 C, VIN 3.6 V only after VOUT had passed 1.32 V.
     - Blocks startup_peak at sf, 85 C
     - The release waits for a scaled native replica of MN to carry a share of the least load, and the ramp stops
       once the core runs and the tap passes Vref. The replica gates the release alone.
     - MR (1 : 66) against comparator_share of Ib, so that the threshold in MN is 37 to 68 uA over the corners
       (half of 0.1 mA at tt), with MPL drawing the least load while held; ``tests/test_start_sequence.py``
       finds the trip within 5 % of the sizer's threshold at ss, -40 C and sf, 85 C, and starts the block with
       no load at tt and ff, 85 C, where run stays high for 50 us. The startup bench at sf_hot, VIN 3.6 V,
       0.1 mA and 100 pF peaks at 1.228 V.
   * - F2
     - Regulation windows set around the sizer's nominal point would void the faulted runs of m11_w_doubled,
       whose Vref is about 13 % low, instead of failing its row, and applied at EN-low points they would fail a
       sound design's EN-low state on five counts.
     - A planted fault goes uncaught
     - The windows apply only where the block is enabled and regulating, and are relative to the run's own Vref
       and VIN. EN-low points check the gate at VSS, the core current under a floor and VOUT between 0 and its
       target.
     - The dc, loop, psrr and startup benches read the windows after each run (run high among them since the
       start-up sequence, M4), and m11_w_doubled fails vout_low in the sign-off run. The leak bench's reading
       checks the EN-low state instead, and the startup bench's starts from the EN-low state are judged only at
       their end.

Fifth review
------------

A probe of the block's schematic tried starts that the benches did not make, with EN tied to VIN while VIN ramps
from zero. The fix was reviewed again for failures at limits and mode changes, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 36 30

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - F3
     - EN tied to VIN on a ramp from zero: at ss, -40 C (50 us, 5 mA, 100 pF) the release came at VIN 1.54 V with
       VOUT at 0.87 V and peaked at 1.326 V; at ff, 85 C (100 us, 0.1 mA, 20 pF) the replica read high until VIN
       1.73 V and VOUT peaked at 1.328 V; at sf, 85 C (1 ms, 5 mA) run rose twice.
     - Blocks startup_peak and the single release
     - The VIN detector holds the block in its EN-low state under its threshold (ena, the NAND of EN and vok).
       The second part, a release that also waits for the tap to pass Vref, is not built: gated on the tap's
       comparison the release came with VOUT up to 0.19 V over its target at ss, -40 C, and three attempts did
       not bring the peak under 1.32 V (``doc/prereg.rst``, "VIN detector").
     - The startup bench's ramps of 50 us and 1 ms and its dip at every corner and combination, one release in
       each; ``tests/test_supply_cases.py`` runs the three cases, each with one release and a peak under 1.32 V
       (1.194, 1.228 and 1.193 V).
   * - F4
     - A supply start timed from EN at half of VIN reads hundreds of microseconds on a slow ramp, and a dip gives
       no EN edge to time.
     - Blocks startup_time and the fault startup_removed
     - A supply start is timed from VIN rising through 2.2 V, and one settled by then reads zero.
     - ``tests/test_start_reading.py``: a start settled before 2.2 V reads zero, one settling 21.5 us after it
       prints 21.5 us, a dip with EN following VIN is timed from VIN's return, two releases print 2.
   * - F5
     - A detector that must prove the headroom to regulate needs a window of 1.87 to 2.15 V, which no threshold of
       a 5 V device holds.
     - Blocks startup_peak at the hot corners or every 2.2 V row at ss, -40 C
     - The detector compares the divided VIN with the difference of an enhancement and a native threshold (0.627
       to 0.693 V over the corners), and guards the VIN-domain comparisons only.
     - The sizer's checks, by its prediction: the rising threshold less 3 sigma lies 28.9 mV or more above the
       comparisons' least VIN, and plus 3 sigma 61.8 mV or more under 2.2 V, at every corner and resistor corner;
       ``tests/test_detector.py`` on the product's macro, whose slow-ramp threshold at fs, -40 C (2.123 V) with
       the sizer's 3 sigma (42 mV) leaves 35 mV under 2.2 V.
   * - F6
     - With the extracted block the sign-off outgrows the 60 minutes of CI; a 1 ms ramp at 20 ns steps costs
       about 65 s a run.
     - Fails the specification's 60-minute CI
     - The supply ramps integrate the held part in steps of up to 0.5 us and stop it on the detector's output;
       the start runs at 50 ns steps. The benches' cost as a whole is the next repair's.
     - ``.ci/run`` timed on two cores (the closing note of the change).
   * - F7
     - The quiescent current at ff, 85 C, low resistance, VIN 3.6 V reached 29.64 uA with res_xhigh_po's slope
       applied, leaving no room for the detector.
     - Misses quiescent_current at a crossing
     - The sizer checks the row at every process, temperature, VIN and resistor corner with the slope applied and
       holds it at 28.5 uA; it now chooses M6 at four times M5 (from five) and M7 at six instances.
     - The sizer's check (28.00 uA at ff, 85 C, low resistance, VIN 3.6 V, with the slope); the crossings on the
       schematic without the slope (26.47 uA worst). The crossings with the slope are not run: a corner's
       parameter of the sheet resistance left signoff's library unchanged.
