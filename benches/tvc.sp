tvc decision for a divided period 1% shorter and 1% longer than the reference, and the trip point

* The frame starts from the operating point with reset high and ref high. ref falls at 0, so edge 1 is at
* 12.5 ns and the comparator is clocked by edge 6 at 137.5 ns. Clocks, loads and the logic's buffers are
* those of the core.
.param tref=25n tdiv=24.75n late=0.5n

vsupply vdd 0 {vdd}

* reference through the core's clock buffer
vref_source ref_source 0 pulse({vdd} 0 0 0.3n 0.3n {tref/2-0.3n} {tref})
rref ref_source ref_in 100
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
* the core's wire estimate, with about 4 fF more for the pfd's flop and the logic's buffer
cref_load ref 0 24f

* divided clock through a copy of the divider's output stage, first edge 8 ns after edge 1
vdiv_source div_source 0 pulse(0 {vdd} {tref/2+8n} 0.3n 0.3n {tdiv/2-0.3n} {tdiv})
rdiv div_source div_in 100
xdiv_first_p div_b div_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdiv_first_n div_b div_in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdiv_out_p div div_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv_out_n div div_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdiv_load div 0 19f

* frame from the logic, which changes 0.5 ns after ref falls
vreset reset_source 0 pwl(0 {vdd} {late} {vdd} {late+0.3n} 0)
vstart start_source 0 pwl(0 0 {late} 0 {late+0.3n} {vdd} {7*tref+late} {vdd} {7*tref+late+0.3n} 0)
vcompare compare_source 0 pwl(0 0 {5*tref+late} 0 {5*tref+late+0.3n} {vdd}
+ {6*tref+late} {vdd} {6*tref+late+0.3n} 0)
rreset reset_source reset_in 100
rstart start_source start_in 100
rcompare compare_source compare_in 100
xreset_buffer reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
xstart_buffer start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
xcompare_buffer compare_in 0 0 vdd vdd compare sky130_fd_sc_hd__buf_1

* bias cell enabled through its kit buffer, with the pump's diode and the filter in preset on its other outputs
xbias_enable vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
xbias bias_en ibias_pump ibias_tvc vpre vdd 0 bias
xpump_diode ibias_pump ibias_pump vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xfilter vctrl vpre vdd vdd 0 filter

xtvc ref div start reset compare faster done ibias_tvc vdd 0 tvc

* kit buffers toward the logic
xfaster_buffer faster 0 0 vdd vdd faster_out sky130_fd_sc_hd__buf_1
xdone_buffer done 0 0 vdd vdd done_out sky130_fd_sc_hd__buf_1

.save v(vdd) v(xtvc.cap_ref) v(xtvc.cap_div) v(faster_out) v(done_out)
* the KLU solver gave the same figures in all 20 samples at tt in 235 CPU s against 264 s
.options klu
.tran 0.05n 150.5n 0 2n
.control
* One frame a step. The first two are the divided periods 1% shorter and 1% longer, either end moving
* out by 1% while its decision is wrong. The rest look for the period difference at which the
* comparator's decision flips: first where the capacitor differences at the two ends interpolate to
* zero, then steps of 0.2%, doubling, toward the side the comparator gave, until the flip lies within
* 0.2%. Values pass from step to step as text, because each run keeps its vectors in its own plot.
set shift = -0.01
set stage = 1
set steps = 0
set fast_shift = -1
set slow_shift = 1
set long_seen = 0
set walk = 0.002
set window_reltol = 2e-4
while 1
  let tdiv_next = 25e-9 * (1 + $shift)
  set tdiv_text = "$&tdiv_next"
  alterparam tdiv = $tdiv_text
  reset
* Both windows open and close between 11 and 75 ns. The two ends run there at reltol 2e-4, because the
* default lets the step across a window edge move the capacitor difference by a few tenths of a
* millivolt. The search frames need only the comparator's sign and keep the default. The first pause is
* logged with a stale iteration-limit message left by the operating point.
  option reltol=1e-3
  stop when time > 11n
  run
  delete all
  option reltol=$window_reltol
  stop when time > 75n
  resume
  delete all
  option reltol=1e-3
  resume
* capacitors at edge 6, done where the logic takes it as compare rises, faster at mid-cycle 6
  meas tran supply find v(vdd) at=137.5n
  meas tran step_ref find v(xtvc.cap_ref) at=137.5n
  meas tran step_div find v(xtvc.cap_div) at=137.5n
  meas tran step_done find v(done_out) at=125n
  meas tran step_faster find v(faster_out) at=150n
  let step_difference = step_div - step_ref
  let step_fired = step_faster gt supply / 2
  let step_closed = step_done gt supply / 2
  set difference = "$&step_difference"
  set fired = "$&step_fired"
  set closed = "$&step_closed"
  set cap_ref_v = "$&step_ref"
  set supply_v = "$&supply"
  destroy all
  let steps_next = $steps + 1
  set steps = "$&steps_next"

* the -1% and +1% frames give the row's decisions
  if $steps = 1
    set short_difference = $difference
    set short_fired = $fired
    set short_closed = $closed
    set short_ref = $cap_ref_v
  end
  if $stage = 2
    if $long_seen = 0
      set long_difference = $difference
      set long_fired = $fired
      set long_seen = 1
    end
  end

* bracket of the trip point
  if $fired
    if $shift gt $fast_shift
      set fast_shift = $shift
      set fast_difference = $difference
    end
  else
    if $shift lt $slow_shift
      set slow_shift = $shift
      set slow_difference = $difference
    end
  end

* next period difference
  if $stage = 1
    if $fired
      set stage = 2
      set shift = 0.01
    else
      let shift_next = $shift - 0.01
      set shift = "$&shift_next"
    end
  else
    if $stage = 2
      if $fired
        let shift_next = $shift + 0.01
        set shift = "$&shift_next"
      else
        set stage = 3
        set window_reltol = 2e-4
        let shift_next = $fast_shift + ($slow_shift - $fast_shift) * $fast_difference / ($fast_difference - $slow_difference)
        if shift_next le $fast_shift
          let shift_next = ($fast_shift + $slow_shift) / 2
        end
        if shift_next ge $slow_shift
          let shift_next = ($fast_shift + $slow_shift) / 2
        end
        set shift = "$&shift_next"
      end
    else
      set stage = 4
      let width = $slow_shift - $fast_shift
      if width lt 0.00201
        break
      end
      if $fired
        let shift_next = $shift + $walk
      else
        let shift_next = $shift - $walk
      end
      let walk_next = 2 * $walk
      set walk = "$&walk_next"
      if shift_next le $fast_shift
        let shift_next = ($fast_shift + $slow_shift) / 2
      end
      if shift_next ge $slow_shift
        let shift_next = ($fast_shift + $slow_shift) / 2
      end
      set shift = "$&shift_next"
    end
  end
  if $steps gt 13
    echo "Error: the trip search has not ended after $steps frames"
    quit 1
  end
  if abs($shift) gt 0.05
    echo "Error: the decision does not change within 5% of equal periods"
    quit 1
  end
end

* faster with done for the shorter period, faster low for the longer one
let errors = 0
if $short_fired = 0
  let errors = errors + 1
else
  if $short_closed = 0
    let errors = errors + 1
  end
end
if $long_fired
  let errors = errors + 1
end

* trip point as a share of the reference period, and the margin past it at 1%
let trip_pct = ($fast_shift + $slow_shift) / 2 * 100
let slope_mv = ($short_difference - $long_difference) / 2 * 1000
let outer = max(abs($fast_shift), abs($slow_shift)) * 100
let margin_mv = slope_mv * (1 - outer)
let short_mv = $short_difference * 1000
let long_mv = -$long_difference * 1000
let swing_v = $supply_v - $short_ref
let trip_frames = $steps
echo "errors = $&errors"
echo "margin_mv = $&margin_mv"
echo "trip_pct = $&trip_pct"
echo "short_mv = $&short_mv"
echo "long_mv = $&long_mv"
echo "swing_v = $&swing_v"
echo "trip_frames = $&trip_frames"
.endc
.end
