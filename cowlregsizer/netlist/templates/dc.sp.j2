prereg dc bench: trimmed VOUT over load and line, quiescent current, and the untrimmed error at the middle code
{% from "bench_parts.j2" import integration, supplies, trim_sources, node_set_cards, begin, power_up, regulating, trim_search with context %}
{{ header }}
{{ integration() }}
{{ supplies(vin="{cw_vin}") }}
* VIN as a parameter, so that the line regulation can power up at the other end of the range
.param cw_vin={vdd}
XDUT vin vout vout en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg

{{ trim_sources() }}

{{ node_set_cards() }}

.control
{{ begin() }}
{{ trim_search() }}

* the corner's temperature at the code found, from a power-up there
{{ power_up() }}

* VOUT and the quiescent current over load, at this VIN
dc iload {{ loads[0] }} {{ loads[-1] }} {{ "%g" % ((loads[-1] - loads[0]) / load_steps) }}
{{ regulating("load") }}
let last = length(v(vout)) - 1
let light = v(vout)[0]
let heavy = v(vout)[last]
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
set vout_lowest = "$&lowest"
set vout_highest = "$&highest"
let iq_light = -i(vin)[0] - {{ loads[0] }}
let iq_heavy = -i(vin)[last] - {{ loads[-1] }}
let iq_most = (iq_light + iq_heavy + abs(iq_light - iq_heavy)) / 2
set vout_light = "$&light"
set vout_heavy = "$&heavy"
set iq_most = "$&iq_most"

* untrimmed: from the code found back to the middle code, one code a step
if $best_code > {{ middle }}
  dc vcode $best_code {{ middle }} -1
else
  dc vcode $best_code {{ middle }} 1
end
{{ regulating("middle") }}
let vout_raw = vecmax((abs(v(code) - {{ middle }}) lt 0.5) * v(vout)) - {{ vout }}
set vout_raw = "$&vout_raw"

* line regulation at the line load and the code found, from a power-up at each end of the VIN range, since a DC
* sweep of VIN leaves Newton's method for gmin steps
{% for end, label in ((vins[0], "low"), (vins[-1], "high")) %}
alterparam cw_vin={{ end }}
{{ power_up() }}
op
{{ regulating("line-" ~ label) }}
{% if loop.first %}
let line_low = v(vout)
set line_low = "$&line_low"
{% else %}
let line_step = v(vout) - $line_low
{% endif %}
{% endfor %}

* the spread row reads mean plus 3 sigma of vout_raw, so it is printed against the target VOUT
let vout_raw = $vout_raw
let vout_min = $vout_lowest
let vout_max = $vout_highest
let load_reg = 1000 * abs($vout_light - $vout_heavy)
let line_reg = 1000 * abs(line_step) / {{ "%g" % (vins[-1] - vins[0]) }}
let iq = 1e6 * $iq_most
let trim_code = $best_code
let trim_error = 1000 * $best_error
let core_drop = 1000 * $core_drop
print vout_min vout_max load_reg line_reg iq vout_raw trim_code trim_error core_drop
.endc

.end
