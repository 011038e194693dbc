gm/ID tables
============

Every sizing step reads its devices from gm/ID tables swept in ngspice from the kit's combined library. A table
holds id, gm, gds, gmb, the intrinsic capacitances cgg, cgs, cgd and cdd, the overlap capacitances cgso and cgdo, vth and vdsat per um of width of one device type, at its layout finger
width, over corner, temperature, L, VSB, VDS and VGS. vth and vdsat of PMOS devices are stored as ngspice reports
them, as positive magnitudes.

Sweep
-----

Each process corner is one batch deck with one ``.lib`` load. It holds one instance for each device type and
length. The instances of a device type share one drain source, and the gates and bulks of each polarity share one
node, so that the deck has few nodes besides the devices. The control script steps the temperature, VSB and VDS,
sweeps VGS in 25 mV steps for every instance at once, and writes each sweep as a binary raw file, which is read
into the table and deleted. Lengths are never changed with ``alter``, because ngspice does not choose the model bin
again. Each instance saves its own vectors on a line of its own, because ngspice drops a ``save`` line that
holds several hundred vectors and carries on without them.

``doc/reports/tables.md`` gives the grid, the number of points and the run time of the last committed build.

Model bins
----------

The kit models each device type as a set of BSIM4 bins, each valid for a range of L and W. Neighbouring bins do not
meet smoothly. At their common edge of 0.6 um, the two bins of nfet_03v3_nvt differ by about 28 % in id, so no
interpolation across an edge can be right. The sweep reads the bins of each device type at its finger width from
the kit's model files (``lmin``, ``lmax``, ``wmin`` and ``wmax`` of every ``.model`` card of the device's
subcircuit), and refuses a plan in which a bin reached by the lengths lacks a node at its first drawable length or
at its last one, 5 nm under the next bin's edge. Where the ends of a bin differ by more than a few percent in id, a
third node is placed at their geometric mean.

The bin of nfet_05v0_nvt from 1 to 2 um is left out. At ff, L of 1.0 and 1.005 um fail BSIM4's parameter check
(pdits is negative), and above that the bin's gds falls fivefold within 0.2 um. The design review (M5) keeps the
domain-crossing cascode out of this bin.

Interpolation
-------------

============= ====================================================================================================
Axis          Rule
============= ====================================================================================================
temperature   linear between -40, 27 and 85 C
L             among the nodes of the one bin that holds L: a quadratic in log L through three nodes, a line in log
              L through two, the node itself where the bin holds one
VSB           a cubic through the four nearest points
VDS           in the triode region (the upper node of the interval under vdsat) id/VDS, gm, gmb and gds are linear
              in VDS, as the square law makes them; elsewhere a cubic through the four nearest points.
              Capacitances, vth and vdsat are linear.
VGS           linear between neighbouring points
============= ====================================================================================================

id, gm, gds and gmb are interpolated as logarithms on every axis, except in the triode interval of VDS. A point
outside an axis is an error. So is a length in a left-out bin, or between the last node of a bin and the next bin's
edge, and the error names the edge. ``Table.look_up`` returns a quantity or a ratio (GM_ID, ID_W, GM_GDS, FT) at
one VGS or gm/ID, ``Table.curve`` a whole curve against VGS, and ``Table.vgs_for`` the highest VGS at which gm/ID
takes a value, because leakage raises gm/ID again at the foot of some curves.

Accuracy
--------

``cowlregsizer accuracy`` looks up fixed points off the grid in the tables and compares id, gm and gds with ngspice's
own operating point of the same device, width and library, one deck a corner. The points are taken at tt and 27 C,
ss and -40 C, and ff and 85 C:

=========== ==========================================================================================================
Points      Where
=========== ==========================================================================================================
length      the middle of every L interval inside a bin, at moderate inversion (gm/ID of 12 /V)
vds         the middle of every VDS interval, at a length node and moderate inversion
edge        10 nm to each side of every bin edge inside the table, or the edge's own node where its bin holds one
weak        two points at gm/ID of 22 /V, L, VDS and VSB off the grid
triode      two points at gm/ID of 5 /V, VDS in the middle of the first and second intervals
dr2         the pass device at the first review's DR2 point (ff, 85 C, VGS -0.10 V, VSB 1.26 V, VDS 1.0 V)
=========== ==========================================================================================================

Every VGS is moved to the middle of its 25 mV interval, so that it lies off the grid as well. At these points
nfet_g5v0d10v5 at 27 and 85 C, and pfet_g5v0d10v5 and pfet_01v8_lvt at ff and 85 C, never reach 22 /V. Their
weak-inversion points sit where gm/ID has fallen to 95 % of its peak over the currents of at least 1 nA/um, at 14.7
to 19.4 /V in ngspice.

The aim is 3 % in id and gm and 10 % in gds. ``tests/test_table_accuracy.py`` runs every point, and a point and
quantity that misses the aim is listed in ``tests/cases/table_misses.txt`` with its error, where it is an expected
failure. ``doc/reports/tables_accuracy.md`` gives the figures of the last committed run.
