prereg psrr bench: VIN to VOUT at {{ psrr_load }} A and {{ psrr_cload }} F, trimmed
{% from "bench_parts.j2" import integration, supplies, trim_sources, node_set_cards, begin, power_up, regulating, trim_search with context %}
{{ header }}
{{ integration() }}
* EN is a VIN-domain logic high, so it follows VIN and its ripple
{{ supplies(extra=" AC 1") }}
XDUT vin vout vout en {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 prereg
CLOAD vout 0 {{ psrr_cload }}

{{ trim_sources() }}

{{ node_set_cards() }}

.control
{{ begin() }}
{{ trim_search() }}

* the corner's temperature at the code found, from a power-up there
{{ power_up() }}
op
{{ regulating("op") }}
ac dec {{ points }} {{ start }} {{ stop }}
let rejection = -db(v(vout) / v(vin))
meas ac psrr_10k find rejection at=10k
meas ac psrr_low find rejection at={{ start }}
let core_drop = 1000 * $core_drop
let trim_code = $best_code
print psrr_10k psrr_low trim_code core_drop
.endc

.end
