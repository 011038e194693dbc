prereg_core: bias core, reference and start-up
==============================================

The core is a beta multiplier on the regulated rail (VDD, which is VOUT in the block). M11 is a diode, M10 is
K1 = 8 copies of M11 over Rs, and the PMOS mirror M8, M9 forces equal currents, so Ib = n UT ln(K1) / Rs in weak
inversion. Copies of the PMOS side give the reference current (M14, K2 = 1), the tail bias of the error amplifier
(M12 into MB, a copy of its tail device) and a detector current (M15). A copy of M11 (M13) sinks Ib for the
buffer's bias. The reference is R2 in series with the diode-connected D0, so Vref = R2 Iref + V_D0.

Ports
-----

====== ========= ====== ===========================================================
Port   Direction Domain Function
====== ========= ====== ===========================================================
VDD    supply    VOUT   the 1.2 V rail that the core runs from
VIN    supply    VIN    2.2 to 3.6 V, for the detector, the injection and run
EN     input     VIN    high enables the injection and run
VSS    ground           substrate and return
VREF   output    VOUT   the reference, to M2 of the error amplifier
VBN    output    VOUT   the tail bias of the error amplifier (2 Ib into MB)
IBUF   output    VOUT   a sink of Ib (M13) for the buffer's domain crossing
RUN    output    VIN    high once the core runs and REL is low, the release of the block's hold
REL    input     VIN    low once the block's replica of MN carries its threshold; the core's benches tie it
                        to VSS
ABOVE  output    VIN    high while the detector reads the core above its threshold (the block's ramp stops
                        on it with the tap past Vref)
====== ========= ====== ===========================================================

Sizing
------

The hand sizes are in ``cowlregsizer/sizing/prereg_core.yaml``. The sizer solves the beta multiplier from the
gm/ID tables at every corner and temperature: it finds the Ib at which M10, over Rs and with its body effect, carries
the current of M9, with M8's copy into M11 corrected for its drain voltage. The square law of the paper's
equation 13 is printed beside it. With un Cox taken from the tables at gm/ID of 5 /V it gives 0.08 uA against 0.98 uA,
because the core runs in weak inversion, so the table value is the prediction.

D0 and R2 are chosen together. For each D0 of ``reference.d0_widths`` and ``d0_lengths``, R2 makes Vref equal at -40
and 85 C at tt, and Vref is then predicted at every corner and temperature against the input range of the error
amplifier at VOUT of 1.14 V, with 0.1 V of drain headroom for M1 and the tail. The D0 with the largest worst-case
margin is kept, and the sizer stops if the margin at ss and -40 C is under 80 mV.

========== ========== ================================== ===================================
D0 W/L     R2 (kOhm)  worst margin, every corner (mV)    margin at ss, -40 C (mV)
========== ========== ================================== ===================================
2 / 0.5    189        96 (sf, -40 C)                     110
4 / 0.5    219        93                                 107
2 / 1      175        87                                 92
2 / 2      153        81                                 83
========== ========== ================================== ===================================

The figures above are the sizer's, from ``cowlregsizer netlist`` on the tables of ``doc/reports/tables.md``.
R2 is 89.365 um of res_xhigh_po 1 um wide. The predicted Vref lies between 0.655 V (sf) and 0.750 V (fs), with a
bowl of about 5 mV over temperature at each corner.

Start-up and run
----------------

The injection and the run signal live in the VIN domain and read the PMOS side of the core, so the injection into
M11 cannot make a dead core look alive.

======================= =====================================================================================
Part                    Operation
======================= =====================================================================================
detector                M15 copies M8 into the diode M16, and M17 sinks that current from the node low
threshold               M20 (two units) carries (VIN - VSG20) / RTH. M18 and M19, one unit each, pull low up,
                        and M19 is switched out by MSW once the core is above, so the detector sets at the
                        whole reference current and clears at half of it. While EN is low, MTE opens RTH's foot,
                        so that the reference draws nothing from VIN, and MLE holds low at VIN, the level that
                        reads a core below its threshold
injection               MI1 (EN) and MI2 (above low) feed RINJ from VIN into M11 while the core is below
run                     MPU charges the hold node to VIN at once when the core is above and either REL is low
                        (MPR) or run is already high (MPK, on holdb), so the replica gates the release alone.
                        M25 drains it with an eighth of M20's current, and MN4, which trips near its own
                        threshold, clears run when the node has fallen. MCLR and the NOR gate clear run at once
                        when EN falls
EN low                  MOFF holds nb at VSS, so that every NMOS copy of Ib is off and the PMOS side rests at
                        VDD; MHB holds holdb at VIN, since M26 has no bias then
======================= =====================================================================================

==================================== ========================================= =============================
Figure                               Equation                                  Value
==================================== ========================================= =============================
injected current                     (VIN - VGS11) / RINJ                      2.3 to 4.2 uA
set and clear thresholds             (VIN - VSG20) / RTH and half of it        0.27 and 0.14 uA at ss, -40 C
                                                                               and 2.2 V
injection after start                MI2 off                                   under 5 pA (compare report)
delay of run                         C_D (VIN - VGS_MN4) / I_leak              5.5 to 7.9 us (stepped rail)
==================================== ========================================= =============================

The thresholds follow VIN through RTH, so set is about 0.34 of Ib at ss, -40 C and 2.2 V and about 0.6 of Ib at
ff, 85 C and 3.6 V, and clear is half of set. The design asks for a half and a quarter of Ib, so these are the
figures that the detector reaches, not exactly those fractions.

The stepped-rail bench (``core_steps.sp.j2``) dips the rail from 1.2 to 0.8 V for 1 us at 20 us, holds it at 0.4 V
from 40 to 50 us, and lowers EN at 80 us. It was run at five corners with the sizes above.

========= ======== ====== =================== ====================== ============== ===================
Corner    T (C)    VIN    run through the dip run falls after 40 us  restart        run low after EN
========= ======== ====== =================== ====================== ============== ===================
ss        -40      2.2    high                7.2 us                 Ib back, high  1.6 ns
ff        85       3.6    high                5.9 us                 Ib back, high  0.7 ns
tt        27       3.0    high                6.2 us                 Ib back, high  0.9 ns
fs        -40      3.6    high                5.5 us                 Ib back, high  0.5 ns
sf        85       2.2    high                7.8 us                 Ib back, high  1.6 ns
========= ======== ====== =================== ====================== ============== ===================

Predictions beside ngspice
--------------------------

``cowlregsizer compare`` (or ``compare --core`` alone) starts the core from every node at zero on an ideal rail that rises to 1.2 V, with
EN rising at 5 us, at the five process corners and three temperatures, and reads Ib and Vref 40 us later. It fails
on a ratio outside 0.5 to 2, on a start-up whose run signal does not rise exactly once, and on more than 0.2 uA of
injection left after the start. The last run is committed as the core's section of ``doc/reports/compare.md``. The worst Ib ratio was
1.021 (ss, -40 C) and the worst Vref ratio 1.006 (sf, -40 C).

Known limits
------------

Without its injection branch the core stays off at ss and -40 C, but at ff and 85 C it starts by itself while the
rail rises, before EN. The test of that case is kept and listed as an expected failure. The resistor corners of the
sign-off are not in this comparison, because the combined library takes the resistors at nominal in every process
corner.
