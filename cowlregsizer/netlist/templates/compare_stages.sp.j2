prereg stages at {{ corner }}, {{ temperature }} C: the block with its core and EA on an ideal rail, and each stage alone
{% from "prereg_parts.j2" import fet, divider, buffer, pass with context %}
{{ models | join("\n") }}
.include {{ ea_netlist }}
.include {{ block_netlist }}
.temp {{ temperature }}
.options itl1=400 reltol=1e-4
* reltol at 1e-4: at the default 1e-3 the block's operating point stops up to 9 mV off on the gate of MN (ff, 85 C,
* where the gate's nodeset is 0.3 V away), further than the stages are held to

* the whole block, its core and EA fed from an ideal {{ rail }} V source, so that VOUT reaches them by no other path
VIN vin 0 {{ vin }}
VEA vea 0 {{ rail }}
XDUT vin vout vout vin {% for bit in range(bits) %}trim{{ bit }} {% endfor %}0 vea prereg_split
ILOAD vout 0 {{ load }}
CLOAD vout 0 {{ cload }}
{% for bit in range(bits) %}
VT{{ bit }} trim{{ bit }} 0 {{ rail if (code // 2 ** bit) % 2 else 0 }}
{% endfor %}
.nodeset v(vout)={{ vout }} v(xdut.vref)=0.7 v(xdut.tap)=0.7 v(xdut.eaout)=0.75 v(xdut.gate)=1.5
* the start-up sequence released: run and its hold node high, the hold's signals off
.nodeset v(xdut.run)={{ vin }} v(xdut.xcore.hold)={{ vin }} v(xdut.xcore.holdb)=0 v(xdut.held)=0 v(xdut.hb)={{ vin }}
.nodeset v(xdut.runb)=0 v(xdut.above)={{ vin }} v(xdut.xcore.below)=0

* EA stage: INP driven, the output loaded by M7's gate, whose drain sits at the block's gate voltage
XEEA vea 0 e_inp e_inn e_out e_vbn prereg_ea
{{ fet("M7", "e_gate", "e_out", "0", "0", prefix="E") }}
* and by what the block leaves on the EA output once released: the hold's replica MH with its switch MHW open, and
* MED; their leakage, a few nA at 85 C, moves the EA output by millivolts
{{ fet("MH", "e_out", "e_out", "e_hs", "0", prefix="E") }}
{{ fet("MHW", "e_hs", "0", "0", "0", size="MS7", prefix="E") }}
{{ fet("MED", "e_out", "0", "0", "0", size="MGD", prefix="E") }}
VEINP e_inp 0 DC 0 AC 1
VEINN e_inn 0 0
VEVBN e_vbn 0 0
VEGATE e_gate 0 0

* buffer stage: M7's gate driven, M6 biased from the block's M5, the switches of the release closed, VOUT held
{{ buffer(vin="vin", gate="b_gate", eaout="b_ea", m5="b_m5", runb="0", run="vin", vss="0", prefix="B", s6="b_s6", r3="b_r3", s7="b_s7") }}
{{ pass(vin="vin", gate="b_gate", vout="b_vout", vss="0", prefix="B") }}
VBEA b_ea 0 DC 0 AC 1
VBM5 b_m5 0 0
VBVOUT b_vout 0 0

* output stage: the gate of MN driven, the divider at the block's trim code, the load and its capacitance
{{ pass(vin="vin", gate="o_gate", vout="o_vout", vss="0", prefix="O") }}
{{ divider(vsns="o_vout", tap="o_tap", en="vin", trim="trim", vss="0", prefix="O", node="o_t") }}
IOLOAD o_vout 0 {{ load }}
COLOAD o_vout 0 {{ cload }}
VOGATE o_gate 0 DC 0 AC 1

.control
op
{% for source, node in (("veinp", "xdut.tap"), ("veinn", "xdut.vref"), ("vevbn", "xdut.vbn"), ("vegate", "xdut.gate"),
                        ("vbea", "xdut.eaout"), ("vbm5", "xdut.m5"), ("vbvout", "vout"), ("vogate", "xdut.gate")) %}
let bias = v({{ node }})
alter {{ source }} dc=$&bias
{% endfor %}
let block_vout = v(vout)
let block_eaout = v(xdut.eaout)
let block_gate = v(xdut.gate)
set block_vout = "$&block_vout"
set block_eaout = "$&block_eaout"
set block_gate = "$&block_gate"
op
* each stage at the block's operating point: its free node lands where the block's did
let stage_offset = 1000 * max(max(abs(v(e_out) - $block_eaout), abs(v(b_gate) - $block_gate)), abs(v(o_vout) - $block_vout))
set stage_offset = "$&stage_offset"
ac dec {{ points }} {{ start }} {{ stop }}
* each transfer has one pole below its parasitic ones: read where it falls 3 dB under its low-frequency value
let ea_gain = mag(v(e_out)[0])
{% for stage, node in (("ea", "e_out"), ("buffer", "b_gate"), ("output", "o_vout")) %}
let {{ stage }}_db = db(v({{ node }}))
let {{ stage }}_level = {{ stage }}_db - {{ stage }}_db[0] + 3.0103
meas ac {{ stage }}_pole when {{ stage }}_level=0 fall=1
{% endfor %}
* MN's small-signal values at the output stage's operating point, for a hand calculation of its pole
{% for finger in range(devices.MN.count) %}
{% set name = "@m.xomn" ~ ("_%d" % finger if devices.MN.count > 1 else "") ~ ".msky130_fd_pr__" ~ devices.MN.type %}
let mn_gm{{ finger }} = {{ name }}[gm]
let mn_gmb{{ finger }} = {{ name }}[gmbs]
let mn_gds{{ finger }} = {{ name }}[gds]
{% endfor %}
let mn_gm = {% for finger in range(devices.MN.count) %}{{ " + " if not loop.first }}mn_gm{{ finger }}{% endfor %}

let mn_gmb = {% for finger in range(devices.MN.count) %}{{ " + " if not loop.first }}mn_gmb{{ finger }}{% endfor %}

let mn_gds = {% for finger in range(devices.MN.count) %}{{ " + " if not loop.first }}mn_gds{{ finger }}{% endfor %}

let vout_block = $block_vout
let stage_offset = $stage_offset
print ea_gain ea_pole buffer_pole output_pole stage_offset vout_block mn_gm mn_gmb mn_gds
.endc

.end
