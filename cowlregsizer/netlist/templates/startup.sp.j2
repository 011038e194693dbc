prereg startup bench: EN rising with every node at zero and from the EN-low resting state, EN tied to VIN on supply ramps and a dip, settling against the corner's trimmed VOUT
{% from "bench_parts.j2" import integration, trim_sources, node_set_cards, begin, zero_node_sets, record, stash_state, apply_state, regulating, trim_search with context %}
{# The sources of one analysis, set by alter: VIN from cw_vdd * from_ at zero time to cw_vdd at rise, its dip from
   dip_at, EN's PWL source and its share of VIN; the trim search's load is off, since BSTART draws the bench's
   load. The points are those of the netlist's own PWL sources, so that the integration meets the same
   breakpoints. #}
{% macro drive(from_=0, rise=ramp, en_at=ramp / 2, en_mid=0.5, en_to=ramp, en_top=1, en_dc=1, en_vin=0, dip_at=10) %}
let cw_v0 = {{ from_ }} * $cw_vdd
let cw_e1 = {{ en_mid }} * $cw_vdd
let cw_e2 = {{ en_top }} * $cw_vdd
let cw_e3 = {{ en_top }} * {{ dip_level }}
let cw_e0 = {{ en_dc }} * $cw_vdd
alter @vin[pwl] = [ 0 $&cw_v0 {{ rise if rise is string else "%.12g" % rise }} $cw_vdd {{ "%.12g" % dip_at }} $cw_vdd {{ "%.12g" % (dip_at + dip_edge) }} {{ dip_level }} {{ "%.12g" % (dip_at + dip_edge + dip_hold) }} {{ dip_level }} {{ "%.12g" % (dip_at + 2 * dip_edge + dip_hold) }} $cw_vdd ]
alter @ven[pwl] = [ 0 0 {{ "%.12g" % en_at }} $&cw_e1 {{ "%.12g" % en_to }} $&cw_e2 {{ "%.12g" % dip_at }} $&cw_e2 {{ "%.12g" % (dip_at + dip_edge) }} $&cw_e3 {{ "%.12g" % (dip_at + dip_edge + dip_hold) }} $&cw_e3 {{ "%.12g" % (dip_at + 2 * dip_edge + dip_hold) }} $&cw_e2 ]
alter @ven[dc] = $&cw_e0
alter @een[gain] = {{ en_vin }}
alter @iload[pwl] = [ 0 0 {{ "%.12g" % load_from }} 0 {{ "%.12g" % load_to }} 0 ]
alter @iload[dc] = 0
{%- endmacro %}
{{ header }}
{{ integration() }}
* VIN and EN, as the trim search's power-up takes them; every later analysis sets its own with drive(). In a power-up
* VIN ramps from zero in cw_rise and EN follows it (cw_from 0); in a start VIN holds its value from zero time
* (cw_from 1) and EN rises at cw_en_at, in {{ "%g" % (enable_edge * 1e9) }} ns. cw_en_dc is EN's level in an operating point. From cw_dip_at VIN
* dips to cw_dip for {{ "%g" % (dip_hold * 1e6) }} us, with edges of {{ "%g" % (dip_edge * 1e6) }} us, and EN with it. EN is the PWL source's level plus cw_en_vin times VIN;
* tied to VIN, the PWL source stays at zero (cw_en_dc, cw_en_mid and cw_en_top 0).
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
