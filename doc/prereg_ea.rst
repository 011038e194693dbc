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

====== ============== ============ ========== ======= ==========================================
Device Type           W/L (um)     Fingers    Current Reason
====== ============== ============ ========== ======= ==========================================
M1, M2 nfet_01v8_lvt  16 / 4       4 of 4 um  1 uA    weak inversion for gm/ID near 22 /V
M3, M4 pfet_01v8_lvt  32 / 4       8 of 4 um  1 uA    input range at ss and sf, -40 C, and offset
MT     nfet_01v8_lvt  8 / 4        2 of 4 um  2 uA    same finger as the pair, for the layout
====== ============== ============ ========== ======= ==========================================

The gain is gm1 (ro2 || ro4). A five-transistor LVT stage measured 32.6 dB at L of 1 um and 37.5 dB at 2 um,
so the pair and the mirror use L of 4 um to clear the 34 dB row at every corner. At tt and 27 C the operating
point of the testbench gives gm1 = 21.3 uS, gds2 = 156 nS and gds4 = 57.9 nS, so the hand gain is
21.3 / 0.214 = 99.6 (39.96 dB) against 39.94 dB from the AC run.

The mirror sets the top of the input common-mode range. M1 stays saturated while the common mode is below
VDD - VSG3 + VGS1 - 0.1 V, and the tail device stays saturated above VGS1 + 0.1 V. At sf and -40 C, with VOUT
at its 1.14 V floor, the tables give VGS1 = 0.46 V and the window below.

=========== ============= ==========================
Mirror W/L  VSG3 (sf -40) Input window (sf -40, 1.14 V)
=========== ============= ==========================
4 / 8       0.97 V        0.56 to 0.54 V (none)
16 / 4      0.77 V        0.56 to 0.73 V
32 / 4      0.73 V        0.56 to 0.77 V
=========== ============= ==========================

A first W4/L8 mirror passed both rows of the cell at 1.2 V but left no input range at that corner, so the
mirror was widened. The input offset is dominated by the mirror. Its share is the threshold mismatch of M3 and
M4 scaled by gm4 / gm1. The W32/L4 mirror has 128 um2 a device, 32 times the W2/L2 mirror that gave 3 sigma of
about 9.6 mV, which outweighs its higher gm/ID of 15 /V.

The tail sits at 0.18 V at tt with a 0.65 V common mode, and MT needs about 0.1 V to stay saturated in weak
inversion.

Layout
------

The cell is five rows of the project's own sky130 templates on the 0.46 um laygo2 grid, stacked bottom to top.

============ ======================================================================== ============
Row          Finger order, left to right                                              Rail
============ ======================================================================== ============
ptap         substrate taps                                                           VSS
tail         dummy, MT, MT, dummy                                                     VSS
pair         dummy, M1, M1, M2, M2, M2, M2, M1, M1, dummy (common centroid)           tail
mirror       dummy, then M3, M3, M4, M4 four times, then dummy (interdigitated)       VDD
ntap         n-well taps                                                              VDD
============ ======================================================================== ============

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
ea_gain    at least 34 dB          39.27 dB          sf, -40 C
ea_offset  3 sigma at most 6 mV    -2.27 to 4.51 mV  tt, mean 1.12 mV
========== ======================= ================= ================

============ ======== ======== ======== ======== ======== ======== ======== ========
tt           ss -40   ss 85    ff -40   ff 85    sf -40   sf 85    fs -40   fs 85
============ ======== ======== ======== ======== ======== ======== ======== ========
39.94 dB     39.35    40.08    39.54    40.17    39.27    39.98    39.62    40.27
============ ======== ======== ======== ======== ======== ======== ======== ========

The extracted cell is 1588 um2 with 131 fF of wiring capacitance.
