* models_resistors.spice without res_xhigh_po's body line, for tests/test_slope.py
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 r1 1k
.ends sky130_fd_pr__res_xhigh_po
