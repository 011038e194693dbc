prereg startup bench: EN rising with every node at zero and from the EN-low resting state, settling against the corner's trimmed VOUT
{% from "bench_parts.j2" import integration, trim_sources, node_set_cards, begin, zero_node_sets, power_up, regulating, trim_search with context %}
{{ header }}
{{ integration() }}
* VIN and EN. In a power-up VIN ramps from zero and EN follows it (cw_from 0); in a start VIN holds its value from
* zero time (cw_from 1) and EN rises at cw_en_at, in {{ "%g" % (enable_edge * 1e9) }} ns. cw_en_dc is EN's level in an operating point.
.param cw_from=0 cw_en_at={{ "%g" % (ramp / 2) }} cw_en_mid=0.5 cw_en_to={{ "%g" % ramp }} cw_en_dc=1
VIN vin 0 DC {vdd} PWL(0 {vdd*cw_from} {{ "%g" % ramp }} {vdd})
VEN en 0 DC {vdd*cw_en_dc} PWL(0 0 {cw_en_at} {vdd*cw_en_mid} {cw_en_to} {vdd})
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

* the start from every node at zero: VIN at its value, EN rising at {{ "%g" % (enable_at * 1e6) }} us
alterparam cw_load=0
alterparam cw_start_load=$load_value
alterparam cw_from=1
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
let core_drop = 1000 * $core_drop
print core_drop
.endc

.end
