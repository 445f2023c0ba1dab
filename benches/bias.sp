bias start-up into the preset filter from 0 V
* bias_en rises at 10 ns through a kit buffer with the preset already closed, as in BIAS after a cold start,
* so vpre starts with both filter capacitors on it at 0 V. The outputs pull from pfet diodes like the
* consumers' inputs.

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* en from the logic
ven en_source 0 pwl(0 0 10n 0 10.3n {vdd})
ren en_source en_in 100
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

vcell vdd cell_vdd 0
xbias en ibias_pump ibias_tvc vpre cell_vdd 0 bias

* consumers' pfet diodes
vpump pump_sense ibias_pump 0
xpump pump_sense pump_sense vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
vtvc tvc_sense ibias_tvc 0
xtvc tvc_sense tvc_sense vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5

* the filter with its preset closed
rpreset high preset_in 100
xpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
xfilter vctrl vpre preset vdd 0 filter
cest_vpre vpre 0 20f
cest_vctrl vctrl 0 15f
.ic v(vctrl)=0 v(xfilter.mid)=0

.control
tran 0.2n 600n
meas tran vdd_v find v(vdd) at=590n
meas tran vpre_v find v(vpre) at=590n
meas tran pump_a find i(vpump) at=590n
meas tran tvc_a find i(vtvc) at=590n
meas tran fvf_v find v(xbias.fvf) at=590n
meas tran cell_a avg i(vcell) from=500n to=590n
let half = vdd_v / 2
meas tran en_at when v(en)=$&half rise=1

* settled: vpre and both currents within 1% for good, vpre within 5 mV for good
let vpre_error = abs(v(vpre) / vpre_v - 1)
let pump_error = abs(i(vpump) / pump_a - 1)
let tvc_error = abs(i(vtvc) / tvc_a - 1)
let vpre_gap = abs(v(vpre) - vpre_v)
meas tran vpre_t when vpre_error=0.01 cross=last
meas tran pump_t when pump_error=0.01 cross=last
meas tran tvc_t when tvc_error=0.01 cross=last
meas tran vpre_5mv_t when vpre_gap=5m cross=last
let settle = vpre_t
if pump_t > settle
  let settle = pump_t
end
if tvc_t > settle
  let settle = tvc_t
end

let settle_us = (settle - en_at) * 1e6
let vpre_5mv_us = (vpre_5mv_t - en_at) * 1e6
let i_pump_ua = pump_a * 1e6
let i_tvc_ua = tvc_a * 1e6
let power_mw = (cell_a + pump_a + tvc_a) * vdd_v * 1e3
let follower_margin_mv = (fvf_v - vpre_v) * 1e3
echo "settle_us = $&settle_us"
echo "vpre_5mv_us = $&vpre_5mv_us"
echo "vpre_v = $&vpre_v"
echo "i_pump_ua = $&i_pump_ua"
echo "i_tvc_ua = $&i_tvc_ua"
echo "power_mw = $&power_mw"
echo "follower_margin_mv = $&follower_margin_mv"
.endc
.end
