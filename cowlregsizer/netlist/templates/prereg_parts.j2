{# The block's device groups outside prereg_ea and prereg_core. prereg.spice.j2 renders each once inside the
   subcircuit; the comparison's stage decks render copies at the top level, with a prefix on every instance. #}
{% macro fet(name, d, g, s, b, size=None, prefix="") %}
{% set device = devices[size or name] %}
{% for index in range(device.count) %}
X{{ prefix }}{{ name }}{{ "_%d" % index if device.count > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device.type }} W={{ device.width }} L={{ device.length }} nf=1{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}
{% macro xhigh(name, a, b, vss="VSS", prefix="") %}
X{{ prefix }}{{ name }} {{ a }} {{ b }} {{ vss }} sky130_fd_pr__res_xhigh_po W={{ resistors[name].width }} L={{ resistors[name].length }}
{%- endmacro %}

{% macro divider(vsns="VSNS", tap="tap", en="EN", trim="TRIM", vss="VSS", prefix="", node="t") %}
{{ xhigh("R0", vsns, tap, vss, prefix) }}
{{ xhigh("R1", tap, node ~ trim_bits, vss, prefix) }}
{% for bit in range(trim_bits - 1, -1, -1) %}
{{ xhigh("RT" ~ bit, node ~ (bit + 1), node ~ bit, vss, prefix) }}
{{ fet("MTR" ~ bit, node ~ (bit + 1), trim ~ bit, node ~ bit, vss, size="MTRIM", prefix=prefix) }}
{% endfor %}
{{ fet("MEN", node ~ "0", en, vss, vss, prefix=prefix) }}
{%- endmacro %}

{% macro buffer(vin="VIN", gate="gate", eaout="eaout", m5="m5", runb="runb", run="run", vss="VSS", prefix="", s6="s6",
                r3="r3", s7="s7") %}
{{ fet("MS6", s6, runb, vin, vin, size="MS", prefix=prefix) }}
{{ fet("M6", gate, m5, s6, vin, prefix=prefix) }}
{{ fet("MS3", r3, runb, vin, vin, size="MS", prefix=prefix) }}
{{ xhigh("R3", r3, gate, vss, prefix) }}
{{ fet("M7", gate, eaout, s7, vss, prefix=prefix) }}
{{ fet("MS7", s7, run, vss, vss, prefix=prefix) }}
{%- endmacro %}

{# The start-up sequence ("Start-up and enable" in the architecture): while held (EN high, run low) M7's switch is
   open and R3 and M6 are off, MH holds the EA output at M7's gate-source voltage, RSU ramps the gate of MN, MPL
   draws the least load from VOUT, and the replica MR reads whether MN can carry it. #}
{% macro sequence(rail="VOUT") %}
* held = EN and not run; hb and runb are its complement and run's
{{ fet("MNH1", "held", "run", "VSS", "VSS", size="LOGICN") }}
{{ fet("MNH2", "held", "enb", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPH1", "held1", "run", "VIN", "VIN", size="LOGICP") }}
{{ fet("MPH2", "held", "enb", "held1", "VIN", size="LOGICP") }}
{{ fet("MNH3", "hb", "held", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPH3", "hb", "held", "VIN", "VIN", size="LOGICP") }}
{{ fet("MNR", "runb", "run", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPR", "runb", "run", "VIN", "VIN", size="LOGICP") }}

* hold of the EA output: MH, a replica of M7 at its operating current density, fed from VIN through RH
{{ fet("MHS", "h1", "hb", "VIN", "VIN", size="MS") }}
{{ xhigh("RH", "h1", "eaout") }}
{{ fet("MH", "eaout", "eaout", "hs", "VSS") }}
{{ fet("MHW", "hs", "held", "VSS", "VSS", size="MS7") }}

* ramp of the gate of MN while held, until the core runs and the tap has passed Vref
{{ fet("MSU1", "u1", "hb", "VIN", "VIN", size="MS") }}
{{ fet("MSU2", "u2", "above", "u1", "VIN", size="MS") }}
{{ fet("MSU3", "u2", "ts", "u1", "VIN", size="MS") }}
{{ xhigh("RSU", "u2", "gate") }}

* the tap against Vref: a pair on the EA's tail bias, whose tap side sinks from tp through a native cascode
* against a copy of M5's Ib; tp falls once the tap has passed Vref
{{ fet("M1C", "c1", "tap", "ct", "VSS", size="MCP") }}
{{ fet("M2C", rail, "vref", "ct", "VSS", size="MCP") }}
{{ fet("MTC", "ct", "vbn", "cs", "VSS") }}
{{ fet("MTS", "cs", "held", "VSS", "VSS", size="LOGICN") }}
{{ fet("MCC", "tp", rail, "c1", "VSS", size="MC") }}
{{ fet("MTP", "tp", "m5", "VIN", "VIN", size="M5") }}
{{ fet("MTE", "tp", "ena", "VIN", "VIN", size="LOGICP") }}
{{ fet("MNT", "ts", "tp", "VSS", "VSS", size="LOGICN") }}
{{ fet("MPT", "ts", "tp", "VIN", "VIN", size="LOGICP") }}

* the least load drawn from VOUT while held, so that MN carries it whatever the tile draws
{{ fet("MPL", "VOUT", "held", "VSS", "VSS") }}

* replica of MN, read by a folded current comparison so that MR keeps nearly MN's drain voltage: MRT feeds rep
* with 2 Ib, MR takes its share into VOUT, and MFC, a wide PMOS on M5's gate that holds rep a little under VIN,
* folds the rest into f against MDK's Ib. rep_ok (f) falls once MR carries more than Ib. A PMOS from VIN cannot
* read rep at the level of VOUT: with VIN at 2.2 V and VOUT near 1.2 V it would have under 1 V of gate drive,
* less than the 1.1 V that a 5 V PMOS needs at ss and -40 C, and MR loses most of its current to DIBL down there.
{{ fet("MRW", "rw", "hb", "VIN", "VIN", size="MS") }}
{{ fet("MRT", "rep", "m5", "rw", "VIN") }}
{{ fet("MR", "rep", "gate", "VOUT", "VSS") }}
{{ fet("MFC", "rep_ok", "m5", "rep", "rep") }}
{{ fet("MOK", "ok1", "m5", "rw", "VIN", size="M5") }}
{{ fet("MDN", "ok1", "ok1", "dk", "VSS") }}
{{ fet("MDK", "rep_ok", "ok1", "dk", "VSS", size="MDN") }}
* MDW opens the fold's foot when not held: with MRW open, MR's current through MFC would otherwise run back through
* MRT into MOK and MDN, about 0.75 uA from VIN at ss and 85 C after the release
{{ fet("MDW", "dk", "held", "VSS", "VSS", size="LOGICN") }}
* while the block is disabled MRE holds rep at VIN; while not held MFE holds rep_ok at VIN, the level that reads that MN cannot
* carry the least load. MRE is not on held: after the release it would feed MR and, through MRT the wrong way round
* and MOK, MDN from VIN, about 1.9 uA at ss and 85 C
{{ fet("MRE", "rep", "ena", "VIN", "VIN", size="LOGICP") }}
{{ fet("MFE", "rep_ok", "held", "VIN", "VIN", size="LOGICP") }}
{%- endmacro %}

{# The VIN detector: the divided VIN against the difference of an enhancement and a native threshold, which moves
   far less over process and temperature than either. MV0 and MVC carry the same current density (MV1, MVQ and MVM
   copy MV0's current into vd), so MVC turns on once vx passes vn by VGS(MVC) - VGS(MV0). Below that MVK, a native
   at zero VGS, keeps vd over half of VIN at every VIN, under the devices' thresholds too, so the block is held
   disabled from zero VIN up. MVH shorts RVH once vd falls, for the hysteresis, and MVE opens every path from VIN while EN is low. #}
{% macro detector() %}
{{ xhigh("RVH", "VIN", "vh") }}
{{ xhigh("RVA", "vh", "vx") }}
{{ xhigh("RVB", "vx", "vn") }}
{{ fet("MV0", "vn", "vn", "vs", "VSS") }}
{{ fet("MV1", "vq", "vn", "vs", "VSS") }}
{{ fet("MVQ", "vq", "vq", "VIN", "VIN") }}
{{ fet("MVM", "vd", "vq", "VIN", "VIN") }}
{{ fet("MVC", "vd", "vx", "vs", "VSS") }}
{{ fet("MVK", "VIN", "vd", "vd", "VSS") }}
{{ fet("MVE", "vs", "EN", "VSS", "VSS") }}
{{ fet("MVH", "vh", "vd", "VIN", "VIN") }}
* MVL holds vd at VIN while EN is low, where MVK alone left it at mid-rail and the inverter drew 25 uA at fs, -40 C
{{ fet("MVL", "vd", "EN", "VIN", "VIN", size="LOGICP") }}
{{ fet("MVN", "vok", "vd", "VSS", "VSS", size="LOGICN") }}
{{ fet("MVP", "vok", "vd", "VIN", "VIN", size="LOGICP") }}
{%- endmacro %}

{% macro pass(vin="VIN", gate="gate", vout="VOUT", vss="VSS", prefix="") %}
{{ fet("MN", vin, gate, vout, vss, prefix=prefix) }}
{%- endmacro %}
