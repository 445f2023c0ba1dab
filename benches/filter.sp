filter preset from the bias cell's vpre, from 0 V and from 1.2 V
* each filter has its own bias cell, enabled at 0 and settled by 500 ns while the preset
* is open; the pump sits on vctrl disabled, as in BIAS and SEARCH. The preset closes
* at 500 ns and both nodes are read 200 ns after its edge.

vsupply vdd 0 {vdd}
vbias_en bias_en_in 0 {vdd}
xbias_en bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
vpump_off pump_off_in 0 0
xpump_off pump_off_in 0 0 vdd vdd pump_off sky130_fd_sc_hd__buf_1
vpreset preset_source 0 pwl(0 0 500n 0 500.3n {vdd})
rpreset preset_source preset_in 100
xpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1

xbias_low bias_en ibias_pump_low ibias_tvc_low vpre_low vdd 0 bias
xtvc_low ibias_tvc_low ibias_tvc_low vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_low pump_off vdd pump_off vdd pump_off pump_off ibias_pump_low vctrl_low vdd 0 pump
xfilter_low vctrl_low vpre_low preset vdd 0 filter
cest_vpre_low vpre_low 0 20f
cest_vctrl_low vctrl_low 0 15f

xbias_high bias_en ibias_pump_high ibias_tvc_high vpre_high vdd 0 bias
xtvc_high ibias_tvc_high ibias_tvc_high vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_high pump_off vdd pump_off vdd pump_off pump_off ibias_pump_high vctrl_high vdd 0 pump
xfilter_high vctrl_high vpre_high preset vdd 0 filter
cest_vpre_high vpre_high 0 20f
cest_vctrl_high vctrl_high 0 15f

.ic v(vctrl_low)=0 v(xfilter_low.mid)=0 v(vctrl_high)=1.2 v(xfilter_high.mid)=1.2

.control
tran 0.5n 720n
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
meas tran vpre_v find v(vpre_low) at=499n
meas tran vpre_high_v find v(vpre_high) at=499n
meas tran preset_at when v(preset)=$&half rise=1
let read_at = preset_at + 200n
meas tran vctrl_low_v find v(vctrl_low) at=$&read_at
meas tran c1_low_v find v(xfilter_low.mid) at=$&read_at
meas tran vctrl_high_v find v(vctrl_high) at=$&read_at
meas tran c1_high_v find v(xfilter_high.mid) at=$&read_at
let from_low = abs(vctrl_low_v - vpre_v)
if abs(c1_low_v - vpre_v) > from_low
  let from_low = abs(c1_low_v - vpre_v)
end
let from_high = abs(vctrl_high_v - vpre_high_v)
if abs(c1_high_v - vpre_high_v) > from_high
  let from_high = abs(c1_high_v - vpre_high_v)
end
let worst = from_low
if from_high > worst
  let worst = from_high
end
let from_low_mv = 1000 * from_low
let from_high_mv = 1000 * from_high
let preset_error_mv = 1000 * worst
echo "preset_from_low_mv = $&from_low_mv"
echo "preset_from_high_mv = $&from_high_mv"
echo "preset_error_mv = $&preset_error_mv"
.endc
.end
