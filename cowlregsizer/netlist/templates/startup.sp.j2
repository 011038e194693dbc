prereg startup bench: EN rising with every node at zero and from the EN-low resting state, EN tied to VIN on supply ramps and a dip, settling against the corner's trimmed VOUT
{% from "bench_parts.j2" import integration, trim_sources, node_set_cards, begin, zero_node_sets, power_up, keep_state, regulating, trim_search with context %}
{{ header }}
{{ integration() }}
* VIN and EN. In a power-up VIN ramps from zero in cw_rise and EN follows it (cw_from 0); in a start VIN holds its
* value from zero time (cw_from 1) and EN rises at cw_en_at, in {{ "%g" % (enable_edge * 1e9) }} ns. cw_en_dc is EN's level in an operating point.
* With cw_en_vin 1, EN is VIN itself, and VIN may dip to cw_dip from cw_dip_at for {{ "%g" % (dip_hold * 1e6) }} us, with edges of {{ "%g" % (dip_edge * 1e6) }} us.
.param cw_from=0 cw_rise={{ "%g" % ramp }} cw_en_at={{ "%g" % (ramp / 2) }} cw_en_mid=0.5 cw_en_to={{ "%g" % ramp }} cw_en_dc=1
.param cw_en_vin=0 cw_en_top=1 cw_dip_at=1 cw_dip={{ "%g" % dip_level }}
VIN vin 0 DC {vdd} PWL(0 {vdd*cw_from} {cw_rise} {vdd} {cw_dip_at} {vdd} {cw_dip_at+{{ "%g" % dip_edge }}} {cw_dip}
+ {cw_dip_at+{{ "%g" % (dip_edge + dip_hold) }}} {cw_dip} {cw_dip_at+{{ "%g" % (2 * dip_edge + dip_hold) }}} {vdd})
* EN is the PWL source's level plus cw_en_vin times VIN; tied to VIN, the PWL source stays at zero (cw_en_dc,
* cw_en_mid and cw_en_top 0)
VEN enp 0 DC {vdd*cw_en_dc} PWL(0 0 {cw_en_at} {vdd*cw_en_mid} {cw_en_to} {vdd*cw_en_top})
EEN en enp vin 0 {cw_en_vin}
XDUT vin vout vout en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg
* the trim search's load, applied once VOUT has come up; the starts set it to zero
ILOAD vout 0 DC {cw_load} PWL(0 0 {{ "%g" % load_from }} 0 {{ "%g" % load_to }} {cw_load})
* a start's load: the bench's current at the target VOUT, in proportion to VOUT, and drawn only while EN is high,
* as a tile's load that waits for its rail
.param cw_start_load=0
BSTART vout 0 I={cw_start_load}*max(v(vout),0)/{{ vout }}*max(min(v(en)/{vdd},1),0)
CLOAD vout 0 {cload}
* the load and capacitance where no row sets them; a row's own come after and win
.param iload=100u cload=100p

{{ trim_sources() }}
* reads the bench's own load, which the script sets after the trim search
BLOAD bench_load 0 V={iload}

{{ node_set_cards() }}

.control
{{ begin() }}
{{ trim_search() }}

* the target: the corner's trimmed VOUT at the bench's load, at its temperature and the code found, where a
* power-up there settles; taken from the power-up's last point, since an operating point from a state where the
* block does not regulate can fall into gmin steps and void the run
let load_read = v(bench_load)[0]
set load_value = "$&load_read"
alterparam cw_load=$load_value
{{ power_up(record="target", apply=False) }}
* VIN's value and the time that a supply start has run, as variables, which outlast the analysis that sets them
let cw_point = v(vin)[cw_last]
set cw_vdd = "$&cw_point"

* the dip: from the target's regulating point, with EN tied to VIN, VIN falls at {{ "%g" % (dip_at * 1e6) }} us to {{ "%g" % dip_level }} V, under every
* corner's falling threshold, and comes back, so that the block goes through its EN-low state and starts again. It
* starts from an operating point on the target's node sets: with uic the devices' inner nodes start at zero, and
* the first nanosecond carried VOUT to 1.36 V
alterparam cw_load=0
alterparam cw_start_load=$load_value
alterparam cw_from=1
alterparam cw_rise={{ "%g" % (dip_at / 2) }}
alterparam cw_dip_at={{ "%g" % dip_at }}
alterparam cw_en_vin=1
alterparam cw_en_dc=0
alterparam cw_en_mid=0
alterparam cw_en_top=0
reset
tran {{ "%g" % supply_step }} {{ "%g" % (dip_at + 2 * dip_edge + dip_hold + start_stop) }}
wrdata supply-dip-1 {{ regulation | join(" ") }} v(en)

* the start from every node at zero: VIN at its value, EN rising at {{ "%g" % (enable_at * 1e6) }} us
alterparam cw_dip_at=1
alterparam cw_en_vin=0
alterparam cw_en_dc=1
alterparam cw_en_top=1
alterparam cw_en_at={{ "%g" % enable_at }}
alterparam cw_en_mid=0
alterparam cw_en_to={{ "%g" % (enable_at + enable_edge) }}
{{ zero_node_sets() }}
reset
tran {{ "%g" % start_step }} {{ "%g" % start_stop }} uic
wrdata start-zero {{ regulation | join(" ") }} v(en)

* the EN-low resting state, as the leak bench takes it: a power-up with EN low, whose nets' values become the node
* sets of the start that follows
alterparam cw_from=0
alterparam cw_rise={{ "%g" % ramp }}
alterparam cw_en_at=1
alterparam cw_en_to=2
alterparam cw_en_dc=0
{{ power_up(apply=False) }}
alterparam cw_from=1
alterparam cw_en_at={{ "%g" % enable_at }}
alterparam cw_en_to={{ "%g" % (enable_at + enable_edge) }}
reset
tran {{ "%g" % start_step }} {{ "%g" % start_stop }}
wrdata start-enlow {{ regulation | join(" ") }} v(en)
{% for label, rise in supply_ramps %}

* the supply start {{ label }}: every node at zero, EN tied to VIN and VIN ramped from zero in {{ "%g" % (rise * 1e6) }} us. While VIN is
* under the detector's threshold nothing moves, so that part is integrated in steps of up to {{ "%g" % (held_step * 1e6) }} us and stops
* once the detector's output rises; the start follows in steps of up to {{ "%g" % (supply_step * 1e9) }} ns for {{ "%g" % (start_stop * 1e6) }} us, then the rest of the ramp in the
* coarse steps until {{ "%g" % (start_stop * 1e6) }} us after VIN passes {{ vin_low }} V. The start begins from the nets' values where the held
* part stopped; the rest, where the block regulates, from an operating point on the nets' values where the start
* ended, since a transient with uic from a state that is not zero leaves the devices' inner nodes at zero and stopped
* on a time step too small.
alterparam cw_from=0
alterparam cw_rise={{ "%g" % rise }}
alterparam cw_en_vin=1
alterparam cw_en_dc=0
alterparam cw_en_mid=0
alterparam cw_en_top=0
{{ zero_node_sets() }}
reset
stop when v(xdut.vok) > {{ vok_level }}
tran {{ "%g" % held_step }} {{ "%g" % (rise + start_stop) }} uic
delete all
wrdata supply-{{ label }}-1 {{ regulation | join(" ") }} v(en)
let cw_point = time[length(time) - 1]
set cw_elapsed = "$&cw_point"
{% for part in (2, 3) %}
{{ keep_state() }}
let cw_share = v(vin)[cw_last] / $cw_vdd
let cw_left = max((1 - cw_share) * {{ "%g" % rise }}, 1e-9)
alterparam cw_from=$&cw_share
alterparam cw_rise=$&cw_left
reset
{% if part == 2 %}
tran {{ "%g" % supply_step }} {{ "%g" % start_stop }} uic
{% else %}
let cw_length = max({{ vin_low }} / $cw_vdd * {{ "%g" % rise }} + {{ "%g" % start_stop }} - $cw_elapsed, {{ "%g" % held_step }})
set cw_length = "$&cw_length"
tran {{ "%g" % held_step }} $cw_length
{% endif %}
wrdata supply-{{ label }}-{{ part }} {{ regulation | join(" ") }} v(en)
let cw_point = $cw_elapsed + time[length(time) - 1]
set cw_elapsed = "$&cw_point"
{% endfor %}
{% endfor %}
let core_drop = 1000 * $core_drop
print core_drop
.endc

.end
