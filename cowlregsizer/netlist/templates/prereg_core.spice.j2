* prereg_core: beta multiplier, reference branch, start-up injection and run detector
{% macro fet(name, d, g, s, b, device=None, size=None) %}
{% set device = device or devices[size or name] %}
{% for index in range(device.count) %}
X{{ name }}{{ "_%d" % index if device.count > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device.type }} W={{ device.width }} L={{ device.length }} nf=1{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}
{% macro xhigh(name, a, b, width, length) %}
X{{ name }} {{ a }} {{ b }} VSS sky130_fd_pr__res_xhigh_po W={{ width }} L={{ length }}
{%- endmacro %}

.subckt prereg_core VDD VIN EN VSS VREF VBN IBUF RUN REL ABOVE
* beta multiplier
{{ fet("M9", "np", "np", "VDD", "VDD") }}
{{ fet("M8", "nb", "np", "VDD", "VDD") }}
{{ fet("M11", "nb", "nb", "VSS", "VSS") }}
{{ fet("M10", "np", "nb", "ns", "VSS") }}
* EN low stops the core: MOFF holds nb at VSS, so that every NMOS copy of Ib is off and the PMOS side rests at VDD
{{ fet("MOFF", "nb", "enb", "VSS", "VSS", size="LOGICN") }}
{{ xhigh("RS", "ns", "VSS", resistors.RS.width, resistors.RS.length) }}

* reference
{{ fet("M14", "VREF", "np", "VDD", "VDD") }}
{{ xhigh("R2", "VREF", "dref", r2_width, r2_length) }}
{{ fet("D0", "dref", "dref", "VSS", "VSS", d0) }}

* bias outputs
{{ fet("M12", "VBN", "np", "VDD", "VDD") }}
{{ fet("MB", "VBN", "VBN", "VSS", "VSS") }}
{{ fet("M13", "IBUF", "nb", "VSS", "VSS") }}

* detector, a copy of the PMOS side compared in the VIN domain; while EN is low, MTE opens its reference and MLE
* holds its output at the level that reads a low current
{{ fet("M15", "dn", "np", "VDD", "VDD") }}
{{ fet("M16", "dn", "dn", "VSS", "VSS") }}
{{ fet("M17", "low", "dn", "VSS", "VSS") }}
{{ fet("M20", "pth", "pth", "VIN", "VIN") }}
{{ xhigh("RTH", "pth", "rth", resistors.RTH.width, resistors.RTH.length) }}
{{ fet("MTE", "rth", "EN", "VSS", "VSS", size="LOGICN") }}
{{ fet("M18", "low", "pth", "VIN", "VIN", size="M18") }}
{{ fet("M19", "half", "pth", "VIN", "VIN", size="M18") }}
{{ fet("MSW", "low", "ABOVE", "half", "VIN") }}
{{ fet("MLE", "low", "EN", "VIN", "VIN", size="LOGICP") }}
{{ fet("MN1", "ABOVE", "low", "VSS", "VSS", size="LOGICN") }}
{{ fet("MP1", "ABOVE", "low", "VIN", "VIN", size="LOGICP") }}
{{ fet("MN2", "below", "ABOVE", "VSS", "VSS", size="LOGICN") }}
{{ fet("MP2", "below", "ABOVE", "VIN", "VIN", size="LOGICP") }}

* injection into M11 while EN is high and the core current is low
{{ fet("MN3", "enb", "EN", "VSS", "VSS", size="LOGICN") }}
{{ fet("MP3", "enb", "EN", "VIN", "VIN", size="LOGICP") }}
{{ fet("MI1", "inj1", "enb", "VIN", "VIN", size="MI") }}
{{ fet("MI2", "inj2", "ABOVE", "inj1", "VIN", size="MI") }}
{{ xhigh("RINJ", "inj2", "nb", resistors.RINJ.width, resistors.RINJ.length) }}

* run: set once the core is above and REL is low (the block's replica of MN carries its threshold), kept while run
* is high by MPK whatever REL reads, cleared by a constant current after a delay, or at once by EN
* MN4 trips near its threshold, not at half of VIN, so the delay moves little with VIN
{{ fet("MPR", "set", "REL", "VIN", "VIN", size="MPU") }}
{{ fet("MPK", "set", "holdb", "VIN", "VIN", size="MPU") }}
{{ fet("MPU", "hold", "below", "set", "VIN") }}
{{ fet("M23", "lb", "pth", "VIN", "VIN") }}
{{ fet("M24", "lb", "lb", "VSS", "VSS", size="M24") }}
{{ fet("M25", "hold", "lb", "VSS", "VSS") }}
{{ fet("MCLR", "hold", "enb", "VSS", "VSS") }}
XCD hold VSS sky130_fd_pr__cap_mim_m3_1 W={{ capacitors.CD.width }} L={{ capacitors.CD.length }}
{{ fet("MN4", "holdb", "hold", "VSS", "VSS", size="LOGICN") }}
{{ fet("M26", "holdb", "pth", "VIN", "VIN", size="M23") }}
* while EN is low, pth carries nothing and M26 is off, so MHB holds holdb at VIN
{{ fet("MHB", "holdb", "EN", "VIN", "VIN", size="LOGICP") }}
{{ fet("MN5", "RUN", "holdb", "VSS", "VSS", size="LOGICN") }}
{{ fet("MN6", "RUN", "enb", "VSS", "VSS", size="LOGICN") }}
{{ fet("MP5", "run1", "holdb", "VIN", "VIN", size="LOGICP") }}
{{ fet("MP6", "RUN", "enb", "run1", "VIN", size="LOGICP") }}
.ends prereg_core
