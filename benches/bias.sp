bias start-up and vpre recovery with the preset load

vsupply vdd 0 {vdd}

* en from the logic
ven en_source 0 pwl(0 0 10n 0 10.3n {vdd})
ren en_source en_in 100
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xbias en ibias_pump ibias_tvc vpre vdd 0 bias

* consumers' pfet diodes
vpump pump_sense ibias_pump 0
xpump pump_sense pump_sense vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
vtvc tvc_sense ibias_tvc 0
xtvc tvc_sense tvc_sense vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5

* filter capacitors through the preset switches
rpreset vpre vctrl 300
cfilter vctrl 0 32p

* lifts the filter to the top of the control range, as a retarget can leave it
ikick 0 vctrl pulse(0 1m 600n 0.3n 0.3n 7.2n 2u)

.tran 0.2n 1u
.control
run
meas tran vdd_v find v(vdd) at=500n
meas tran vpre_v find v(vpre) at=500n
meas tran pump_a find i(vpump) at=500n
meas tran tvc_a find i(vtvc) at=500n
meas tran supply_a avg i(vsupply) from=400n to=500n
meas tran kicked_v max v(vctrl) from=600n to=700n
let early = time lt 550n
let late = time gt 600n
let vpre_error = abs(v(vpre) / vpre_v - 1) * early
let pump_error = abs(i(vpump) / pump_a - 1) * early
let tvc_error = abs(i(vtvc) / tvc_a - 1) * early
let vpre_5mv = abs(v(vpre) - vpre_v) * early
let pull_error = abs(v(vpre) - vpre_v) * late
meas tran vpre_t when vpre_error=0.01 cross=last
meas tran pump_t when pump_error=0.01 cross=last
meas tran tvc_t when tvc_error=0.01 cross=last
meas tran charge_t when vpre_5mv=5m cross=last
meas tran pull_t when pull_error=5m cross=last
let settle = vpre_t
if pump_t > settle
  let settle = pump_t
end
if tvc_t > settle
  let settle = tvc_t
end
let settle_us = (settle - 10n) * 1e6
let charge_us = (charge_t - 10n) * 1e6
let pull_down_us = (pull_t - 600n) * 1e6
let i_pump_ua = pump_a * 1e6
let i_tvc_ua = tvc_a * 1e6
let power_mw = -supply_a * vdd_v * 1e3
echo "settle_us = $&settle_us"
echo "vpre_v = $&vpre_v"
echo "i_pump_ua = $&i_pump_ua"
echo "i_tvc_ua = $&i_tvc_ua"
echo "power_mw = $&power_mw"
echo "charge_5mv_us = $&charge_us"
echo "kicked_v = $&kicked_v"
echo "pull_down_5mv_us = $&pull_down_us"
.endc
.end
