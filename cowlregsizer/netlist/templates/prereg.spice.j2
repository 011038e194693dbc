* prereg: self-referenced pre-regulator, core and error amplifier on VOUT, buffer and pass device on VIN
{% from "prereg_parts.j2" import fet, divider, buffer, sequence, detector, pass with context %}

{# name and rail let the comparison render a copy whose core and EA take an ideal rail of their own #}
{% set name = name | default("prereg") %}
{% set rail = rail | default("VOUT") %}
.subckt {{ name }} VIN VOUT VSNS EN {% for bit in range(trim_bits) %}TRIM{{ bit }} {% endfor %}VSS{{ " " ~ rail if rail != "VOUT" else "" }}
XCORE {{ rail }} VIN ena VSS vref vbn ibuf run rep_ok above prereg_core
XEA {{ rail }} VSS tap vref eaout vbn prereg_ea

* divider, with the trim at its foot: the largest segment on top, each shorted by its own switch
{{ divider(en="ena") }}

* domain crossing: M13 of the core sinks Ib through the native cascode out of M5
{{ fet("MC", "m5", "VOUT", "ibuf", "VSS") }}
{{ fet("M5", "m5", "m5", "VIN", "VIN") }}

* buffer; M7's switch, R3 and M6 join at the release
{{ buffer() }}
XCC eaout gate sky130_fd_pr__cap_mim_m3_1 W={{ cc.width }} L={{ cc.length }}

* start-up sequence
{{ sequence(rail) }}

* pass device
{{ pass() }}

* VIN detector
{{ detector() }}

* enable: ena is EN once VIN has passed the detector's threshold. Disabled, the block holds the gate of MN and the
* EA output at VSS; the divider's foot opens with MEN, R3 and M6 with run
{{ fet("MNI", "enb", "EN", "ni", "VSS", size="LOGICN") }}
{{ fet("MNI2", "ni", "vok", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPI", "enb", "EN", "VIN", "VIN", size="LOGICP") }}
{{ fet("MPI2", "enb", "vok", "VIN", "VIN", size="LOGICP") }}
{{ fet("MNA", "ena", "enb", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPA", "ena", "enb", "VIN", "VIN", size="LOGICP") }}
{{ fet("MGD", "gate", "enb", "VSS", "VSS") }}
{{ fet("MED", "eaout", "enb", "VSS", "VSS", size="MGD") }}
.ends {{ name }}
