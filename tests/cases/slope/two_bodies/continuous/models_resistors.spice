* models_resistors.spice with res_xhigh_po's body line twice, for tests/test_slope.py
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = {rbody*1}
rbody t1 t2 resbody r = {rbody*1}
.ends sky130_fd_pr__res_xhigh_po
