prereg_core at {{ corner }}, {{ temperature }} C: run on a stepped rail
.lib {{ library }} {{ corner }}
.include {{ netlist }}
.options reltol=1e-4
.temp {{ temperature }}

* rail: 1 us dip to 0.8 V at 20 us, 10 us at 0.4 V from 40 us, EN falls at 80 us
VDD vdd 0 PWL(0 {{ supply }} 20u {{ supply }} 20.05u 0.8 21u 0.8 21.05u {{ supply }} 40u {{ supply }} 40.05u 0.4 50u 0.4 50.05u {{ supply }})
VIN vin 0 {{ vin }}
VEN en 0 PWL(0 0 1u 0 1.1u {{ vin }} 80u {{ vin }} 80.01u 0)
VIBUF vdd ibuf 0
* REL at VSS: the block's replica of MN reads that MN can carry the least load, so run follows the core alone
XDUT vdd vin en 0 vref vbn ibuf run 0 above prereg_core

.control
save v(run) v(above) v(en) @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 85u uic
meas tran ib_settled find @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id] at=19u
meas tran run_after_dip min v(run) from=20u to=39u
meas tran run_fall when v(run)={{ vin / 2 }} fall=1
meas tran run_in_drop max v(run) from=49u to=50u
meas tran above_in_drop max v(above) from=49u to=50u
meas tran ib_restarted find @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id] at=79u
meas tran run_restarted find v(run) at=79u
meas tran en_fall when v(en)={{ vin / 2 }} fall=1
meas tran run_off when v(run)={{ vin / 2 }} fall=2
quit
.endc

.end
