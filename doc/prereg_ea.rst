prereg_ea: error amplifier
==========================

The error amplifier is a five-transistor stage on the regulated 1.2 V rail. An NMOS input pair (M1, M2) on a
PMOS mirror (M3, M4) is fed by a tail device (MT) whose gate is biased from the core. M1 takes the divider tap
and sits on the diode side of the mirror, so a rise of VOUT raises the output, as the buffer's M7 needs.

Ports
-----

============ ========= ==============================================
Port         Direction Function
============ ========= ==============================================
VDD          supply    1.2 V rail (VOUT of the block)
VSS          ground    substrate and return
INP          input     gate of M1, the divider tap in the block
INN          input     gate of M2, the reference in the block
OUT          output    drain of M2 and M4, to M7 and Cc
VBN          input     gate of MT, the tail bias from the core
============ ========= ==============================================

Sizes
-----

The sizes are hand-derived defaults in ``cowlregsizer/sizing/prereg_ea.yaml``, for a 2 uA tail at a 0.65 V
common mode. The sizer takes them over once it exists.

====== ============== ============ ========== ======= ======================================
Device Type           W/L (um)     Fingers    Current Reason
====== ============== ============ ========== ======= ======================================
M1, M2 nfet_01v8_lvt  16 / 4       4 of 4 um  1 uA    weak inversion for gm/ID near 22 /V
M3, M4 pfet_01v8_lvt  4 / 8        4 of 1 um  1 uA    strong inversion and 32 um2 for offset
MT     nfet_01v8_lvt  8 / 4        2 of 4 um  2 uA    same finger as the pair, for the layout
====== ============== ============ ========== ======= ======================================

The gain is gm1 (ro2 || ro4). A long input device raises ro2, but a five-transistor LVT stage measured
32.6 dB at L of 1 um and 37.5 dB at 2 um, so L of 4 um is used to clear the 34 dB row with margin at every
corner. At tt and 27 C the operating point of the testbench gives gm1 = 21.4 uS, gds2 = 156 nS and
gds4 = 17.6 nS, so the hand gain is 21.4 / 0.174 = 124 (41.9 dB) against 41.7 dB from the AC run.

The input offset is dominated by the mirror. Its contribution is the threshold mismatch of M3 and M4 scaled by
gm4 / gm1. A W2/L2 mirror gave 3 sigma of about 9.6 mV at the input. The W4/L8 mirror has eight times the area,
so its threshold mismatch falls by about 2.8. Its gm/ID of 6.6 /V against the pair's 22 /V reduces the
referred term by another factor of three.

The tail sits at 0.18 V at tt with a 0.65 V common mode, and MT needs about 0.1 V to stay saturated in weak
inversion. The reference in the block lies between 0.63 and 0.75 V, so the common mode never falls far below
the bench's value.

Layout
------

The cell is five rows of the project's own sky130 templates on the 0.46 um laygo2 grid, stacked bottom to top.

============ ================================================================ ==================
Row          Finger order, left to right                                      Rail and dummies
============ ================================================================ ==================
ptap         substrate taps                                                   VSS
tail         dummy, MT, MT, dummy                                             VSS
pair         dummy, M1, M1, M2, M2, M2, M2, M1, M1, dummy (common centroid)   tail
mirror       dummy, M3, M3, M4, M4, M3, M3, M4, M4, dummy (interdigitated)    VDD
ntap         n-well taps                                                      VDD
============ ================================================================ ==================

Fingers come in two-finger units that share a drain, so neighbouring units share a source. Every dummy has its
gate, drain and source on the row's rail net, which LVS drops. The tail's drain column lies under the pair's
middle source, and the mirror node and the output rise from the pair to the mirror in free met1 columns.
Horizontal wires are met2 on the routing tracks. Ports are labelled on met1 (VDD, VSS) and met2 (the rest) in
the top cell.

Results
-------

The figures below are from ``signoff run signoff/prereg.toml`` on the extracted layout. The offset is taken as
the follower's output minus its input over 20 mismatch samples at tt.

========== ======================= ================= ================
Row        Limit                   Worst             Where
========== ======================= ================= ================
ea_gain    at least 34 dB          41.06 dB          sf, -40 C
ea_offset  3 sigma at most 6 mV    -3.53 to 0.64 mV  tt, mean -1.45 mV
========== ======================= ================= ================

============ ======== ======== ======== ======== ======== ======== ======== ========
tt           ss -40   ss 85    ff -40   ff 85    sf -40   sf 85    fs -40   fs 85
============ ======== ======== ======== ======== ======== ======== ======== ========
41.74 dB     41.40    41.86    41.30    41.53    41.06    41.73    41.34    41.54
============ ======== ======== ======== ======== ======== ======== ======== ========

The extracted cell is 1355 um2 with 99 fF of wiring capacitance. The mean offset of -1.45 mV is systematic: the
mirror's diode side sits at 0.46 V while the output sits at the input, so M3 and M4 see different drain
voltages.
