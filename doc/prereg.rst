prereg: self-referenced pre-regulator
=====================================

The pre-regulator makes the 1.2 V rail VOUT from VIN (2.2 to 3.6 V). Its bias core (``prereg_core``) and error
amplifier (``prereg_ea``) run from VOUT. The EA compares the divider's tap with the core's reference and drives a
buffer on VIN (M5, M6, M7 and R3), which drives the gate of the native source follower MN from VIN to VOUT. Cc
splits the EA and buffer poles. A binary trim at the foot of the divider sets VOUT once, in production at 27 C.

EN low switches the core and the EA off and holds the gate of MN at VSS. When EN rises, a start-up sequence holds
the buffer, ramps the gate of MN and releases the loop once the core runs and a replica of MN reads that MN can
carry the least load (`Start-up and enable`_). The benches take their operating points from a power-up of the
block (`Operating points`_).

Ports
-----

========= ========= ====== ===================================================================================
Port      Direction Domain Function
========= ========= ====== ===================================================================================
VIN       supply    VIN    2.2 to 3.6 V
VOUT      output    VOUT   the regulated rail, which also feeds the core and the EA
VSNS      input     VOUT   top of the divider, joined to VOUT at the load (the loop bench breaks the loop here)
EN        input     VIN    high enables the block
TRIM0..4  input     VOUT   trim code, TRIM4 the most significant bit; a high bit shorts its segment
VSS       ground           substrate and return
========= ========= ====== ===================================================================================

Circuit
-------

The sizes below are those of ``build/prereg/sizing.json``, written by ``cowlregsizer size spec/prereg.toml`` on the
tables of ``doc/reports/tables.md``. Devices repeated in count are separate instances.

======= ==================== ============================ =====================================================
Device  Type                 Size                         Function
======= ==================== ============================ =====================================================
MN      nfet_03v3_nvt        3 x W50/L0.6                 pass device, a follower from VIN to VOUT
M7      nfet_g5v0d10v5       6 x W5/L0.5                  buffer, common source, gate on the EA output
M5      pfet_g5v0d10v5       W5/L2                        diode, carries Ib from the core's M13
M6      pfet_g5v0d10v5       4 x W5/L2                    pull-up of the gate of MN, four times M5
MC      nfet_05v0_nvt        W10/L2                       native cascode of the domain crossing, gate on VOUT
R3      res_xhigh_po         W0.35/L135.6, 1.0 MOhm       pull-up of the gate of MN
Cc      cap_mim_m3_1         45.5 x 45.5 um, 4.17 pF      from the EA output (top plate) to the gate of MN
R0      res_xhigh_po         W1/L113.8, 241.2 kOhm        VSNS to the tap at M1
R1      res_xhigh_po         W1/L116.7, 247.2 kOhm        the tap to the trim segments
RT0..4  res_xhigh_po         7.44 kOhm times 1 to 16      binary trim segments, RT4 on top
MTR0..4 nfet_01v8_lvt        W4/L0.5                      trim switches, each across its segment
MEN     nfet_g5v0d10v5       W5/L0.5                      opens the foot of the divider when EN is low
MS3,MS6 pfet_g5v0d10v5       W5/L0.5                      open R3 and M6 until the release (run low)
MS7     nfet_g5v0d10v5       4 x W10/L0.5                 M7's series switch in its source, closed at the release
MGD     nfet_g5v0d10v5       W5/L0.5                      holds the gate of MN at VSS when EN is low
MED     nfet_g5v0d10v5       W5/L0.5                      holds the EA output at VSS when EN is low
MH      nfet_g5v0d10v5       19 x W5/L0.5                 replica of M7: holds the EA output at M7's VGS while held
RH      res_xhigh_po         W0.35/L19.1, 140.3 kOhm      feeds MH from VIN while held (MHS, MHW switch it)
RSU     res_xhigh_po         W0.35/L87.9, 648.2 kOhm      the ramp of the gate of MN from VIN while held
MSU1..3 pfet_g5v0d10v5       W5/L0.5                      switch the ramp: on while held, off once the core is
                                                          above and the tap has passed Vref
M1C,M2C nfet_01v8_lvt        W4/L1                        the tap against Vref, on a copy of the EA's tail (MTC)
MCC     nfet_05v0_nvt        W10/L2                       native cascode of that comparison into the VIN domain
MPL     nfet_g5v0d10v5       W2.32/L1                     draws the least load from VOUT while held
MR      nfet_03v3_nvt        W2.273/L0.6                  replica of MN, 1 : 66, gate on the gate of MN, source on
                                                          VOUT
MRT     pfet_g5v0d10v5       2 x W5/L2                    feeds MR with 2 Ib; MFC folds the rest against MDK's Ib
RVH,RVA res_xhigh_po         W0.35/L298.9, 2.20 MOhm;     the VIN detector's divider from VIN to vx; MVH shorts
                             W0.35/L2374.7, 17.5 MOhm     RVH once the detector reads VIN over its threshold
RVB     res_xhigh_po         W0.35/L1692.6, 12.5 MOhm     vx to vn, the top of MV0
MV0,MV1 nfet_05v0_nvt        W2/L8                        MV0 a native diode under the divider, MV1 its copy
MVQ,MVM pfet_g5v0d10v5       W16/L4                       mirror MV1's current into vd, the pull-up of MVC
MVC     nfet_g5v0d10v5       W1/L4                        pulls vd down once vx passes vn by VGS(MVC) - VGS(MV0)
MVK     nfet_05v0_nvt        W1/L8                        native at zero VGS: keeps vd up under every threshold
MVE     nfet_g5v0d10v5       W2/L0.5                      opens the detector's paths from VIN while EN is low
MVH     pfet_g5v0d10v5       W1/L0.5                      shorts RVH once vd falls (hysteresis)
MVL     pfet_g5v0d10v5       W2/L0.5                      holds vd at VIN while EN is low
======= ==================== ============================ =====================================================

The sequence's logic gates (held, hb, runb, ts, vok and the NAND of EN and vok that makes enb) are pairs of LOGICN (nfet_g5v0d10v5 W1/L0.5) and LOGICP
(pfet_g5v0d10v5 W2/L0.5). ``doc/prereg_core.rst`` gives the core's devices, the injection and run.

Sizing
------

``cowlregsizer size spec/prereg.toml`` reads the corners, loads, capacitances, VIN range and VOUT band from the
locked specification (``signoff/prereg.limits.toml``), its own targets from ``spec/prereg.toml`` and the hand
choices and candidate counts from ``cowlregsizer/sizing/prereg.yaml``. It sizes from the output back, and every
check that fails stops it with one line naming the check, the corner and the margin.

The specification's ``limits`` key names the limits file relative to the specification's own folder. Every field
below is checked before anything is sized. A field out of its range, of the wrong type, missing or unknown (a
misspelt key) stops the sizer with exit 2 and one line naming the file and the field, and the earlier
``sizing.json`` is left as it was. A lookup that still falls outside a table names the fields that set the point
(the corner of the limits, or the specification's temperature and VIN) beside the table's own words.

=============================== ====== ===================================================================
Field of ``spec/prereg.toml``   Unit   Range
=============================== ====== ===================================================================
conditions.trim_temperature     C      inside every table's temperature axis
conditions.temperatures         C      a list of distinct temperatures, each inside every table's axis
conditions.vin                  V      the specification's VIN range (2.2 to 3.6 V)
conditions.line_load            A      the specification's load range (0.1 to 5 mA)
targets.phase_margin            deg    at least the phase_margin row (45), at most 180
targets.gain_margin_low         dB     above 0, under 200 (the value that marks an unbounded margin)
targets.quiescent_current       A      above 0, at most the quiescent_current row (30 uA)
targets.window_margin           V      above 0, under the vout_low row
targets.m6_headroom             V      above 0, under the lowest VIN
targets.crossing_vout           V      above 0, under the vout_low row
targets.crossing_headroom       V      above 0, under crossing_vout
=============================== ====== ===================================================================

In ``prereg.yaml`` every device of the block must be listed with its type (one of the six tables), a width above
0, a whole count of at least 1 and a length that one model bin of its table holds. The divider and R3 must be at
least 0.35 um wide (the narrowest res_xhigh_po), the trim holds 1 to 8 bits, the candidate counts are whole
numbers above 0 and the Cc step lies above 0 and at most 200 um.

The sizer is split by concern under ``cowlregsizer/sizing/``: ``specification.py`` (the specification, the
choices, their checks and the design checks' table), ``divider.py`` (divider and trim), ``operating_point.py``
(the block's DC point at a corner), ``loop.py`` (the small-signal loop model), ``mismatch.py``,
``sizing_file.py`` (``sizing.json`` and its summary) and ``prereg.py`` (the steps below).

#. The core is sized as ``doc/prereg_core.rst`` describes, and Ib and Vref are solved from the tables at every
   process corner, temperature and sheet resistance of res_xhigh_po (1700, 2000 and 2300 Ohm per square, from
   the kit's parameter files).
#. Mismatch. One sigma of untrimmed VOUT is estimated from the kit's Pelgrom coefficients: the reference current
   (M14 against M9), the beta multiplier (M8, M9, M10, M11 and Rs), D0, R2, the EA's offset and the divider. It
   comes to 22.8 to 24.8 mV, so 3 sigma is 74.5 mV at worst.
#. Divider and trim. R0 and R1 carry 2 uA at the middle code. The five binary segments are chosen so that code 0
   brings the highest untrimmed VOUT at 27 C (fs with high resistance) plus 3 sigma down to 1.20 V, and code 31
   brings the lowest (sf) less 3 sigma up to it. The trim covers that range and no more. Its segment is
   7.44 kOhm.
#. MN. The fewest instances whose gate, at 5 mA and VIN of 2.2 V, leaves M6 0.3 V under VIN. Three leave
   0.345 V at fs_hot.
#. M6. The largest ratio to M5 whose quiescent current, at its worst corner and VIN, is at most 27 uA. Five
   times M5 gives 25.8 uA at ss_hot and VIN 3.6 V (DR9).
#. M7. The count whose VGS lies furthest inside the EA output window (M2 and M4 saturated with VOUT at 1.14 V).
   Eight units leave 114 mV at sf_hot, VIN 2.2 V and 5 mA, against 100 mV (DR4).
#. Domain crossing. With VOUT at 0.5 V, the native cascode still leaves M13 0.21 V of drain (fs_cold).
#. Cc. The smallest square Cc, in steps of 0.5 um on its side, with a phase margin of 55 degrees at every corner,
   VIN, load and capacitance of the specification. The margin is that of a small-signal model of the block built
   from the tables: the EA with its mirror and tail, the core's beta multiplier, reference branch and tail bias on
   VOUT, the buffer, MN with its bootstrapped gate capacitance, the divider tap, the load, and what the start-up
   sequence leaves on the EA output once released (MH and MED, 74 fF at tt; MH is sized before Cc). It is read
   as the loop bench will read it, by a probe between VOUT and VSNS, so that VOUT's own paths into the EA through
   its supply, VREF and VBN are in it. The worst case is ss_hot, VIN 2.2 V, 0.1 mA and 100 pF, at 55.3 degrees.

At tt, 27 C, VIN 2.2 V, 0.1 mA and 20 pF the sizer's loop has an EA gain of 93, a buffer gain of 23 and a
follower gain of 0.85, with beta1 of 0.58. Its uncompensated poles lie at 0.29 MHz (EA), 12 MHz (buffer),
23 MHz (output), 3.7 MHz (tap) and 3.3 MHz (the EA's mirror). Cc moves the EA and buffer poles to 403 Hz and
85 MHz, with its right-half-plane zero at 4.1 MHz, and the crossover lies at 0.42 MHz.

The loop bench holds this model to ngspice at every corner of the specification, and ``cowlregsizer compare`` at
every process corner and temperature of the grid (`Loop, PSRR and leakage benches`_, `Predictions beside
ngspice`_).

The lower gain margin
~~~~~~~~~~~~~~~~~~~~~

The core and the EA run from VOUT, so VOUT reaches the EA by two paths besides the divider. Vref follows VOUT
through the output resistance of M14 and the PMOS side of the beta multiplier and drives M2, which is a positive
path. The EA output follows its own rail, which is a negative path through the buffer and MN. The positive path is
the stronger, so the loop gain that a probe at VSNS reads is negative at low frequency. The loop is then
conditionally stable, and it turns unstable if the gain through VSNS falls far enough. The lower gain margin
(gain_margin_low) is the least magnitude above unity at which the probe's loop gain crosses -180 degrees, in dB.
The response at the lowest frequency of the sweep stands for DC, and a loop gain that never crosses is given as
200 dB.

At DC the probe reads::

    T(0)   = A beta1 / (1 - A k + A b / a)
    |T(0)| = beta1 / (k - 1/A - b/a)        where A k > 1 + A b / a

A is the forward gain from the tap to VOUT, beta1 = R1 / (R0 + R1), k = dVref/dVOUT, a is the EA's gain from the
tap and b is the gain from VOUT to the EA output with both EA inputs held. A lies between 1500 and 2200, so the
margin is set by k against the EA's rail gain referred to its input (b/a). At tt, 27 C, VIN 2.2 V, 0.1 mA and
20 pF, k is 0.0619, b/a is 0.0106 and beta1 is 0.583, which gives 21.2 dB. Without the rail path the same figures
would give 19.5 dB.

The sizer reads the margin from the probe response of its small-signal model with the chosen Cc, at the loop
bench's frequencies (10 Hz to 10 GHz, 20 points a decade) and with the reading that signoff runs after the loop
bench (``cowlregsizer.reading.gain_margin_low``). It does so at every corner, VIN, load and capacitance of the
phase margin and at every point of the grid, and stops with one line naming the worst point where the least
prediction is under ``targets.gain_margin_low``. Beside each phase margin, ``sizing.json`` holds:

================== ===== ===========================================================================================
Field              Unit  Meaning
================== ===== ===========================================================================================
gain_margin_low    dB    the prediction, 200 where the margin is unbounded
gain_margin_low_hz Hz    the frequency where it is read, null where the margin is unbounded
k                  V/V   Vref with VOUT driven by 1 V and VSNS held at 0 V, from the model's DC solution
beta1              V/V   R1 / (R0 + R1) at the corner's trim code
forward_gain       V/V   the EA output per volt at the tap (VREF and VOUT held), times VOUT per volt at the EA output
ea_rail_gain       V/V   the EA output per volt on VOUT, with the tap and VREF held (b)
================== ===== ===========================================================================================

``test_lower_margin_at_tt_by_hand`` computes abs(T(0)) from these fields and the lumped EA gain (``ea_gain``,
gm1 times the EA's output resistance) at tt and holds it to the sizer's prediction within 10 %. Leaving out the
rail path reads 17 % low there, and a factor of 2 fails by far.

The sizer's figures below are from ``cowlregsizer size spec/prereg.toml`` with the sizing above, and the bench's
from ``signoff run signoff/prereg.toml`` on the schematic (the least of the eight combinations of each corner, each
at 5 mA). At every corner the sizer's least margin is read at 10 Hz, at 5 mA and 100 pF, and the margin moves by less than 0.15 dB over the VINs, loads and
capacitances, since 10 Hz lies far under every pole of the loop.

=========== ================= ====================== ====== =================
Corner      Least, sizer (dB) At (VIN, load, CL)     k      Least, bench (dB)
=========== ================= ====================== ====== =================
tt          21.19             2.2 V, 5 mA, 100 pF    0.0619 21.54
ss_cold     21.10             2.2 V, 5 mA, 100 pF    0.0663 21.62
ss_hot      20.59             3.6 V, 5 mA, 100 pF    0.0674 20.98
ff_cold     21.24             3.6 V, 5 mA, 100 pF    0.0605 21.56
ff_hot      20.93             3.6 V, 5 mA, 100 pF    0.0608 21.13
sf_cold     20.19             3.6 V, 5 mA, 100 pF    0.0659 20.59
sf_hot      20.51             3.6 V, 5 mA, 100 pF    0.0624 20.75
fs_cold     22.10             2.2 V, 5 mA, 100 pF    0.0619 22.53
fs_hot      20.69             2.2 V, 5 mA, 100 pF    0.0676 21.02
=========== ================= ====================== ====== =================

The least is 20.19 dB at sf_cold, VIN 3.6 V, 5 mA and 100 pF, against the target of 12 dB.
``cowlregsizer compare`` holds the prediction to the loop bench at the fifteen points of the grid, where the sizer
reads 0.2 to 0.6 dB under ngspice (worst ratio of the linear magnitudes 0.937, at ss, -40 C, 0.1 mA and 100 pF,
in ``doc/reports/compare.md``).

Operating points
----------------

The block's DC equations have solutions besides the regulating one: the state with no current in the core, states
with VOUT parked near 0.75 V, and states that cannot be real (VOUT of 14.45 V on a 3.6 V input). ngspice's
convergence aids land in them, and the gmin steps on the way overflow the body term of res_xhigh_po, which prints
an 'Error:' line and voids a run under signoff. No bench therefore solves the block from scratch. Each analysis
starts from the state that a power-up leaves:

#. Every node set goes back to zero, since with ``uic`` ngspice starts a transient from the node sets where it
   has no ``.ic``. A transient with every node at zero then ramps VIN from 0 V in 10 us with EN following it (the
   start-up sequence runs on the way), applies the bench's load from 20 to 30 us, once VOUT has come up, and runs
   to 60 us in steps of at most 0.5 us. The leak bench and the startup bench's EN-low state keep EN low
   throughout.
#. The voltage of every net of the block at 60 us goes into a parameter, one for each net (58 of them, listed by
   ``cowlregsizer.netlist.inner_nets`` from the rendered netlists), and each net carries a node set on its
   parameter. ``alterparam`` and ``reset`` apply them, and ``reset`` also brings back the corner's temperature.
#. The next ``op`` or DC sweep starts from those node sets and converges in Newton's method alone.

A ``reset`` re-evaluates the kit's model parameters, so a bench resets only before an analysis that follows a
change, and one reset applies every change made since the last. The power-up's largest step is 0.5 us. On one
core, a run of the startup bench at ss_cold, VIN 3.6 V, 0.1 mA and 100 pF took 11.5 s before, 10.9 s with the
resets that followed one another taken out, and then 9.7 s with a step of 0.5 us and 8.8 s with 1 us; a run of
the loop bench there at VIN 2.2 V took 4.7, 4.5, 3.4 and 3.1 s. Both printed the same figures throughout. A step
of 1 us gave the same figures as the sign-off run at 0.2 us over all five benches at ss_cold (``signoff sim``,
one restart time 0.1 ns apart), but in the sign-off run's copy with the fault m11_w_doubled the dc bench's
power-up at fs_cold and VIN 2.2 V ended on a state that cannot be real, with the tap at -494 V, and the fault went
uncaught; at 0.5 and 0.4 us the same deck regulated. The starts themselves keep their 20 ns step: at 50 ns the
peak of the same start read 0.5 mV low.

The startup bench, whose supply starts had doubled its cost, resets five times in place of nine: every analysis
that starts from every node at zero (the target's power-up, the start from zero, the EN-low power-up and the held
parts of the supply starts) runs from the same zero node sets, one after another, with its sources set by
``alter``, which needs no reset; the states that the restart and the supply starts go on from are kept in
variables and applied by a reset each afterwards. A reset re-reads the kit's models, about 0.5 s of a run of 19 to
20 s at ff_cold, VIN 2.2 V, 0.1 mA and 100 pF. The target's power-up draws the bench's load as the starts do
(``BSTART``, in proportion to VOUT and while EN is high) in place of the trim search's ramped current source; a
node of its own for the start's load in place of the parameter sent the trim search's second sweep into gmin steps.
That run printed the same figures with nine resets and with five, to every digit but the peak of the 1 ms ramp
(0.08 mV). A power-up of 40 us in place of 60 us cost a quarter less in a run of the fault cc_tenth, whose loop
oscillates through its power-ups, but with the load from 15 to 20 us, and also from 20 to 30 us, the dc bench's
power-up at 27 C at tt and VIN 3.6 V stopped on a time step too small and its operating points fell into gmin steps,
so the power-up stays at 60 us.

A bench runs this twice: once at 27 C and the middle code, from which the trim search sweeps the code up and
down, and once at the corner's temperature and the code found. A DC sweep of VIN from 3.6 V at sf_cold failed
Newton's method at every point below about 3.4 V and fell back on gmin steps, so the dc bench reads the line
regulation from two more power-ups, one at each end of the VIN range. The load and the code are swept by DC from
the power-up's state, the load in steps of 0.1 mA.

Where the block regulates, each bench writes the nets that show it (``regulation-LABEL``, by ``wrdata``) and
signoff runs ``cowlregsizer read BENCH FOLDER`` after the run (the bench's ``post``). The reading fails the run
unless, at every point:

================ ==========================================================================================
Quantity         Window
================ ==========================================================================================
tap against Vref within 15 mV on either side
drop across Rs   at least half the least design value of any corner (28.05 mV), so the core current is too
VOUT             above 0 V and under VIN
gate of MN       above 0 V and under VIN
================ ==========================================================================================

The windows follow the run's own Vref and VIN, not the sizer's nominal point, so a fault that moves VOUT fails its
row instead of voiding the run. The fault m11_w_doubled (Vref about 13 % low) now fails vout_low in the
sign-off run. The tap window holds the EA's offset (3 sigma of 6 mV by the ea_offset row) and its systematic part
(2.3 mV at sf_cold). Over 40 mismatch samples at sf_cold the tap sat at most 8.2 mV from Vref, while VOUT parked
at 0.95 V, as in one of the review's samples, would put the tap about 100 mV under Vref. ``tests/test_reading.py`` holds each window with cases just inside
and just outside on both sides.

The mismatch samples of the dc bench that the design review's Monte Carlo found void or on a state that cannot
be real (sf_cold seeds 7105, 7109, 7122, 7127, 7132 and 7133, fs_cold seeds 7105, 7111, 7113, 7116, 7124, 7126,
7132 and 7133) are fixed cases in ``tests/cases/dc_samples.toml``, each run as signoff builds a sample
(``tests/test_samples.py``). Every one finishes with no error, regulates, and lands at 1.2053 to 1.2196 V trimmed,
with the code found at 27 C within 7.43 mV of 1.20 V.

Mismatch and PVT crossings
--------------------------

``signoff sim signoff/prereg.toml dc loop psrr --schematic --samples 40`` at each of the nine corners ran
360 mismatch samples of each bench (1080 in all). None was void, no log shows a gmin step, and every run passed the
reading. Over those samples the trimmed VOUT of the dc bench lay between 1.1972 and 1.2216 V, the quiescent current
reached 28.29 uA (ss_hot), the loop bench's phase margin fell to 52.1 degrees (ss_hot, 0.1 mA, 100 pF, the
corner's VIN) and its gain_margin_low to 19.61 dB (fs_hot), and psrr_10k to 47.4 dB (ff_hot). These samples ran
before the line regulation took a power-up at each end of VIN, so their line_reg at tt (VIN 3.0 V) spans only
3.0 to 2.2 V.

Beyond the locked corners, ``make crossings`` runs the dc bench on the schematic at the crossings of
``signoff/prereg.crossings.toml``: each process at -40 and 85 C with the resistor and capacitor corner opposite to
the lock's pairing (ss with high, ff with low, tt, sf and fs with each), 16 in all, each at VIN 2.2 and 3.6 V for
the rows that run at both. ``make slope`` (``cowlregsizer slope``) runs the same bench at the same crossings and at
the nine locked corners on the combined library with res_xhigh_po's body given the older library's temperature
slope (tc1 -1.47e-3 /K and tc2 2.7e-6 /K\ :sup:`2` about 27 C, which reads a resistor of W 1 um and L 33 um within
0.02 % of the older library at -40, 27 and 85 C), since signoff's library drops the slope and the older library has
no bin for MN (the note "The temperature slope of res_xhigh_po in ngspice"). It writes
``doc/reports/slope.md``, holds each dc row of the locked limits to its bar and each run's regulation files to the
reading's windows; ``tests/test_slope.py`` holds the sloped resistor against the slope's factor by hand and the
older library's figures. Both runs below are at commit 6e75418, with the VIN detector in place. Every run finished
with no error, regulated, and held every dc row:

=============== ======= ======= ======== ======== ======= ======= ======= ======= =======
Crossing        VOUT    VOUT    Load reg Line reg Iq most VOUT    VOUT    Line reg Iq most
                least   most    (mV)     (mV/V)   (uA)    least,  most,   slope    slope
                (V)     (V)                               slope   slope   (mV/V)   (uA)
                                                          (V)     (V)
=============== ======= ======= ======== ======== ======= ======= ======= ======= =======
ss_cold_high    1.2065  1.2075  0.31     0.49     14.84   1.1972  1.1982  0.49     13.42
ss_hot_high     1.1985  1.1998  0.44     0.63     18.86   1.2067  1.2080  0.65     20.40
ff_cold_low     1.2116  1.2126  0.29     0.48     21.16   1.2019  1.2028  0.47     19.11
ff_hot_low      1.2091  1.2104  0.45     0.67     26.47   1.2175  1.2189  0.69     28.64
tt_cold_low     1.2055  1.2160  0.29     0.50     20.43   1.1959  1.2064  0.48     18.44
tt_cold_high    1.2129  1.2138  0.31     0.47     15.31   1.2034  1.2043  0.46     13.85
tt_hot_low      1.2022  1.2120  0.42     0.67     25.67   1.2106  1.2204  0.69     27.79
tt_hot_high     1.2045  1.2057  0.45     0.61     19.17   1.2127  1.2140  0.62     20.75
sf_cold_low     1.2144  1.2154  0.31     0.54     20.41   1.2040  1.2050  0.53     18.42
sf_cold_high    1.2151  1.2162  0.33     0.51     15.27   1.2049  1.2059  0.50     13.81
sf_hot_low      1.2102  1.2117  0.50     0.74     25.69   1.2192  1.2208  0.77     27.82
sf_hot_high     1.2055  1.2069  0.54     0.69     19.16   1.2144  1.2159  0.71     20.72
fs_cold_low     1.2085  1.2094  0.31     0.49     20.47   1.1995  1.2005  0.47     18.48
fs_cold_high    1.2115  1.2124  0.31     0.45     15.34   1.2027  1.2036  0.45     13.87
fs_hot_low      1.2082  1.2094  0.41     0.61     25.95   1.2158  1.2171  0.64     28.07
fs_hot_high     1.2085  1.2096  0.42     0.56     19.39   1.2159  1.2171  0.58     20.97
=============== ======= ======= ======== ======== ======= ======= ======= ======= =======

At tt with low resistance the trim search finds different codes at VIN 2.2 and 3.6 V, which is the spread of VOUT
there. The slope moves VOUT down by about 9 mV at -40 C and up by about 9 mV at 85 C (Vref's cancellation of the
resistors is not exact) and raises the quiescent current at 85 C: the least margin of quiescent_current is 1.36 uA,
28.64 uA at ff_hot_low and VIN 3.6 V against 30 uA, where the sizer, which carries the slope in its check,
predicted 28.00 uA at ff, 85 C, low resistance and 3.6 V against its own target of 28.5 uA. Over the nine locked
corners with the slope the worst figures are in ``doc/reports/slope.md``.

Predictions beside the dc bench
-------------------------------

The dc bench (``build/benches/dc.sp``) searches the trim code at 27 C in the corner's process and sample, goes
back to the corner's temperature, and prints the least and greatest VOUT over the loads at the run's VIN
(vout_min, vout_max), the load regulation between 0.1 and 5 mA, the line regulation at 1 mA from 2.2 to 3.6 V,
the quiescent current (VIN current less the load, the greater of the two loads), the untrimmed VOUT at the middle
code less 1.20 V (vout_raw), the code, the error of the code found at 27 C (trim_error, mV) and the least voltage
across Rs that it read (core_drop, mV). ``test_dc_bench_fails_on_a_core_just_under_its_floor`` holds the reading
to a floor 1 % above and 1 % under the drop that the bench reads at tt.

The figures below are from ``signoff run signoff/prereg.toml`` on the schematic (the block has no layout yet) and
from the sizing above. The sizer predicts the trimmed VOUT at the light load and the quiescent current at the
corner's VIN.

=========== ===== ================= ================== =============== ========= ============= ===============
Corner      VIN   Trim code, bench  VOUT, bench (V)    VOUT, sizer (V) Load reg  Line reg      Iq, bench /
            (V)   / sizer                                              (mV)      (mV/V)        sizer (uA)
=========== ===== ================= ================== =============== ========= ============= ===============
tt          2.2   20 / 19           1.2017 to 1.2020   1.1993          0.35      0.53          17.06 / 17.52
tt          3.6   20 / 19           1.2025 to 1.2027   1.1993          0.27      0.53          20.30 / 19.92
ss_cold     2.2   15 / 14           1.2108 to 1.2111   1.2049          0.28      0.50          16.38 / 17.37
ss_cold     3.6   15 / 14           1.2116 to 1.2118   1.2049          0.21      0.50          20.36 / 20.19
ss_hot      2.2   15 / 14           1.2062 to 1.2066   1.2064          0.40      0.66          22.06 / 22.97
ss_hot      3.6   15 / 14           1.2071 to 1.2075   1.2064          0.32      0.66          26.20 / 25.80
ff_cold     2.2   24 / 23           1.2119 to 1.2122   1.2071          0.30      0.44          13.17 / 13.42
ff_cold     3.6   24 / 23           1.2125 to 1.2127   1.2071          0.21      0.44          16.31 / 15.51
ff_hot      2.2   24 / 23           1.2057 to 1.2062   1.2076          0.46      0.59          17.64 / 17.65
ff_hot      3.6   24 / 23           1.2066 to 1.2070   1.2076          0.34      0.59          20.45 / 19.74
sf_cold     2.2   26 / 25           1.2136 to 1.2139   1.2052          0.30      0.50          14.44 / 15.01
sf_cold     3.6   26 / 25           1.2143 to 1.2146   1.2052          0.22      0.50          17.90 / 17.40
sf_hot      2.2   26 / 25           1.2065 to 1.2070   1.2041          0.50      0.69          19.37 / 19.78
sf_hot      3.6   26 / 25           1.2076 to 1.2080   1.2041          0.37      0.69          22.59 / 22.18
fs_cold     2.2   13 / 12           1.2133 to 1.2136   1.2101          0.28      0.44          14.63 / 15.19
fs_cold     3.6   13 / 12           1.2140 to 1.2142   1.2101          0.21      0.44          18.01 / 17.59
fs_hot      2.2   13 / 12           1.2116 to 1.2120   1.2157          0.39      0.56          19.79 / 20.09
fs_hot      3.6   13 / 12           1.2124 to 1.2127   1.2157          0.31      0.56          22.99 / 22.49
=========== ===== ================= ================== =============== ========= ============= ===============

The bench finds a code one above the sizer's at every corner, because the tables put Vref about 0.5 % above
ngspice (``doc/reports/compare.md``). At tt and 27 C, ``test_predictions_beside_the_dc_bench_at_tt`` runs
the bench and prints the sizer's untrimmed VOUT at the middle code (1.168 V) beside the bench's (1.158 V) and its
quiescent current (18.90 uA) beside the bench's (18.88 uA), and fails outside a ratio of 0.5 to 2.

Over 40 mismatch samples at tt the untrimmed VOUT at the middle code has a sigma of 34.4 mV, 1.5 times the
sizer's 23.6 mV, and the stretch row vout_spread, which reads the mean plus 3 sigma of that error against
30 mV, is missed at 67 mV. The trim brings every sample to within 6 mV of 1.20 V at 27 C (1.1941 to
1.2065 V over both loads).

Start-up and enable
-------------------

The block keeps the four rules of "Start-up and enable" in the architecture and the first part of the fifth. EN
low switches the core and the EA off; when EN rises, the sequence holds the buffer while a ramp brings up the gate
of MN, and releases the loop (the core's signal run) once the core runs and a replica of MN reads that MN can carry
the least load. Every part takes its enable from ena, which is EN only once VIN has passed the VIN detector's
rising threshold, so that while VIN is under it the whole block sits in its EN-low column whatever EN says. The
core's detector, injection and run, with its hysteresis and delay, are described in ``doc/prereg_core.rst``.

====================== =========================== ============================== ================================
Part                   EN low                      Held (EN high, run low)        Released (run high)
====================== =========================== ============================== ================================
ena (EN and the VIN    low (with VIN under the     high                           high
detector)              detector's threshold, also
                       with EN high)
core                   off: MOFF holds nb at VSS,  runs once the injection into   runs
                       the PMOS side rests at VOUT M11 has started it
injection (MI1, MI2,   off                         on while the core current is   off (under 5 pA)
RINJ)                                              under its set threshold
EA                     off (its tail copies the    runs; its output held by MH    drives M7
                       core), output at VSS (MED)
M7                     source switch MS7 open      MS7 open                       MS7 closed
R3, M6                 open (MS3, MS6)             open                           connected
gate of MN             at VSS (MGD)                ramped by RSU until the core   driven by M6, R3 and M7
                                                   is above and the tap has
                                                   passed Vref
MH, RH (hold)          off                         the EA output at a replica of  off
                                                   M7's VGS, 3 times the EA's
                                                   tail at VIN 2.2 V
MPL (least load)       off                         draws the least load from VOUT off
MR and its comparison  off; rep and rep_ok at VIN  MR against comparator_share    off; rep_ok at VIN (MFE)
(MRW, MDW)             (not ok)                    of Ib; rep_ok falls once MR
                                                   carries more
tap comparison (M1C,   off (MTS); tp at VIN (MTE)  on, on the EA's tail bias      off
M2C, MCC)
divider foot (MEN)     open                        closed                         closed
run                    low at once (MCLR and the   set once the core is above and kept by MPK while the core is
                       NOR gate)                   rep_ok is low                  above; falls after the core has
                                                                                  stayed under its clear threshold
                                                                                  for the delay, or at once with EN
====================== =========================== ============================== ================================

VIN detector
~~~~~~~~~~~~

The detector compares a divided VIN with the difference of an enhancement and a native threshold, which moves far
less over process and temperature than either: VGS(nfet_g5v0d10v5) less VGS(nfet_05v0_nvt) at 50 nA/um and L 4 um
lies between 0.627 and 0.693 V over the five process corners from -40 to 85 C, where the enhancement device alone
spans 0.68 to 0.95 V. RVH, RVA and RVB divide VIN into the native diode MV0; MV1, MVQ and MVM copy MV0's current
into vd, so that MVC, at MV0's current density, pulls vd down once vx passes vn by that difference. The rising
threshold is then vn plus the difference over RVB's share of the divider. vd high reads VIN under the threshold.
Under the devices' thresholds nothing conducts but MVK, a native at zero VGS, which keeps vd over half of VIN, so
that the block is held disabled from zero VIN up. MVH shorts RVH once vd falls, which sets the falling threshold
a hysteresis lower. MVE opens every path from VIN and MVL holds vd at VIN while EN is low, so the detector draws
nothing then. The NAND of EN and vok (the inverse of vd) makes enb, and ena is its inverse.

The sizer (``cowlregsizer/sizing/detector.py``) sets the divider's running current at 3.6 V by
``detector.current`` (0.12 uA), chooses RVB's share so that the highest rising threshold plus 3 sigma of mismatch
at any corner of the specification or of the grid at each resistor corner lies ``detector_headroom`` (60 mV) under
VIN 2.2 V, and RVH for a hysteresis of ``detector.hysteresis`` (0.12 V) at tt and 27 C. The thresholds are solved
from the tables, MV0 read at the tables' least VDS of 0.1 V. It then checks the rising threshold less 3 sigma
against the least VIN at which the VIN-domain comparisons read correctly, by ``detector_margin`` (20 mV): the
replica's fold needs VOUT plus M5's VSG less MFC's plus MR's vdsat, and the tap's comparison and the core's copies
of Ib a 5 V PMOS diode's VSG and 0.2 V. The mismatch sigma takes the kit's threshold coefficients of the five
devices of the comparison and the divider's ratio. The detector draws its divider's current and two copies of it
once VIN is over the threshold (0.30 to 0.46 uA at 3.6 V over the corners of the specification), which the
quiescent budget carries.

``tests/test_detector.py`` holds the product's macro at VIN 80 mV either side of each predicted threshold at
sf_hot and ss_cold, and at 0.5 and 1.0 V, and reads the rising threshold on a 2 ms ramp at the nine corners of the
specification. ngspice's thresholds lay from 18 mV under to 38 mV over the sizer's. The sizer's figures below, and
the bench's releases on the supply ramps of the startup bench (VIN at each release, both ramps and both loads and
capacitances), are from the run named in `Supply starts`_.

=========== ======= ======= ======= =========== ========== ===================
Corner      Rising  Falling 3 sigma Comparisons Regulation Releases on the
            V       V       mV      V           at 5 mA, V ramps, VIN in V
=========== ======= ======= ======= =========== ========== ===================
tt          1.891   1.771   41      1.592       1.932      1.910 to 2.074
ss_cold     2.060   1.934   42      1.530       1.946      2.096 to 2.256
ss_hot      1.828   1.710   41      1.646       2.029      1.868 to 2.006
ff_cold     1.980   1.857   42      1.554       1.859      1.983 to 2.204
ff_hot      1.735   1.620   41      1.663       1.925      1.755 to 1.929
sf_cold     1.953   1.831   42      1.524       1.837      1.945 to 2.129
sf_hot      1.713   1.598   41      1.634       1.905      1.738 to 1.892
fs_cold     2.085   1.959   42      1.561       1.970      2.132 to 2.335
fs_hot      1.847   1.729   41      1.678       2.053      1.893 to 2.050
=========== ======= ======= ======= =========== ========== ===================

The sizer predicts a least room of the rising threshold less 3 sigma over the comparisons' bound of 28.9 mV (sf,
85 C, high resistance), and of the rising threshold plus 3 sigma under 2.2 V of 61.8 mV (fs, -40 C, low resistance).
ngspice's rising threshold at fs, -40 C on the 2 ms ramp of ``tests/test_detector.py`` is 2.123 V (nominal
resistance, a run of the test at commit 9828248), 38 mV over the sizer's 2.085 V; with the sizer's 3 sigma of 42 mV
it leaves 35 mV under 2.2 V. At the hot corners the loop needs more VIN at 5 mA than the detector's threshold, so a
supply start at 5 mA there is released in dropout and comes into regulation as VIN rises.

The release's third condition of the fifth rule, that the tap has passed Vref, is not built. Gated on the tap's
comparison (tp), the release came late at every corner tried: at ss, -40 C, VIN 3.6 V, 0.1 mA and 100 pF, Vref
stood at up to 0.88 V while the core started and the ramp carried VOUT past its target before the tap reached it,
and tp fell a few tenths of a microsecond after the crossing, so that VOUT peaked at 1.41 V (untrimmed, final
1.225 V). Three attempts did not bring it under the specification's startup_peak: the comparison at four times its
current (the tail left saturation and tp never fell), the tap side three and eight times the Vref side (1.387 V),
and the ramp twice as slow with the tap side three times wider (1.346 V). The release keeps its two conditions.

Supply starts
~~~~~~~~~~~~~

The startup bench also starts the block with EN tied to VIN while VIN ramps from zero in 50 us and in 1 ms, and
dips VIN and EN together from their value to 1.4 V (0.2 V under the lowest falling threshold the sizer predicts)
for 5 us, 1 us after the start from zero, with edges of 1 us. A supply start is timed from VIN rising through
2.2 V, and one that has settled by then reads zero; t_settle and vout_peak are the worst of the start from zero
and the three supply starts, and releases the first count that is not one. The ramps integrate the held part in
steps of up to 1 us, stopped once the detector's output passes 0.3 V, and the start from there at steps of up to
50 ns (the 50 us ramp) and 200 ns (the 1 ms ramp); the dip runs on in the start's own analysis. The figures below are from ``signoff run signoff/prereg.toml`` at
commit 6e75418 (the CI run on two cores), on the schematic: the highest peak and the longest settling time of the three supply starts over
the eight combinations of VIN, load and capacitance, with where each occurs. Every start released exactly once.

=========== ======= ====================== ======= ======================
Corner      Peak, V At (VIN, load, CL)     Settle  At (VIN, load, CL)
                                           us
=========== ======= ====================== ======= ======================
tt          1.2206  3.6 V, 0.1 mA, 100 pF  3.565   2.2 V, 5 mA, 20 pF
ss_cold     1.2627  3.6 V, 0.1 mA, 100 pF  3.173   2.2 V, 5 mA, 100 pF
ss_hot      1.2399  3.6 V, 0.1 mA, 100 pF  2.417   2.2 V, 5 mA, 20 pF
ff_cold     1.2219  3.6 V, 0.1 mA, 100 pF  5.215   2.2 V, 5 mA, 20 pF
ff_hot      1.2098  3.6 V, 0.1 mA, 100 pF  4.339   2.2 V, 5 mA, 20 pF
sf_cold     1.2500  3.6 V, 0.1 mA, 100 pF  3.702   2.2 V, 5 mA, 20 pF
sf_hot      1.2181  3.6 V, 0.1 mA, 100 pF  3.296   2.2 V, 5 mA, 20 pF
fs_cold     1.2502  3.6 V, 0.1 mA, 100 pF  4.770   2.2 V, 5 mA, 20 pF
fs_hot      1.2240  3.6 V, 0.1 mA, 100 pF  3.491   2.2 V, 5 mA, 20 pF
=========== ======= ====================== ======= ======================

Over every start of the run, startup_time is at most 5.215 us (ff_cold, 2.2 V, 5 mA, 20 pF, the 50 us ramp) and
startup_peak 1.2759 V (ss_cold, 3.6 V, 0.1 mA, 100 pF, the start from zero).

Three details decided the circuit:

- The replica cannot be read by a PMOS from VIN. MR's drain falls no further than VOUT, which with VIN at 2.2 V
  and VOUT near 1.2 V leaves such a PMOS under 1 V of gate drive, short of the 1.1 V that a 5 V PMOS needs at ss
  and -40 C, and down there MR loses most of its current to DIBL (a W3/L0.6 native device carried 4.3 uA at a
  drain-source voltage of 1.9 V and 0.9 uA at 0.4 V, tt and 27 C).
  In the first draft of the sequence the release never came at ss, -40 C, VIN 2.2 V and 0.1 mA, and the ramp
  stopped at VOUT 1.287 V. The comparison is therefore folded: MRT feeds rep with 2 Ib, MFC (a wide PMOS on M5's
  gate) holds rep a little under VIN, so that MR keeps nearly MN's drain voltage, and folds what MR leaves into
  rep_ok against MDK's copy of Ib. Its copies work at other drain voltages than M5 and MDN, so it trips near 0.77
  of Ib rather than at Ib; the sizer takes that share (``start.comparator_share``), and
  ``tests/test_start_sequence.py`` holds it at ss, -40 C and sf, 85 C.
- The least load is drawn while held. With no load, or with a light one that VOUT has not yet raised, MN carries
  only the block's own few microamperes, the replica reads that MN cannot carry the least load, and the release
  waits for the ramp's backstop. MPL draws the least load times ``start.preload_margin`` from VOUT while held, so
  that the replica reads MN's gate drive and not the tile's load. A first version drew it through a 2 um long
  res_xhigh_po, whose voltage coefficient let one start run away numerically to 20 V on a 3.6 V input; MPL is an
  NMOS with its gate at VIN.
- After the release the replica's path stays off: MRW opens its feed and MDW the fold's foot, and MRE pulls rep up
  only while EN is low. A version that held rep at VIN after the release drew 1.9 uA more from VIN at ss, 85 C.

The sizer (``cowlregsizer/sizing/start.py``) chooses RH and MH before Cc, since MH stays on the EA output, and
the rest after it:

==================== ====================================================================================
Choice               Rule
==================== ====================================================================================
replica ratio        MN over MR, so that the threshold in MN (ratio times comparator_share times Ib) is
                     ``threshold_share`` (0.5) of the least load at tt and 27 C: 66, MR W2.273/L0.6
MPL                  its current with the gate at the lowest VIN and VOUT at ``release_vout`` (0.5 V) carries
                     ``preload_margin`` (1.5) times the highest threshold of any corner: W2.32/L1
RH, MH               RH feeds MH with ``hold_drive`` (3) times the EA's tail at VIN 2.2 V through M7's highest
                     VGS, at the highest sheet resistance; MH has M7's current density at tt and VIN 3.0 V
RSU                  from VIN, it carries the gate of the slowest case (5 mA, VIN 2.2 V, the highest gate of
                     any corner) from VSS within ``ramp_share`` (0.3) of startup_time, through Cc and MN's gate
==================== ====================================================================================

and predicts at every corner and VIN, in ``sizing.json`` under ``by_vin[].start``:

===================== ==============================================================================================
Field                 Meaning
===================== ==============================================================================================
threshold             MN's current at which the release comes (A)
vgs_least_load        MN's VGS where it carries the least load, VOUT at the target (V)
vgs_threshold         MN's VGS at the threshold (V)
release_vout          the least VOUT at which the core carries half its current: M9's diode, 0.1 V for M10 and Ib
                      Rs, or M11's diode and 0.1 V for M8 (V)
preload               MPL's current there (A)
run_delay             the core's delay of run: CD from VIN to MN4's threshold at an eighth of M20's current (s)
by_load.ramp_time     RSU's time to carry the gate from VSS to release_vout plus MN's VGS at the load (s)
by_load.peak          the larger of the trimmed VOUT and release_vout plus the step of VOUT when MPL stops (V)
===================== ==============================================================================================

The peak prediction leaves out the loop's own overshoot after the release, which the startup bench shows to be
the larger part: the bench's peaks lie up to 77 mV above the prediction (ss_cold), always at 0.1 mA, 100 pF and
VIN 3.6 V, where the light load and the large capacitance leave VOUT slowest to come back.

The figures below are the sizer's from ``sizing.json`` and the startup bench's from ``signoff run
signoff/prereg.toml`` on the schematic, at the commit named in `Loop, PSRR and leakage benches`_. The sizer's
columns give the release's VOUT and the threshold at VIN 2.2 V, the longest ramp at 5 mA and the shortest delay of
run over both VINs, and the highest predicted peak; the bench's give the longest settling time from zero and the
highest peak of the eight combinations with where each occurs, and the longest settling time from the EN-low state.
Every one of the 144 starts released exactly once (the stretch row release_count).

=========== ======== ======= ======= ======= ======= ====== ====================== ======= ====================== =====
Corner      Release  Thresh. Ramp,   Delay   Peak,   Settle At (VIN, load, CL)     Peak,   At (VIN, load, CL)     From
            VOUT, V  uA      5 mA us us      sizer V us                            bench V                        EN-low
                                                                                                                  us
=========== ======== ======= ======= ======= ======= ====== ====================== ======= ====================== =====
tt          0.643    49.9    1.87    5.97    1.199   2.62   2.2 V, 5 mA, 100 pF    1.2285  3.6 V, 0.1 mA, 100 pF  2.67 
ss_cold     0.838    48.5    2.06    4.45    1.205   2.58   2.2 V, 5 mA, 100 pF    1.2820  3.6 V, 0.1 mA, 100 pF  2.06 
ss_hot      0.659    67.7    1.51    4.39    1.206   1.88   2.2 V, 5 mA, 100 pF    1.2546  3.6 V, 0.1 mA, 100 pF  1.95 
ff_cold     0.652    36.7    2.38    7.87    1.207   3.59   2.2 V, 5 mA, 100 pF    1.2276  3.6 V, 0.1 mA, 100 pF  3.65 
ff_hot      0.467    51.1    1.59    7.78    1.208   3.59   2.2 V, 5 mA, 20 pF     1.2076  3.6 V, 0.1 mA, 100 pF  3.61 
sf_cold     0.881    40.8    2.57    6.47    1.205   2.82   2.2 V, 5 mA, 100 pF    1.2628  3.6 V, 0.1 mA, 100 pF  2.83 
sf_hot      0.696    57.1    1.86    6.37    1.204   2.66   2.2 V, 5 mA, 20 pF     1.2278  3.6 V, 0.1 mA, 100 pF  2.86 
fs_cold     0.604    42.6    1.95    5.57    1.210   2.78   2.2 V, 5 mA, 100 pF    1.2731  3.6 V, 0.1 mA, 100 pF  2.78 
fs_hot      0.479    59.2    1.48    5.53    1.216   2.73   2.2 V, 5 mA, 20 pF     1.2279  3.6 V, 0.1 mA, 100 pF  2.73
=========== ======== ======= ======= ======= ======= ====== ====================== ======= ====================== =====

The longest start is 3.59 us at ff_cold and ff_hot, VIN 2.2 V and 5 mA, against startup_time's 20 us, and the
highest peak 1.2820 V at ss_cold, VIN 3.6 V, 0.1 mA and 100 pF, against startup_peak's 1.32 V. The fault
startup_removed (RINJ left out of the core) fails startup_time in the same run: at ss and -40 C the core never
starts, the ramp carries VOUT to 1.8 V and the start never settles.

``tests/test_start_sequence.py`` runs the product's sequence macro alone, held, with VOUT at 1.2 V and M5 at 1 uA,
and finds the trip between 0.769 and 0.794 uA in MR at ss, -40 C, VIN 2.2 V and between 0.754 and 0.779 uA at sf,
85 C, VIN 3.6 V, beside the sizer's 0.77; and it starts the block with no load at tt and at ff, 85 C, where run
rises once and stays high and VOUT stays within 1.189 to 1.220 V for the 50 us after the release.

Loop, PSRR and leakage benches
------------------------------

Each bench is a plain ngspice deck rendered from the sizing by ``cowlregsizer netlist`` into ``build/benches/``.
The loop and psrr benches first search the trim code as the dc bench does (at 27 C and 1 mA) and measure at that
code, from a power-up at the corner's temperature (`Operating points`_). The reading after each run checks that
the loop regulated where the bench measured.

======= =========================================== ==================================================================
Bench   Conditions                                  Prints
======= =========================================== ==================================================================
loop    VIN 2.2 and 3.6 V, 0.1 and 5 mA, 20 and     pm (degrees), ugf (Hz) and gain_margin (dB) from Tian's probe:
        100 pF (the row's ``at``)                   a voltage source in series from VOUT to VSNS and a current
                                                    source into VOUT, each driven alone in an AC run from 10 Hz to
                                                    10 GHz, T = (Tv Ti - 1) / (Tv + Ti + 2). pm is 180 degrees plus
                                                    T's phase at the last fall of abs(T) through 1, and the gain
                                                    margin is read where the phase next reaches -180 degrees. The
                                                    reading after the run prints gain_margin_low (dB) from the
                                                    response that the bench writes (`The lower gain margin`_). Where
                                                    no row sets them, the load and capacitance are 0.1 mA and 100 pF
psrr    VIN 2.2 V, 1 mA, 20 pF                      psrr_10k and psrr_low (at 1 Hz), -20 log10 of VOUT over VIN, EN
                                                    following VIN
leak    EN at VSS, VIN 3.6 V, no load               i_off (nA), the VIN current at the DC solution, which is where
                                                    VOUT rests once it has floated (DR8), vout_rest and gate_rest.
                                                    The operating point starts from the nets' values at the end of a
                                                    power-up with EN low. The reading after the run fails it unless
                                                    the block is in its EN-low state there: the gate of MN at most
                                                    10 mV, the drop across Rs under 2 % of its least design value
                                                    (the core off), and VOUT above 0 and under its target
startup VIN 2.2 and 3.6 V, 0.1 and 5 mA, 20 and     the trim search as the dc bench; the target, VOUT where a power-up
        100 pF (the rows' ``at``)                   at the corner's temperature and the starts' load settles; then two
                                                    starts with EN rising at 1 us in 100 ns: from every node at zero
                                                    (``uic``, VIN at its value) and from the EN-low resting state (the
                                                    leak bench's, at the run's VIN). The load draws the bench's
                                                    current at 1.2 V, in proportion to VOUT, and only while EN is
                                                    high, as a tile's load waits for its rail; a current sink would
                                                    pull VOUT under VSS before the start. The reading after the run
                                                    prints t_settle and t_settle_restart (us, from EN at half of VIN
                                                    until VOUT stays within 2 % of the target), vout_peak (V, the
                                                    higher of the two starts), releases (the rises of run; a start
                                                    that does not release exactly once wins) and vout_target
======= =========================================== ==================================================================

A start that does not end regulating (the windows of `Operating points`_ at its last point, run high among them),
that ends outside the band, or whose target point does not regulate, prints a t_settle of the run's length after
EN (40 us, twice the limit) with a comment line, so that a fault which keeps the block from starting fails
startup_time instead of voiding the run (DR7). ``tests/test_start_reading.py`` holds the settling time, the peak
and the releases on short records: a case just inside and just outside the band, a start that parks, two releases
and none, a missing and a garbled vector, and one hand reading of each figure.

The figures below are from ``signoff run signoff/prereg.toml`` on the schematic with ngspice 45, at commit
"benches: Gear's method with reltol 1e-4 in every bench". The loop columns give the least phase margin of the
eight combinations at each corner, where it occurs, the sizer's margin at the same point, the crossover there and
the least upper gain margin of the eight; i_off and VOUT's resting level are the leak bench's at VIN 3.6 V.

=========== ================================ ========== ========== ========= =========== ========= ======= ========
Corner      Least pm, at (VIN, load, CL)     pm, bench  pm, sizer  ugf       least gain  psrr_10k  i_off   VOUT
                                             (deg)      (deg)      (kHz)     margin (dB) (dB)      (nA)    resting
=========== ================================ ========== ========== ========= =========== ========= ======= ========
tt          2.2 V, 0.1 mA, 100 pF            61.4       60.6       373       15.1        51.3      1.05    0.388
ss_cold     2.2 V, 0.1 mA, 100 pF            60.2       59.0       459       15.0        53.6      0.151   0.309
ss_hot      2.2 V, 0.1 mA, 100 pF            55.1       55.3       509       13.1        52.9      10.1    0.400
ff_cold     2.2 V, 0.1 mA, 100 pF            66.9       65.1       271       17.4        49.6      0.190   0.339
ff_hot      2.2 V, 0.1 mA, 100 pF            62.8       62.2       305       15.4        49.1      52.8    0.403
sf_cold     2.2 V, 0.1 mA, 100 pF            65.7       63.8       316       17.2        50.0      0.161   0.378
sf_hot      2.2 V, 0.1 mA, 100 pF            61.7       61.0       358       15.2        50.1      33.6    0.444
fs_cold     2.2 V, 0.1 mA, 100 pF            62.3       60.8       377       15.4        52.3      0.198   0.261
fs_hot      2.2 V, 0.1 mA, 100 pF            56.8       57.1       422       13.5        51.7      82.2    0.313
=========== ================================ ========== ========== ========= =========== ========= ======= ========

The least margin is 55.1 degrees at ss_hot, VIN 2.2 V, 0.1 mA and 100 pF, where the sizer predicts 55.3 degrees
(``pm`` row of ``doc/reports/compare.md`` for the grid); M7's series switch MS7 took about 0.4 degrees there. The
fault cc_tenth (Cc a tenth as wide) fails the phase_margin row in the same run.

disabled_leakage is met on the schematic at every corner with no load on VOUT: at most 82.2 nA (fs_hot) against
100 nA, under 1.1 nA at -40 and 27 C. With EN low the core and the EA are off, so VOUT rests at 0.26 to 0.44 V, where
the native pass device's leakage from VIN meets the leakage of what remains on VOUT. A load on VOUT draws its
current from VIN through MN while EN is low, since the native MN conducts with its gate at VSS. Before the core was
switched off, the same bench read 147 to 851 nA at 85 C with VOUT near 0.3 V, where MN's subthreshold current ran
the core (M8 of the design review).

Predictions beside ngspice
--------------------------

``cowlregsizer compare`` runs the core's comparison (Ib and Vref from a start-up on an ideal rail) and the block's,
and writes ``build/reports/compare.md``; ``doc/reports/compare.md`` is the committed copy, which names the run
that made it. For the block, at each of the five process corners and three temperatures of the sizing's grid:

- the EA gain and three poles, from one deck a point: the whole block with its core and EA fed from an ideal
  1.2 V source (so that VOUT reaches them by no other path, DR1) sets the operating point, and a copy of each
  stage, biased at the block's node voltages, gives its pole where its AC response falls 3 dB under its
  low-frequency value. The EA stage runs from INP to its output with M7's gate as its load, and MH with MHW
  open and MED as the released block leaves them (the sizer's uncompensated EA pole), the buffer stage from M7's gate to the gate of MN with VOUT held (the sizer's
  ``buffer_held``), and the output stage from the gate of MN to VOUT with the divider, 0.1 mA and 20 pF (the
  sizer's output pole). The deck fails where a stage's free node sits more than 5 mV from the block's; it runs
  at reltol 1e-4, since at ngspice's default the block's operating point stopped 9 mV off on the gate of MN at ff
  and 85 C, where its node set is 0.3 V away;
- VOUT at the middle code, from the dc bench;
- the phase margin and gain_margin_low at the four loads and capacitances, from the loop bench.

ngspice's ``.pz`` cannot serve these decks: on the block it returned hundreds of roots, some in the right
half-plane and others repeated at exactly 1e8 rad/s in imaginary part, and on a lone prereg_ea it gave up at its
iteration limit. The poles are therefore read from the AC response of single-stage decks, and the pending row
``cowlregsizer:compare:pz`` stays. ``test_output_pole_beside_a_hand_calculation`` checks the output stage's pole
at tt and 27 C against (gm + gmb + gds) / (2 pi CL) from ngspice's own values of MN, within 5 %.

Each deck carries the lines of the corner's section of the kit's library (``sweep.section_lines``) in place of a
``.lib`` statement, which ngspice reads again in full at every reset: a loop bench with three resets took 10.3 s
with the statement and 5.8 s with the lines, with the same figures, and the whole comparison on two cores 448 s
and 239 s with the same report.

The worst ratio of each figure in the committed report, from the sizing with the VIN detector (the report of the
CI run at commit 6e75418 holds the same figures), sizer over ngspice:

================ ============ ========================= ==============
Figure           Worst ratio  At                        Within 10 %
================ ============ ========================= ==============
Ib               1.021        ss, -40 C                 yes
Vref             1.006        sf, -40 C                 yes
EA gain          0.925        ss, -40 C                 yes
EA pole          1.256        ss, -40 C                 no
buffer pole      1.178        sf, 85 C                  no
output pole      1.082        ff, 85 C                  yes
VOUT             1.016        ff, 85 C                  yes
phase margin     0.967        sf, -40 C, 0.1 mA, 100 pF yes
gain_margin_low  0.937        ss, -40 C, 0.1 mA, 100 pF yes
================ ============ ========================= ==============

The gate is a ratio of 0.5 to 2 on every figure, and the project's aim is 10 %. The EA and buffer poles miss the
aim high: the sizer's node capacitances leave out the drain junctions (about 1.8 fF on M2 and 6.7 fF on M4 at
ss and -40 C) and the drain overlaps of M2 and M4, which ngspice adds to the EA's output node. What the
released hold leaves on the node is the larger load: the EA stage's deck at tt and 27 C, run once more with MH,
MHW and MED left out, put the pole at 462 kHz against 256 kHz with them. The sizer puts 74 fF on the node for MH
and MED, counting MH's gate-source capacitance in full, where it lies in series with the junctions of MH's
sources and MHW's drain, which the tables do not hold; ngspice gives the same devices alone 54 fF at tt and
27 C (``test_hold_capacitance_beside_ngspice``), so the sizer's figure is an upper bound. Before the sizer
counted them, the EA pole's ratio was 2.81 at ss, -40 C, over the gate.

The resistor slope
------------------

signoff's library gives res_xhigh_po no temperature slope. ``sizing.json`` also predicts Ib and the quiescent
current with the older library's slope: at tt, Ib is 10.5 % lower at -40 C and 8.4 % higher at 85 C than signoff
simulates. Vref follows the ratio R2 / Rs and moves only through D0's share, by -5.0 mV at -40 C and +4.5 mV at
85 C, about 9 mV of VOUT, which the margin to the VOUT rows holds.

Known limits
------------

- The benches' operating points come from a power-up transient and node sets on the block's 58 nets. A net
  added to the block is listed by the netlister from the rendered netlists, but the regulation files name
  ``xdut.tap``, ``xdut.vref``, ``xdut.gate``, ``xdut.run`` and ``xdut.xcore.ns``, so a renamed net must be
  renamed there too.
- The transients are fragile in ngspice. res_xhigh_po's voltage coefficient turns its resistance negative at tens
  of volts, so one wrong step of the integration can settle on a state that cannot be real (VOUT of 5.9 V from
  2.2 V, 20 V from 3.6 V), and the start-up sequence switches in nanoseconds. Each of these was seen once in 72
  to 110 runs and went with a change of method or tolerance: the trapezoidal rule stopped one dc sample on a
  time step too small, Gear's method at the default tolerance ended one loop power-up at 5.9 V, and a 10 ns EN
  edge stopped one restart. Every bench now integrates by Gear's method with reltol of 1e-4 and EN rises in
  100 ns, and the last sign-off run had no void run; a new corner, sample or size can still meet one.
- The release's threshold comes from the folded comparison's measured trip (0.77 Ib, ``start.comparator_share``),
  not from a model of its copies, and the sizer's peak leaves out the loop's overshoot after the release.
- The fault m11_w_doubled (a second M11 in parallel) lowers Vref by about 13 %. The trim, sized for the process,
  resistor corners and mismatch alone, absorbs that at tt, but not at sf, where VOUT falls to 1.10 V and
  vout_low fails.
- The sizer takes about 30 s, mostly in solving the core from the tables at 43 corners and temperatures.
