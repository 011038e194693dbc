* prereg: self-referenced pre-regulator, core and error amplifier on VOUT, buffer and pass device on VIN
{% macro fet(name, d, g, s, b, size=None) %}
{% set device = devices[size or name] %}
{% for index in range(device.count) %}
X{{ name }}{{ "_%d" % index if device.count > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device.type }} W={{ device.width }} L={{ device.length }} nf=1{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}
{% macro xhigh(name, a, b) %}
X{{ name }} {{ a }} {{ b }} VSS sky130_fd_pr__res_xhigh_po W={{ resistors[name].width }} L={{ resistors[name].length }}
{%- endmacro %}

.subckt prereg VIN VOUT VSNS EN {% for bit in range(trim_bits) %}TRIM{{ bit }} {% endfor %}VSS
XCORE VOUT VIN EN VSS vref vbn ibuf run prereg_core
XEA VOUT VSS tap vref eaout vbn prereg_ea

* divider, with the trim at its foot: the largest segment on top, each shorted by its own switch
{{ xhigh("R0", "VSNS", "tap") }}
{{ xhigh("R1", "tap", "t" ~ trim_bits) }}
{% for bit in range(trim_bits - 1, -1, -1) %}
{{ xhigh("RT" ~ bit, "t" ~ (bit + 1), "t" ~ bit) }}
{{ fet("MTR" ~ bit, "t" ~ (bit + 1), "TRIM" ~ bit, "t" ~ bit, "VSS", size="MTRIM") }}
{% endfor %}
{{ fet("MEN", "t0", "EN", "VSS", "VSS") }}

* domain crossing: M13 of the core sinks Ib through the native cascode out of M5
{{ fet("MC", "m5", "VOUT", "ibuf", "VSS") }}
{{ fet("M5", "m5", "m5", "VIN", "VIN") }}

* buffer
{{ fet("MS6", "s6", "enb", "VIN", "VIN", size="MS") }}
{{ fet("M6", "gate", "m5", "s6", "VIN") }}
{{ fet("MS3", "r3", "enb", "VIN", "VIN", size="MS") }}
{{ xhigh("R3", "r3", "gate") }}
{{ fet("M7", "gate", "eaout", "VSS", "VSS") }}
XCC eaout gate sky130_fd_pr__cap_mim_m3_1 W={{ cc.width }} L={{ cc.length }}

* pass device
{{ fet("MN", "VIN", "gate", "VOUT", "VSS") }}

* enable: EN low holds the gate of MN at VSS and opens M6, R3 and the divider's foot
{{ fet("MNI", "enb", "EN", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPI", "enb", "EN", "VIN", "VIN", size="LOGICP") }}
{{ fet("MGD", "gate", "enb", "VSS", "VSS") }}
.ends prereg
