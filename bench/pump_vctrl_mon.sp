* vctrl_mon thresholds and hysteresis, vctrl ramped up and down
Vdd 0 vdd {-vdd}
Vctrl vctrl 0 pwl(0 0.3 20u 1.4 40u 0.3)
Xmon vdd 0 vctrl high low vctrl_mon

* logic inputs
Chigh high 0 5f
Clow low 0 5f

.options method=trap
.control
set num_threads=1
tran 10n 40u
meas tran high_on_v find v(vctrl) when v(high)={vdd/2} rise=1
meas tran high_off_v find v(vctrl) when v(high)={vdd/2} fall=1
meas tran low_off_v find v(vctrl) when v(low)={vdd/2} fall=1
meas tran low_on_v find v(vctrl) when v(low)={vdd/2} rise=1
meas tran supply_a avg i(Vdd) from=1u to=40u
meas tran supply_v avg v(vdd) from=1u to=40u
let high_hyst_mv = 1000*(high_on_v - high_off_v)
let low_hyst_mv = 1000*(low_off_v - low_on_v)
let current_ua = 1e6*supply_a
* both ladders follow vdd, so the thresholds are referred to 1.8 V
let high_at_1v8 = high_on_v*1.8/supply_v
let low_at_1v8 = low_on_v*1.8/supply_v
print high_hyst_mv low_hyst_mv current_ua high_at_1v8 low_at_1v8
.endc
.end
