prereg loop bench: Tian's probe between VOUT and VSNS, phase margin, crossover and both gain margins
{% from "bench_parts.j2" import integration, supplies, trim_sources, node_set_cards, begin, power_up, regulating, trim_search with context %}
{{ header }}
{{ integration() }}
{{ supplies() }}
XDUT vin vout vsns en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg
CLOAD vout 0 {cload}
* the load and capacitance of the least phase margin, where no row sets them; a row's own come after and win
.param iload=100u cload=100p

* Tian's probe: a voltage source in series from VOUT (the pass device's side) to VSNS (the divider's side), and a
* current source into VOUT; each is driven alone in one AC run
VINJ vsns vout DC 0 AC 0
IINJ 0 vout DC 0 AC 0

{{ trim_sources() }}
* reads the bench's own load, which the script sets after the trim search
BLOAD bench_load 0 V={iload}

{{ node_set_cards() }}

.control
{{ begin() }}
{{ trim_search() }}

* the bench's load at the corner's temperature and the code found, from a power-up there
let load_read = v(bench_load)[0]
alterparam cw_load=$&load_read
{{ power_up() }}
op
{{ regulating("op") }}

* voltage injection: Tv = -v(VOUT)/v(VSNS)
alter vinj ac=1
ac dec {{ points }} {{ start }} {{ stop }}
let tv = -v(vout) / v(vsns)
set voltage_plot = $curplot

* current injection: Ti = (current into VOUT's side) / (current into VSNS's side); i(vinj) runs from VSNS to VOUT
alter vinj ac=0
alter iinj ac=1
ac dec {{ points }} {{ start }} {{ stop }}
let tv = {$voltage_plot}.tv
let ti = -(1 + i(vinj)) / i(vinj)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)

* the self-referenced paths flip the low-frequency gain that a probe reads at VSNS, so only the last crossing of
* unity, the phase there and the gain where the phase next reaches -180 degrees are read here; the reading after
* the run finds the lower gain margin in the response written beside them
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
wrdata loop-gain loop_real loop_imag
meas ac ugf when loop_db=0 fall=last
meas ac crossing_phase find loop_phase when loop_db=0 fall=last
let pm = crossing_phase + 180
let pm = pm - 360 * floor((pm + 180) / 360)
let margin_phase = loop_phase + pm - crossing_phase
meas ac gm_frequency when margin_phase=0 fall=1 from=$&ugf
meas ac gm_db find loop_db at=$&gm_frequency
let gain_margin = -gm_db
let core_drop = 1000 * $core_drop
let trim_code = $best_code
print pm ugf gain_margin trim_code core_drop
.endc

.end
