prereg_ea testbench: open-loop gain and follower offset

.param ea_vdd={{ sizes.supply }} ea_vcm={{ sizes.common_mode }} ea_itail={{ sizes.tail_current }}

VDD vdd 0 {ea_vdd}
VCM inp 0 DC {ea_vcm} AC 1

* tail bias: a copy of the tail device as a diode
IBIAS vdd vbn {ea_itail}
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ tail.width }} L={{ tail.length }} nf={{ tail.fingers }}

XDUT vdd 0 inp inn out vbn prereg_ea

* the 1 GOhm and 1 F hold the follower's operating point at DC and leave the loop open at every frequency the deck sweeps
RFB out inn 1G
CFB inn 0 1

.control
op
let ea_offset = 1000*(v(out)-v(inp))
print ea_offset
ac dec 5 1 1e9
meas ac ea_gain find vdb(out) at=10
.endc

.end
