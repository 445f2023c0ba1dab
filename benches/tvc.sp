tvc decision for a divided period 1% shorter and 1% longer than the reference

* the frame starts at the first reference edge, from the operating point with reset high
.param tref=25n tdiv=24.75n late=0.5n

vsupply vdd 0 {vdd}

* clocks
vref_source ref_source 0 pulse(0 {vdd} 0 0.3n 0.3n {tref/2-0.3n} {tref})
rref ref_source ref_in 100
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* the first divided edge after the release comes 8 ns after edge 1
vdiv_source div_source 0 pulse(0 {vdd} {tref+8n-tdiv} 0.3n 0.3n {tdiv/2-0.3n} {tdiv})
rdiv div_source div_in 100
xdiv_buffer div_in 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* frame from the logic, which changes 0.5 ns after ref falls
vreset reset_source 0 pwl(0 {vdd} {tref/2+late} {vdd} {tref/2+late+0.3n} 0)
vstart start_source 0 pwl(0 0 {tref/2+late} 0 {tref/2+late+0.3n} {vdd}
+ {7.5*tref+late} {vdd} {7.5*tref+late+0.3n} 0)
vcompare compare_source 0 pwl(0 0 {5.5*tref+late} 0 {5.5*tref+late+0.3n} {vdd}
+ {6.5*tref+late} {vdd} {6.5*tref+late+0.3n} 0)
rreset reset_source reset_in 100
rstart start_source start_in 100
rcompare compare_source compare_in 100
xreset_buffer reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xstart_buffer start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xcompare_buffer compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2

* bias cell with the pump's diode and the filter on its other outputs
xbias vdd ibias_pump ibias_tvc vpre vdd 0 bias
xpump_diode ibias_pump ibias_pump vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
rpreset vpre vctrl 300
cfilter vctrl 0 32p

xtvc ref div start reset compare faster done ibias_tvc vdd 0 tvc

* kit buffers toward the logic
xfaster_buffer faster 0 0 vdd vdd faster_out sky130_fd_sc_hd__buf_2
xdone_buffer done 0 0 vdd vdd done_out sky130_fd_sc_hd__buf_2

.tran 0.05n 163n 0 2n
.control
* Both windows open and close between 24 and 87 ns, and reltol is 5e-5 there
* because the default lets the step across a window edge move the capacitor
* difference by a few tenths of a millivolt. The default holds elsewhere, where
* the step follows the edges and tmax only bounds the quiet stretches. The first
* pause is logged with a stale iteration-limit message left by the operating
* point's gmin stepping.
option reltol=1e-3
stop when time > 24n
run
delete all
option reltol=5e-5
stop when time > 87n
resume
delete all
option reltol=1e-3
resume
* capacitors at edge 6, outputs at mid-cycle 6 where the logic samples them
meas tran vdd_v find v(vdd) at=150n
meas tran short_ref find v(xtvc.cap_ref) at=150n
meas tran short_div find v(xtvc.cap_div) at=150n
meas tran short_faster find v(faster_out) at=162.5n
meas tran short_done find v(done_out) at=162.5n
* meas results belong to the first plot, so carry them over as text
set short_ref_v = $&short_ref
set short_div_v = $&short_div
set short_faster_v = $&short_faster
set short_done_v = $&short_done
set supply_v = $&vdd_v
alterparam tdiv=25.25n
reset
option reltol=1e-3
stop when time > 24n
run
delete all
option reltol=5e-5
stop when time > 87n
resume
delete all
option reltol=1e-3
resume
meas tran long_ref find v(xtvc.cap_ref) at=150n
meas tran long_div find v(xtvc.cap_div) at=150n
meas tran long_faster find v(faster_out) at=162.5n
meas tran long_done find v(done_out) at=162.5n
* faster with done for the shorter period, faster low for the longer one
let half = $supply_v / 2
let errors = 0
if $short_faster_v < half
  let errors = errors + 1
else
  if $short_done_v < half
    let errors = errors + 1
  end
end
if long_faster > half
  let errors = errors + 1
end
let short_mv = ($short_div_v - $short_ref_v) * 1000
let long_mv = (long_ref - long_div) * 1000
let margin_mv = short_mv
if long_mv < short_mv
  let margin_mv = long_mv
end
let swing_v = $supply_v - long_ref
echo "errors = $&errors"
echo "margin_mv = $&margin_mv"
echo "short_mv = $&short_mv"
echo "long_mv = $&long_mv"
echo "swing_v = $&swing_v"
.endc
.end
