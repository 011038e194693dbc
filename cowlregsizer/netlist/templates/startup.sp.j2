prereg startup bench: EN rising with every node at zero and from the EN-low resting state, EN tied to VIN on supply ramps and a dip, settling against the corner's trimmed VOUT
{% from "bench_parts.j2" import integration, trim_sources, node_set_cards, begin, zero_node_sets, power_up, keep_state, regulating, trim_search with context %}
{{ header }}
{{ integration() }}
* VIN and EN. In a power-up VIN ramps from zero in cw_rise and EN follows it (cw_from 0); in a start VIN holds its
* value from zero time (cw_from 1) and EN rises at cw_en_at, in {{ "%g" % (enable_edge * 1e9) }} ns. cw_en_dc is EN's level in an operating point.
* From cw_dip_at VIN dips to cw_dip for {{ "%g" % (dip_hold * 1e6) }} us, with edges of {{ "%g" % (dip_edge * 1e6) }} us, and EN with it. EN is the PWL source's level plus
* cw_en_vin times VIN; tied to VIN, the PWL source stays at zero (cw_en_dc, cw_en_mid and cw_en_top 0).
.param cw_from=0 cw_rise={{ "%g" % ramp }} cw_en_at={{ "%g" % (ramp / 2) }} cw_en_mid=0.5 cw_en_to={{ "%g" % ramp }} cw_en_dc=1
.param cw_en_vin=0 cw_en_top=1 cw_dip_at=10 cw_dip={{ "%g" % dip_level }}
VIN vin 0 DC {vdd} PWL(0 {vdd*cw_from} {cw_rise} {vdd} {cw_dip_at} {vdd} {cw_dip_at+{{ "%g" % dip_edge }}} {cw_dip}
+ {cw_dip_at+{{ "%g" % (dip_edge + dip_hold) }}} {cw_dip} {cw_dip_at+{{ "%g" % (2 * dip_edge + dip_hold) }}} {vdd})
VEN enp 0 DC {vdd*cw_en_dc} PWL(0 0 {cw_en_at} {vdd*cw_en_mid} {cw_en_to} {vdd*cw_en_top} {cw_dip_at} {vdd*cw_en_top}
+ {cw_dip_at+{{ "%g" % dip_edge }}} {cw_dip*cw_en_top} {cw_dip_at+{{ "%g" % (dip_edge + dip_hold) }}} {cw_dip*cw_en_top}
+ {cw_dip_at+{{ "%g" % (2 * dip_edge + dip_hold) }}} {vdd*cw_en_top})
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

* the start from every node at zero: VIN at its value, EN rising at {{ "%g" % (enable_at * 1e6) }} us; at {{ "%g" % ((start_stop + dip_at) * 1e6) }} us VIN dips to {{ "%g" % dip_level }} V,
* under every corner's falling threshold, and EN with it, and comes back, so that the block goes through its
* EN-low state and starts again. The dip runs on in the same analysis, since a transient restarted from the nets'
* values leaves the devices' inner nodes at zero (with uic) or can fall into gmin steps (without).
alterparam cw_load=0
alterparam cw_start_load=$load_value
alterparam cw_from=1
alterparam cw_en_at={{ "%g" % enable_at }}
alterparam cw_en_mid=0
alterparam cw_en_to={{ "%g" % (enable_at + enable_edge) }}
alterparam cw_dip_at={{ "%g" % (start_stop + dip_at) }}
{{ zero_node_sets() }}
reset
tran {{ "%g" % start_step }} {{ "%g" % (start_stop + dip_at + 2 * dip_edge + dip_hold + start_stop) }} uic
wrdata start-zero {{ regulation | join(" ") }} v(en)

* the EN-low resting state, as the leak bench takes it: a power-up with EN low, whose nets' values become the node
* sets of the start that follows
alterparam cw_dip_at=10
alterparam cw_from=0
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
{% for label, rise, step in supply_ramps %}

* the supply start {{ label }}: every node at zero, EN tied to VIN and VIN ramped from zero in {{ "%g" % (rise * 1e6) }} us. While VIN is
* under the detector's threshold nothing moves, so that part is integrated in steps of up to {{ "%g" % (held_step * 1e6) }} us and stops
* once the detector's output rises; the start follows, from the nets' values where the held part stopped, in steps
* of up to {{ "%g" % (step * 1e9) }} ns until {{ "%g" % (start_stop * 1e6) }} us after VIN passes {{ vin_low }} V, and for {{ "%g" % (start_stop * 1e6) }} us at least.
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
{{ keep_state() }}
let cw_share = v(vin)[cw_last] / $cw_vdd
let cw_left = max((1 - cw_share) * {{ "%g" % rise }}, 1e-9)
let cw_length = max({{ vin_low }} / $cw_vdd * {{ "%g" % rise }} + {{ "%g" % start_stop }} - $cw_elapsed, {{ "%g" % start_stop }})
set cw_length = "$&cw_length"
alterparam cw_from=$&cw_share
alterparam cw_rise=$&cw_left
reset
tran {{ "%g" % step }} $cw_length uic
wrdata supply-{{ label }}-2 {{ regulation | join(" ") }} v(en)
{% endfor %}
let core_drop = 1000 * $core_drop
print core_drop
.endc

.end
