{# Pieces that every bench of prereg shares: the supplies and the load that power up, the trim code as one source,
   the operating point by the path of power-up, the production trim search, and what the reading after the run
   checks where the block regulates. #}
{% macro integration() %}
* the power-ups and starts switch the start-up sequence in nanoseconds, and res_xhigh_po's voltage coefficient turns
* its resistance negative at tens of volts, so that one wrong step of the integration can settle on a state that
* cannot be real. With the trapezoidal rule one of 40 mismatch samples of the dc bench at tt stopped on a time step
* too small; with Gear's method at ngspice's default tolerance a power-up of the loop bench at ss_hot ended with
* VOUT at 5.9 V on a 2.2 V input. Both passed with Gear's method and reltol of 1e-4.
.options method=gear reltol=1e-4
{%- endmacro %}

{% macro supplies(load="{cw_load}", vin="{vdd}", extra="") %}
* VIN ramps from zero for the power-up and holds its DC value in every other analysis; EN follows VIN
VIN vin 0 DC {{ vin }}{{ extra }} PWL(0 0 {{ "%g" % ramp }} {{ vin }})
VEN en vin 0
* the load is applied once VOUT has come up, as a tile's load waits for its rail
ILOAD vout 0 DC {{ load }} PWL(0 0 {{ "%g" % load_from }} 0 {{ "%g" % load_to }} {{ load }})
{%- endmacro %}

{% macro trim_sources() %}
* the load of the trim search, and of the analyses that follow unless the bench sets its own
.param cw_load={{ line_load }}
* the trim code as one source, so that a DC sweep steps through the codes from one solution to the next
.param cw_code={{ middle }}
VCODE code 0 {cw_code}
{% for bit in range(bits) %}
BT{{ bit }} trim{{ bit }} 0 V={{ vout }}*(floor((v(code)+0.5)/{{ 2 ** bit }})-2*floor((v(code)+0.5)/{{ 2 ** (bit + 1) }}))
{% endfor %}
{%- endmacro %}

{% macro node_set_cards() %}
* one node set for each net of the block, held in a parameter that each power-up sets to the net's last value
{% for batch in node_sets | batch(6) %}
.param {% for net, name in batch %}{{ name }}=0{{ " " if not loop.last }}{% endfor %}

{% endfor %}
{% for batch in node_sets | batch(4) %}
.nodeset {% for net, name in batch %}v({{ net }})={{ "{" ~ name ~ "}" }}{{ " " if not loop.last }}{% endfor %}

{% endfor %}
{%- endmacro %}

{% macro zero_node_sets() %}
* every node set back to zero, applied by the next reset: with uic, ngspice starts a transient from the node sets
* where it has no .ic
{% for net, name in node_sets %}
alterparam {{ name }}=0
{% endfor %}
{%- endmacro %}

{# A reset re-evaluates the kit's model parameters (about 0.12 s a reset in a run of the startup bench), so the
   benches reset only before an analysis that follows a change: power_up's first reset applies
   the zeroed node sets together with whatever the bench altered before it. first leaves out that reset at the
   start of a deck, where nothing has been altered yet; apply=False leaves the last reset to the bench, which
   alters more before its analysis. #}
{% macro power_up(temperature=None, record=None, first=False, apply=True) %}
* the operating point by the path of power-up: every node from zero, VIN ramped in {{ "%g" % (ramp * 1e6) }} us, the
* load applied from {{ "%g" % (load_from * 1e6) }} us; the nets' values at {{ "%g" % (power_stop * 1e6) }} us become the node sets of the analyses that follow,
* and reset brings back the corner's temperature
{% if not first %}
{{ zero_node_sets() }}
reset
{% endif %}
{% if temperature is not none %}
option temp={{ temperature }}
{% endif %}
tran {{ "%g" % power_step }} {{ "%g" % power_stop }} uic
{% if record %}
{{ record(record) }}
{% endif %}
{{ keep_state() }}
{% if apply %}
reset
{% endif %}
{%- endmacro %}

{% macro record(label) %}
let cw_last = length(v(vout)) - 1
* the power-up's last point, written as a regulation file ({{ label }}) without an operating point of its own
{% for vector in regulation %}
let cw_point{{ loop.index }} = {{ vector }}[cw_last]
{% endfor %}
echo "time {{ regulation | join(" ") }}" > regulation-{{ label }}
echo "0{% for vector in regulation %} $&cw_point{{ loop.index }}{% endfor %}" >> regulation-{{ label }}
{%- endmacro %}

{% macro stash_state(label, comment=True) %}
{% if comment %}
* the nets' values at the last point, kept as variables ({{ label }}) until apply_state makes them node sets
{% endif %}
let cw_last = length(v(vout)) - 1
{% for net, name in node_sets %}
let cw_net = v({{ net }})[cw_last]
set cw_{{ label }}_{{ loop.index }} = "$&cw_net"
{% endfor %}
{%- endmacro %}

{% macro apply_state(label, comment=True) %}
{% if comment %}
* the nets' values kept as {{ label }} become the node sets, applied by the next reset
{% endif %}
{% for net, name in node_sets %}
alterparam {{ name }}=$cw_{{ label }}_{{ loop.index }}
{% endfor %}
{%- endmacro %}

{% macro keep_state() %}
* the nets' values at the last point become the node sets of the next analysis
{{ stash_state("last", comment=False) }}
{{ apply_state("last", comment=False) }}
{%- endmacro %}

{% macro regulating(label) %}
* where the block regulates ({{ label }}): the reading after the run checks these against the windows, and the
* bench prints the least drop across Rs
wrdata regulation-{{ label }} {{ regulation | join(" ") }}
let drop = vecmin(v(xdut.xcore.ns))
if drop < $core_drop
  set core_drop = "$&drop"
end
{%- endmacro %}

{% macro begin() %}
set wr_singlescale
set wr_vecnames
set core_drop = 1e9
{%- endmacro %}

{% macro trim_search() %}
* production trim: the code nearest {{ vout }} V at {{ trim_temperature }} C in this corner and sample, at the dc bench's
* load of {{ line_load }} A, searched up and down from the middle code from a power-up at that temperature; the code
* found is applied by the next power-up's reset
{{ power_up(trim_temperature, first=True) }}
option temp={{ trim_temperature }}
set best_error = 1e9
set best_code = {{ middle }}
{% for start, stop, step, label in ((middle, 2 ** bits - 1, 1, "up"), (middle, 0, -1, "down")) %}
dc vcode {{ start }} {{ stop }} {{ step }}
{{ regulating("trim-" ~ label) }}
let error = abs(v(vout) - {{ vout }})
let lowest = vecmin(error)
if lowest < $best_error
  set best_error = "$&lowest"
  let found = vecmax((error <= lowest) * v(code))
  set best_code = "$&found"
end
{% endfor %}
alterparam cw_code=$best_code
{%- endmacro %}
