prereg dc bench: trimmed VOUT over load and line, quiescent current, and the untrimmed error at the middle code

VIN vin 0 {vdd}
VEN en vin 0
XDUT vin vout vout en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg
ILOAD vout 0 {{ line_load }}

* the trim code as one source, so that a DC sweep steps through the codes from one solution to the next
VCODE code 0 {{ middle }}
{% for bit in range(bits) %}
BT{{ bit }} trim{{ bit }} 0 V={{ vout }}*(floor((v(code)+0.5)/{{ 2 ** bit }})-2*floor((v(code)+0.5)/{{ 2 ** (bit + 1) }}))
{% endfor %}

* reads the corner's temperature, so that the script can come back to it after the trim search
BTEMP corner_temperature 0 V=temper

* the block has other DC solutions than the regulating one, so every sweep starts near the one that regulates
.nodeset v(vout)={{ vout }} v(xdut.vref)=0.7 v(xdut.tap)=0.7 v(xdut.eaout)=0.75 v(xdut.gate)=1.5
.nodeset v(xdut.vbn)=0.5 v(xdut.xcore.np)=0.5 v(xdut.xcore.nb)=0.4 v(xdut.xcore.ns)=0.07 v(xdut.xcore.dref)=0.5
.nodeset v(xdut.xea.mir)=0.6 v(xdut.xea.tail)=0.22
{% macro running(label) %}
let drop = vecmin(v(xdut.xcore.ns))
if drop < {{ "%.4g" % core_floor }}
  echo "Error: the core current is under half its design value ({{ label }})"
end
if drop < $core_drop
  set core_drop = "$&drop"
end
{%- endmacro %}

.control
set core_drop = 1e9
op
let temperature_read = v(corner_temperature)
set corner_temperature = "$&temperature_read"

* production trim: the code nearest {{ vout }} V at {{ trim_temperature }} C in this corner and sample, searched up and
* down from the middle code
option temp={{ trim_temperature }}
set best_error = 1e9
set best_code = {{ middle }}
{% for start, stop, step in ((middle, 2 ** bits - 1, 1), (middle, 0, -1)) %}
dc vcode {{ start }} {{ stop }} {{ step }}
let error = abs(v(vout) - {{ vout }})
let lowest = vecmin(error)
if lowest < $best_error
  set best_error = "$&lowest"
  let found = vecmax((error <= lowest) * v(code))
  set best_code = "$&found"
end
{% endfor %}

* VOUT and the quiescent current over load, at this VIN and the corner's temperature
option temp=$corner_temperature
alter vcode dc=$best_code
dc iload {{ loads[0] }} {{ loads[-1] }} {{ "%g" % (loads[-1] - loads[0]) }}
{{ running("over load") }}
let light = v(vout)[0]
let heavy = v(vout)[1]
let iq_light = -i(vin)[0] - {{ loads[0] }}
let iq_heavy = -i(vin)[1] - {{ loads[-1] }}
let iq_most = (iq_light + iq_heavy + abs(iq_light - iq_heavy)) / 2
set vout_light = "$&light"
set vout_heavy = "$&heavy"
set iq_most = "$&iq_most"

* line regulation at the line load, EN following VIN
alter iload dc={{ line_load }}
dc vin {{ vins[0] }} {{ vins[-1] }} {{ "%g" % (vins[-1] - vins[0]) }}
{{ running("over VIN") }}
let line_step = v(vout)[1] - v(vout)[0]
set line_step = "$&line_step"

* untrimmed, at the middle code
alter vcode dc={{ middle }}
dc iload {{ line_load }} {{ line_load }} 1
{{ running("middle code") }}

* the spread row reads mean plus 3 sigma of vout_raw, so it is printed against the target VOUT
let vout_raw = vecmin(v(vout)) - {{ vout }}
let vout_min = ($vout_light + $vout_heavy - abs($vout_light - $vout_heavy)) / 2
let vout_max = ($vout_light + $vout_heavy + abs($vout_light - $vout_heavy)) / 2
let load_reg = 1000 * abs($vout_light - $vout_heavy)
let line_reg = 1000 * abs($line_step) / {{ "%g" % (vins[-1] - vins[0]) }}
let iq = 1e6 * $iq_most
let trim_code = $best_code
let core_drop = 1000 * $core_drop
print vout_min vout_max load_reg line_reg iq vout_raw trim_code core_drop
.endc

.end
