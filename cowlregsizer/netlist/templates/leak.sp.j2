prereg leak bench: VIN current with EN low and no load, at VOUT's resting level
{% from "bench_parts.j2" import integration, node_set_cards, begin, power_up with context %}
{{ header }}
{{ integration() }}
* VIN ramps from zero for the power-up and holds its DC value in the operating point; EN stays low
VIN vin 0 DC {vdd} PWL(0 0 {{ "%g" % ramp }} {vdd})
VEN en 0 0
XDUT vin vout vout en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg
{% for bit in range(bits) %}
VT{{ bit }} trim{{ bit }} 0 {{ vout if (middle // 2 ** bit) % 2 else 0 }}
{% endfor %}

{{ node_set_cards() }}

* with the core and the EA off, the gate of MN at VSS and the divider's foot open, VOUT rests where the native
* device's leakage from VIN meets the leakage of what remains on VOUT. A transient of a bench's length does not
* reach that level, and an operating point from nothing finds other solutions of the off block's equations, so the
* operating point starts from the nets' values at the end of a power-up with EN low.
.control
{{ begin() }}
{{ power_up(first=True) }}
op
* the reading after the run holds this point to the EN-low state: the gate at VSS, the core off, VOUT between
* 0 and its target
wrdata enlow-rest v(vin) v(vout) v(xdut.gate) v(xdut.xcore.ns)
let i_off = -1e9 * i(vin)
let vout_rest = v(vout)
let gate_rest = v(xdut.gate)
print i_off vout_rest gate_rest
.endc

.end
