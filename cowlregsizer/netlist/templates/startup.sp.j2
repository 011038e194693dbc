prereg startup bench: EN rising with every node at zero and from the EN-low resting state, EN tied to VIN on supply ramps and a dip, settling against the corner's trimmed VOUT
{% from "bench_parts.j2" import integration, trim_sources, node_set_cards, begin, zero_node_sets, record, stash_state, apply_state, regulating, trim_search with context %}
{# VIN's and EN's PWL points: VIN from v0 at zero time to top at rise, its dip from dip_at; EN's source from zero to
   e1 at en_at and e2 at en_to, and down to e3 with VIN's dip. The netlist's sources and drive() take the same
   points, so that every analysis meets the same breakpoints. #}
{% macro t(value) %}{{ value if value is string else "%.12g" % value }}{% endmacro %}
{% macro vin_points(top, v0, rise, dip_at) -%}
0 {{ v0 }} {{ t(rise) }} {{ top }} {{ t(dip_at) }} {{ top }} {{ t(dip_at + dip_edge) }} {{ dip_level }} {{ t(dip_at + dip_edge + dip_hold) }} {{ dip_level }} {{ t(dip_at + 2 * dip_edge + dip_hold) }} {{ top }}
{%- endmacro %}
{% macro en_points(e1, e2, e3, en_at, en_to, dip_at) -%}
0 0 {{ t(en_at) }} {{ e1 }} {{ t(en_to) }} {{ e2 }} {{ t(dip_at) }} {{ e2 }} {{ t(dip_at + dip_edge) }} {{ e3 }} {{ t(dip_at + dip_edge + dip_hold) }} {{ e3 }} {{ t(dip_at + 2 * dip_edge + dip_hold) }} {{ e2 }}
{%- endmacro %}
{# The sources of one analysis, set by alter: VIN from cw_vdd * from_ at zero time to cw_vdd at rise, its dip from
   dip_at, EN's PWL source (en_mid and en_top of VIN at en_at and en_to, en_dc in an operating point) and its share
   en_vin of VIN; the trim search's load is off, since BSTART draws the bench's load. #}
{% macro drive(from_=0, rise=ramp, en_at=ramp / 2, en_mid=0.5, en_to=ramp, en_top=1, en_dc=1, en_vin=0, dip_at=10) %}
let cw_v0 = {{ from_ }} * $cw_vdd
let cw_e1 = {{ en_mid }} * $cw_vdd
let cw_e2 = {{ en_top }} * $cw_vdd
let cw_e3 = {{ en_top }} * {{ dip_level }}
let cw_e0 = {{ en_dc }} * $cw_vdd
alter @vin[pwl] = [ {{ vin_points("$cw_vdd", "$&cw_v0", rise, dip_at) }} ]
alter @ven[pwl] = [ {{ en_points("$&cw_e1", "$&cw_e2", "$&cw_e3", en_at, en_to, dip_at) }} ]
alter @ven[dc] = $&cw_e0
alter @een[gain] = {{ en_vin }}
alter @iload[pwl] = [ 0 0 {{ t(load_from) }} 0 {{ t(load_to) }} 0 ]
alter @iload[dc] = 0
{%- endmacro %}
{{ header }}
{{ integration() }}
* VIN and EN as the trim search's power-up takes them: VIN ramps from zero in {{ "%g" % (ramp * 1e6) }} us and EN follows it. Every later
* analysis sets them with drive(): in a start VIN holds its value from zero time and EN rises in {{ "%g" % (enable_edge * 1e9) }} ns; VIN
* may dip to {{ dip_level }} V for {{ "%g" % (dip_hold * 1e6) }} us, with edges of {{ "%g" % (dip_edge * 1e6) }} us, and EN with it. EN is the PWL source's level plus EEN's gain
* times VIN; tied to VIN, the PWL source stays at zero.
VIN vin 0 DC {vdd} PWL({{ vin_points("{vdd}", 0, ramp, 10) }})
VEN enp 0 DC {vdd} PWL({{ en_points("{vdd*0.5}", "{vdd}", dip_level, ramp / 2, ramp, 10) }})
EEN en enp vin 0 0
XDUT vin vout vout en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg
* the trim search's load, applied once VOUT has come up; the starts set it to zero
ILOAD vout 0 DC {cw_load} PWL(0 0 {{ "%g" % load_from }} 0 {{ "%g" % load_to }} {cw_load})
* the load of the target and the starts: the bench's current at the target VOUT, in proportion to VOUT, and drawn
* only while EN is high, as a tile's load that waits for its rail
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
* VIN's value, from the trim search's sweep, and the bench's load, which the script sets after the trim search; as
* variables, which outlast the analysis that sets them
let cw_point = v(vin)[0]
set cw_vdd = "$&cw_point"
let load_read = v(bench_load)[0]
set load_value = "$&load_read"

* Every analysis from every node at zero runs here, one after the other from the same zero node sets, with no reset
* between them: a reset re-reads the kit's models (about 0.5 s), and drive() sets the sources by alter, which holds
* until the next reset. The states that a later analysis starts from are kept in variables, and each is applied by
* a reset of its own after this group.
{{ zero_node_sets() }}
alterparam cw_start_load=$load_value
reset

* the target: the corner's trimmed VOUT at the bench's load, drawn as in the starts, at its temperature and the code
* found, where a power-up there settles; taken from the power-up's last point, since an operating point from a state
* where the block does not regulate can fall into gmin steps and void the run
{{ drive() }}
tran {{ "%g" % power_step }} {{ "%g" % power_stop }} uic
{{ record("target") }}

* the start from every node at zero: VIN at its value, EN rising at {{ "%g" % (enable_at * 1e6) }} us; at {{ "%g" % ((start_stop + dip_at) * 1e6) }} us VIN dips to {{ "%g" % dip_level }} V,
* under every corner's falling threshold, and EN with it, and comes back, so that the block goes through its
* EN-low state and starts again. The dip runs on in the same analysis, since a transient restarted from the nets'
* values leaves the devices' inner nodes at zero (with uic) or can fall into gmin steps (without).
{{ drive(from_=1, en_at=enable_at, en_mid=0, en_to=enable_at + enable_edge, dip_at=start_stop + dip_at) }}
tran {{ "%g" % start_step }} {{ "%g" % (start_stop + dip_at + 2 * dip_edge + dip_hold + start_stop) }} uic
wrdata start-zero {{ regulation | join(" ") }} v(en)

* the EN-low resting state, as the leak bench takes it: a power-up with EN low, whose nets' values become the node
* sets of the restart
{{ drive(en_at=1, en_mid=0, en_to=2, en_dc=0) }}
tran {{ "%g" % power_step }} {{ "%g" % power_stop }} uic
{{ stash_state("enlow") }}
{% for label, rise, step in supply_ramps %}

* the supply start {{ label }}, its held part: every node at zero, EN tied to VIN and VIN ramped from zero in {{ "%g" % (rise * 1e6) }} us.
* While VIN is under the detector's threshold nothing moves, so that part is integrated in steps of up to {{ "%g" % (held_step * 1e6) }} us and
* stops once the detector's output rises; the start goes on after this group from the nets' values where it stopped.
{{ drive(rise=rise, en_at=1, en_mid=0, en_to=2, en_top=0, en_dc=0, en_vin=1) }}
stop when v(xdut.vok) > {{ vok_level }}
tran {{ "%g" % held_step }} {{ "%g" % (rise + start_stop) }} uic
delete all
wrdata supply-{{ label }}-1 {{ regulation | join(" ") }} v(en)
let cw_last = length(v(vout)) - 1
let cw_share = v(vin)[cw_last] / $cw_vdd
set cw_share_{{ label }} = "$&cw_share"
let cw_left = max((1 - cw_share) * {{ "%g" % rise }}, 1e-9)
set cw_left_{{ label }} = "$&cw_left"
let cw_length = max({{ vin_low }} / $cw_vdd * {{ "%g" % rise }} + {{ "%g" % start_stop }} - time[cw_last], {{ "%g" % start_stop }})
set cw_length_{{ label }} = "$&cw_length"
{{ stash_state(label) }}
{% endfor %}

* the restart from the EN-low resting state: an operating point with EN low from the power-up's nets' values, and
* EN rising at {{ "%g" % (enable_at * 1e6) }} us
{{ apply_state("enlow") }}
reset
{{ drive(from_=1, en_at=enable_at, en_mid=0, en_to=enable_at + enable_edge, en_dc=0) }}
tran {{ "%g" % start_step }} {{ "%g" % start_stop }}
wrdata start-enlow {{ regulation | join(" ") }} v(en)
{% for label, rise, step in supply_ramps %}

* the supply start {{ label }}, its start: from the nets' values where the held part stopped, VIN on along its ramp, in
* steps of up to {{ "%g" % (step * 1e9) }} ns until {{ "%g" % (start_stop * 1e6) }} us after VIN passes {{ vin_low }} V, and for {{ "%g" % (start_stop * 1e6) }} us at least
{{ apply_state(label) }}
reset
{{ drive(from_="$cw_share_" ~ label, rise="$cw_left_" ~ label, en_at=1, en_mid=0, en_to=2, en_top=0, en_dc=0, en_vin=1) }}
tran {{ "%g" % step }} $cw_length_{{ label }} uic
wrdata supply-{{ label }}-2 {{ regulation | join(" ") }} v(en)
{% endfor %}
let core_drop = 1000 * $core_drop
print core_drop
.endc

.end
