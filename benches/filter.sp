filter preset from the bias cell's vpre, at a retarget and after reset, from 0.5 V and 1.2 V
* Each filter has its own bias cell, loaded as in the core, with the pump disabled on vctrl as in BIAS and
* SEARCH. A retarget closes the preset at 205 ns with the bias settled (its operating point) and is read
* 200 ns after the edge. After reset the preset is already closed and bias_en rises at 5 ns, so the bias
* starts with the load on it, and the filter is read 400 ns after that edge. The cold start begins at 0 V.

vsupply vdd 0 {vdd}

* logic levels through kit buffers
vhigh high 0 {vdd}
vlow low 0 0
xpump_off low 0 0 vdd vdd pump_off sky130_fd_sc_hd__buf_1
ven_reset en_reset_source 0 pwl(0 0 5n 0 5.3n {vdd})
vpreset_retarget preset_retarget_source 0 pwl(0 0 205n 0 205.3n {vdd})

* retarget from 0.5 V
ren_retarget_low high en_in_retarget_low 100
xen_retarget_low en_in_retarget_low 0 0 vdd vdd en_retarget_low sky130_fd_sc_hd__buf_1
rpreset_retarget_low preset_retarget_source preset_in_retarget_low 100
xpreset_retarget_low preset_in_retarget_low 0 0 vdd vdd preset_retarget_low sky130_fd_sc_hd__buf_1
xbias_retarget_low en_retarget_low ibias_pump_retarget_low ibias_tvc_retarget_low vpre_retarget_low vdd 0 bias
xtvc_retarget_low ibias_tvc_retarget_low ibias_tvc_retarget_low vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_retarget_low pump_off vdd pump_off vdd pump_off pump_off ibias_pump_retarget_low vctrl_retarget_low vdd 0 pump
xfilter_retarget_low vctrl_retarget_low vpre_retarget_low preset_retarget_low vdd 0 filter
cest_vpre_retarget_low vpre_retarget_low 0 20f
cest_vctrl_retarget_low vctrl_retarget_low 0 15f

* retarget from 1.2 V
ren_retarget_high high en_in_retarget_high 100
xen_retarget_high en_in_retarget_high 0 0 vdd vdd en_retarget_high sky130_fd_sc_hd__buf_1
rpreset_retarget_high preset_retarget_source preset_in_retarget_high 100
xpreset_retarget_high preset_in_retarget_high 0 0 vdd vdd preset_retarget_high sky130_fd_sc_hd__buf_1
xbias_retarget_high en_retarget_high ibias_pump_retarget_high ibias_tvc_retarget_high vpre_retarget_high vdd 0 bias
xtvc_retarget_high ibias_tvc_retarget_high ibias_tvc_retarget_high vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_retarget_high pump_off vdd pump_off vdd pump_off pump_off ibias_pump_retarget_high vctrl_retarget_high vdd 0 pump
xfilter_retarget_high vctrl_retarget_high vpre_retarget_high preset_retarget_high vdd 0 filter
cest_vpre_retarget_high vpre_retarget_high 0 20f
cest_vctrl_retarget_high vctrl_retarget_high 0 15f

* reset from 0 V, the cold start
ren_reset_zero en_reset_source en_in_reset_zero 100
xen_reset_zero en_in_reset_zero 0 0 vdd vdd en_reset_zero sky130_fd_sc_hd__buf_1
rpreset_reset_zero high preset_in_reset_zero 100
xpreset_reset_zero preset_in_reset_zero 0 0 vdd vdd preset_reset_zero sky130_fd_sc_hd__buf_1
xbias_reset_zero en_reset_zero ibias_pump_reset_zero ibias_tvc_reset_zero vpre_reset_zero vdd 0 bias
xtvc_reset_zero ibias_tvc_reset_zero ibias_tvc_reset_zero vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_reset_zero pump_off vdd pump_off vdd pump_off pump_off ibias_pump_reset_zero vctrl_reset_zero vdd 0 pump
xfilter_reset_zero vctrl_reset_zero vpre_reset_zero preset_reset_zero vdd 0 filter
cest_vpre_reset_zero vpre_reset_zero 0 20f
cest_vctrl_reset_zero vctrl_reset_zero 0 15f

* reset from 0.5 V
ren_reset_low en_reset_source en_in_reset_low 100
xen_reset_low en_in_reset_low 0 0 vdd vdd en_reset_low sky130_fd_sc_hd__buf_1
rpreset_reset_low high preset_in_reset_low 100
xpreset_reset_low preset_in_reset_low 0 0 vdd vdd preset_reset_low sky130_fd_sc_hd__buf_1
xbias_reset_low en_reset_low ibias_pump_reset_low ibias_tvc_reset_low vpre_reset_low vdd 0 bias
xtvc_reset_low ibias_tvc_reset_low ibias_tvc_reset_low vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_reset_low pump_off vdd pump_off vdd pump_off pump_off ibias_pump_reset_low vctrl_reset_low vdd 0 pump
xfilter_reset_low vctrl_reset_low vpre_reset_low preset_reset_low vdd 0 filter
cest_vpre_reset_low vpre_reset_low 0 20f
cest_vctrl_reset_low vctrl_reset_low 0 15f

* reset from 1.2 V
ren_reset_high en_reset_source en_in_reset_high 100
xen_reset_high en_in_reset_high 0 0 vdd vdd en_reset_high sky130_fd_sc_hd__buf_1
rpreset_reset_high high preset_in_reset_high 100
xpreset_reset_high preset_in_reset_high 0 0 vdd vdd preset_reset_high sky130_fd_sc_hd__buf_1
xbias_reset_high en_reset_high ibias_pump_reset_high ibias_tvc_reset_high vpre_reset_high vdd 0 bias
xtvc_reset_high ibias_tvc_reset_high ibias_tvc_reset_high vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump_reset_high pump_off vdd pump_off vdd pump_off pump_off ibias_pump_reset_high vctrl_reset_high vdd 0 pump
xfilter_reset_high vctrl_reset_high vpre_reset_high preset_reset_high vdd 0 filter
cest_vpre_reset_high vpre_reset_high 0 20f
cest_vctrl_reset_high vctrl_reset_high 0 15f

.ic v(vctrl_retarget_low)=0.5 v(xfilter_retarget_low.mid)=0.5 v(vctrl_retarget_high)=1.2 v(xfilter_retarget_high.mid)=1.2
+ v(vctrl_reset_zero)=0 v(xfilter_reset_zero.mid)=0 v(vctrl_reset_low)=0.5 v(xfilter_reset_low.mid)=0.5
+ v(vctrl_reset_high)=1.2 v(xfilter_reset_high.mid)=1.2

.control
tran 0.5n 410n

* edges, and vpre settled well before the retarget's edge feeds through
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
meas tran retarget_at when v(preset_retarget_low)=$&half rise=1
meas tran reset_at when v(en_reset_low)=$&half rise=1
let settled_at = retarget_at - 10n
meas tran vpre_v find v(vpre_retarget_low) at=$&settled_at
let retarget_read = retarget_at + 200n
let reset_read = reset_at + 400n

* errors at the end of the preset
meas tran retarget_low_vctrl find v(vctrl_retarget_low) at=$&retarget_read
meas tran retarget_low_c1 find v(xfilter_retarget_low.mid) at=$&retarget_read
meas tran retarget_high_vctrl find v(vctrl_retarget_high) at=$&retarget_read
meas tran retarget_high_c1 find v(xfilter_retarget_high.mid) at=$&retarget_read
meas tran reset_zero_vctrl find v(vctrl_reset_zero) at=$&reset_read
meas tran reset_zero_c1 find v(xfilter_reset_zero.mid) at=$&reset_read
meas tran reset_low_vctrl find v(vctrl_reset_low) at=$&reset_read
meas tran reset_low_c1 find v(xfilter_reset_low.mid) at=$&reset_read
meas tran reset_high_vctrl find v(vctrl_reset_high) at=$&reset_read
meas tran reset_high_c1 find v(xfilter_reset_high.mid) at=$&reset_read
let retarget_low_vctrl_mv = 1000 * (retarget_low_vctrl - vpre_v)
let retarget_low_c1_mv = 1000 * (retarget_low_c1 - vpre_v)
let retarget_high_vctrl_mv = 1000 * (retarget_high_vctrl - vpre_v)
let retarget_high_c1_mv = 1000 * (retarget_high_c1 - vpre_v)
let reset_zero_vctrl_mv = 1000 * (reset_zero_vctrl - vpre_v)
let reset_zero_c1_mv = 1000 * (reset_zero_c1 - vpre_v)
let reset_low_vctrl_mv = 1000 * (reset_low_vctrl - vpre_v)
let reset_low_c1_mv = 1000 * (reset_low_c1 - vpre_v)
let reset_high_vctrl_mv = 1000 * (reset_high_vctrl - vpre_v)
let reset_high_c1_mv = 1000 * (reset_high_c1 - vpre_v)
let errors = abs(vector(10))
let errors[0] = abs(retarget_low_vctrl_mv)
let errors[1] = abs(retarget_low_c1_mv)
let errors[2] = abs(retarget_high_vctrl_mv)
let errors[3] = abs(retarget_high_c1_mv)
let errors[4] = abs(reset_zero_vctrl_mv)
let errors[5] = abs(reset_zero_c1_mv)
let errors[6] = abs(reset_low_vctrl_mv)
let errors[7] = abs(reset_low_c1_mv)
let errors[8] = abs(reset_high_vctrl_mv)
let errors[9] = abs(reset_high_c1_mv)
let preset_error_mv = vecmax(errors)

* time until both nodes stay within 5 mV, from each case's edge; the larger error of the two nodes
* is (a + b + |a - b|) / 2
let after_retarget = time gt retarget_at
let after_reset = time gt reset_at
let a = abs(v(vctrl_retarget_low) - vpre_v)
let b = abs(v(xfilter_retarget_low.mid) - vpre_v)
let gap_retarget_low = (a + b + abs(a - b)) / 2 * after_retarget
let a = abs(v(vctrl_retarget_high) - vpre_v)
let b = abs(v(xfilter_retarget_high.mid) - vpre_v)
let gap_retarget_high = (a + b + abs(a - b)) / 2 * after_retarget
let a = abs(v(vctrl_reset_zero) - vpre_v)
let b = abs(v(xfilter_reset_zero.mid) - vpre_v)
let gap_reset_zero = (a + b + abs(a - b)) / 2 * after_reset
let a = abs(v(vctrl_reset_low) - vpre_v)
let b = abs(v(xfilter_reset_low.mid) - vpre_v)
let gap_reset_low = (a + b + abs(a - b)) / 2 * after_reset
let a = abs(v(vctrl_reset_high) - vpre_v)
let b = abs(v(xfilter_reset_high.mid) - vpre_v)
let gap_reset_high = (a + b + abs(a - b)) / 2 * after_reset
meas tran retarget_low_in when gap_retarget_low=5m cross=last
meas tran retarget_high_in when gap_retarget_high=5m cross=last
meas tran reset_zero_in when gap_reset_zero=5m cross=last
meas tran reset_low_in when gap_reset_low=5m cross=last
meas tran reset_high_in when gap_reset_high=5m cross=last
let retarget_in = retarget_low_in
if retarget_high_in > retarget_in
  let retarget_in = retarget_high_in
end
let reset_in = reset_zero_in
if reset_low_in > reset_in
  let reset_in = reset_low_in
end
if reset_high_in > reset_in
  let reset_in = reset_high_in
end
let retarget_time_ns = (retarget_in - retarget_at) * 1e9
let reset_time_ns = (reset_in - reset_at) * 1e9

* a gap still open at the end of the run has its last crossing on the way up, so the time reads the whole run
let last = length(time) - 1
if gap_retarget_low[last] > 5m
  let retarget_time_ns = (time[last] - retarget_at) * 1e9
end
if gap_retarget_high[last] > 5m
  let retarget_time_ns = (time[last] - retarget_at) * 1e9
end
if gap_reset_zero[last] > 5m
  let reset_time_ns = (time[last] - reset_at) * 1e9
end
if gap_reset_low[last] > 5m
  let reset_time_ns = (time[last] - reset_at) * 1e9
end
if gap_reset_high[last] > 5m
  let reset_time_ns = (time[last] - reset_at) * 1e9
end

echo "vpre_v = $&vpre_v"
echo "retarget_low_vctrl_mv = $&retarget_low_vctrl_mv"
echo "retarget_low_c1_mv = $&retarget_low_c1_mv"
echo "retarget_high_vctrl_mv = $&retarget_high_vctrl_mv"
echo "retarget_high_c1_mv = $&retarget_high_c1_mv"
echo "reset_zero_vctrl_mv = $&reset_zero_vctrl_mv"
echo "reset_zero_c1_mv = $&reset_zero_c1_mv"
echo "reset_low_vctrl_mv = $&reset_low_vctrl_mv"
echo "reset_low_c1_mv = $&reset_low_c1_mv"
echo "reset_high_vctrl_mv = $&reset_high_vctrl_mv"
echo "reset_high_c1_mv = $&reset_high_c1_mv"
echo "retarget_time_ns = $&retarget_time_ns"
echo "reset_time_ns = $&reset_time_ns"
echo "preset_error_mv = $&preset_error_mv"
.endc
.end
