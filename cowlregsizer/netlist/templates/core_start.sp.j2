prereg_core at {{ corner }}: start-up from zero, the ideal {{ supply }} V rail rising before EN
.lib {{ library }} {{ corner }}
.include {{ netlist }}
.options reltol=1e-4

* the rail rises over 2 us from zero, so that the core sits in its zero-current state when EN rises
VDD vdd 0 PWL(0 0 2u {{ supply }})
VIN vin 0 {{ vin }}
VEN en 0 PWL(0 0 {{ enable_at }} 0 {{ enable_at + 0.1e-6 }} {{ vin }})
VIBUF vdd ibuf 0
* REL at VSS: the block's replica of MN reads that MN can carry the least load, so run follows the core alone
XDUT vdd vin en 0 vref vbn ibuf run 0 above prereg_core

.control
save v(vref) v(run) v(xdut.nb) i(vibuf) @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id]{{ ' @m.xdut.xmi2.msky130_fd_pr__pfet_g5v0d10v5[id]' if injection else '' }}
{% for temperature in temperatures %}
option temp={{ temperature }}
tran 20n {{ stop }} uic
meas tran ib_{{ loop.index0 }} find @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id] at={{ stop }}
meas tran vref_{{ loop.index0 }} find v(vref) at={{ stop }}
meas tran run_{{ loop.index0 }} find v(run) at={{ stop }}
{% if injection %}
meas tran injection_{{ loop.index0 }} find @m.xdut.xmi2.msky130_fd_pr__pfet_g5v0d10v5[id] at={{ stop }}
{% endif %}
let crossings = 0
let previous = 0
let level = {{ vin / 2 }}
let index = 0
while index < length(v(run))
  if v(run)[index] > level
    if previous = 0
      let crossings = crossings + 1
    end
    let previous = 1
  else
    let previous = 0
  end
  let index = index + 1
end
echo rises_{{ loop.index0 }} = $&crossings
destroy all
{% endfor %}
quit
.endc

.end
