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
     - Not covered yet, because the comparison is not built (pending row cowlregsizer:compare). The ea bench
       already feeds prereg_ea from its own 1.2 V source.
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
       ss and -40 C and 96 mV at its worst corner, and ``compare --core`` holds the predicted Vref within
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
       EA's supply from VOUT) sets Cc for 55 degrees at every corner, load and capacitance. The loop bench is
       not built yet (pending row prereg:spec:phase_margin).
   * - DR6
     - While the core is off, a floating EA output lets Cc park VOUT at 0.3 to 0.6 V, below what the core needs
       to start.
     - Blocks startup_time and duty_cycle
     - Replaced by the start-up sequence of R2-1 and R2-2.
     - Not covered yet (pending rows prereg:spec:startup_time and prereg:spec:duty_cycle).
   * - DR7
     - With the start-up device removed, VOUT parks near 0.8 V and a settling time taken against the run's own
       final value passes.
     - A planted fault passes
     - startup_time is measured against the corner's trimmed VOUT, a run that never enters the band prints a
       time past the limit, and every transient bench checks the core current.
     - Not covered yet (pending row cowlregsizer:fault:startup_removed). Note that the core alone, without
       its injection, starts by itself at ff and 85 C, so the fault must be judged where it stays off.
   * - DR8
     - With EN low and the divider connected, 0.15 to 0.9 uA flows from VIN.
     - Blocks disabled_leakage
     - An EN switch opens the foot of the divider.
     - Not covered yet (pending row stretch:disabled_leakage).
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
     - Not covered yet (pending rows stretch:step_peak and stretch:step_dip).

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
     - Not covered yet, because the hold and the startup bench of the block are not built (pending row
       prereg:spec:startup_peak). The core's run signal, which releases the hold, rises exactly once in every
       start of the comparison.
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
     - The release also waits for the gate of MN to come up to VOUT.
     - Not covered yet (pending row prereg:spec:duty_cycle).
   * - R3-2
     - The injection into M11 raises every NMOS copy of the core current, so a detector on that side can read a
       dead core as running.
     - Threatens duty_cycle and startup_time
     - The sequence reads a copy of M8's current, the PMOS side, which the injection cannot raise.
     - A test of the core on a stepped rail at ss and -40 C, where 10 us at 0.4 V brings run low and keeps it
       low while the injection runs, and the core restarts when the rail returns.
