* prereg_ea: five-transistor error amplifier, NMOS pair on a PMOS mirror
{% macro fet(name, d, g, s, b) %}
{% set device = devices[name] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device.type }} W={{ device.width }} L={{ device.length }} nf={{ device.fingers }}
{%- endmacro %}

.subckt prereg_ea VDD VSS INP INN OUT VBN
{{ fet("M1", "mir", "INP", "tail", "VSS") }}
{{ fet("M2", "OUT", "INN", "tail", "VSS") }}
{{ fet("M3", "mir", "mir", "VDD", "VDD") }}
{{ fet("M4", "OUT", "mir", "VDD", "VDD") }}
{{ fet("MT", "tail", "VBN", "VSS", "VSS") }}
.ends prereg_ea
