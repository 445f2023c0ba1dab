pfd window sweep and reset overlap
* ref and the divided clock come from 100 ohm sources through kit buffers, as in the core;
* the pump, filter and bias form the real load, with the pump and detector enabled and not boosted.
* fb lags by 1.7 ns in the first run and leads by 1.7 ns in the second, and the lag
* grows by 50 ps a cycle, so outside flips once in each run. A single pulse before the
* first edges (on ref in the first run, on fb in the second) clears the flops, so the
* pfd reads the lead as a lead and not as a lag of nearly a period.

.param lag=1.707n step=50p clear_ref={vdd} clear_fb=0
vsupply vdd 0 {vdd}
vref ref_pulses 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)
vref_clear ref_source ref_pulses pwl(0 0 1n 0 1.3n {clear_ref} 2n {clear_ref} 2.3n 0)
rref ref_source ref_in 100
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vfb fb_pulses 0 pulse(0 {vdd} {5n + lag} 0.3n 0.3n 4n {25n + step})
vfb_clear fb_source fb_pulses pwl(0 0 1n 0 1.3n {clear_fb} 2n {clear_fb} 2.3n 0)
rfb fb_source fb_in 100
xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1
cest_fb fb 0 15f

xpfd ref fb en up upb dn dnb outside late vdd 0 pfd

ven en_source 0 {vdd}
ren en_source en_in 100
xenbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vboost boost_in 0 0
xboostbuf boost_in 0 0 vdd vdd boost sky130_fd_sc_hd__buf_1
vpreset preset_in 0 0
xpresetbuf preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
xbias vdd ibias_pump ibias_tvc vpre vdd 0 bias
xtvcload ibias_tvc ibias_tvc vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=5
xpump up upb dn dnb boost en ibias_pump vctrl vdd 0 pump
xfilter vctrl vpre preset vdd 0 filter
xoutside outside 0 0 vdd vdd outside_logic sky130_fd_sc_hd__buf_1
xlate late 0 0 vdd vdd late_logic sky130_fd_sc_hd__buf_1

* the pfd's own kit cells, held idle: signoff writes a kit cell that the deck places in its extracted view, ahead
* of the plain copies that come with the pfd, and ngspice keeps the first definition of a subcircuit
xflopview 0 0 0 0 0 vdd vdd flopview_q sky130_fd_sc_hd__dfrtp_1
xgateview 0 0 0 0 0 vdd vdd gateview_y sky130_fd_sc_hd__a21oi_1
xinvview 0 0 0 vdd vdd invview_y sky130_fd_sc_hd__inv_1
.ic v(vctrl)=0.95 v(xfilter.mid)=0.95

.control
* a wiring capacitor that only an extracted view has, in each kit instance on ref, fb and in the pfd; a plain
* view has no such device and stops the run here
let extracted = (@c.xrefbuf.cw0[capacitance] gt 0) + (@c.xfbbuf.cw0[capacitance] gt 0)
let extracted = extracted + (@c.xpfd.x1.cw0[capacitance] gt 0) + (@c.xpfd.x2.cw0[capacitance] gt 0)
let extracted = extracted + (@c.xpfd.x3.cw0[capacitance] gt 0) + (@c.xpfd.x4.cw0[capacitance] gt 0)
echo "extracted_kit_cells = $&extracted"
if extracted lt 6
  echo "Error: a kit cell of the pfd or its inputs is simulated from the kit's plain SPICE"
  quit 1
end

let cycles = 61
set sides = ( late early )
set side_index = 1
set glitches = 0
set sign_errors = 0
set unsettled = 0
set overlap_sum = 0
set overlap_count = 0
set settle_max = 0
foreach side $sides
  if $side_index = 2
    alterparam lag = -1.693n
    alterparam step = -50p
    alterparam clear_ref = 0
    alterparam clear_fb = $&vdd_v
    reset
  end
  tran 100p 1.54u 0 20p
  meas tran vdd_v find v(vdd) at=1n
  let half = vdd_v / 2
  let both = (v(up) gt half) * (v(dn) gt half)
  let k = 2
  let found = 0
  let previous = 0
  let window = 0
  let glitch = 0
  let wrong = 0
  let moving = 0
  let overlap = 0
  let last_out = -1
  let settle = 0
  while k le cycles
    meas tran t_ref when v(ref)=$&half rise=$&k td=3.2n
    meas tran t_fb when v(fb)=$&half rise=$&k td=3.2n
    let phase = abs(t_fb - t_ref) * 1e9
    let at_mid = t_ref + 12.5n
    let at_five = t_ref + 5n
    let at_end = t_ref + 24n
    meas tran o_mid find v(outside) at=$&at_mid
    meas tran o_five find v(outside) at=$&at_five
    meas tran o_end find v(outside) at=$&at_end
    meas tran l_mid find v(late) at=$&at_mid
    meas tran both_on when both=0.5 rise=$&k td=3.2n
    meas tran both_off when both=0.5 fall=$&k td=3.2n
    let overlap = overlap + (both_off - both_on) * 1e9
    let out_mid = o_mid gt half
    * the cycle where outside changes: how long after the reference edge it crosses
    if last_out ge 0
      if out_mid ne last_out
        meas tran t_flag when v(outside)=$&half cross=1 td=$&t_ref
        if (t_flag - t_ref) * 1e9 gt settle
          let settle = (t_flag - t_ref) * 1e9
        end
      end
    end
    let last_out = out_mid
    if (o_five gt half) ne out_mid
      let moving = moving + 1
    end
    if (o_end gt half) ne out_mid
      let moving = moving + 1
    end
    if out_mid
      if found eq 0
        let found = 1
        let window = (phase + previous) / 2
      end
      if $side_index = 1
        if l_mid lt half
          let wrong = wrong + 1
        end
      else
        if l_mid gt half
          let wrong = wrong + 1
        end
      end
    else
      if found
        let glitch = glitch + 1
      end
    end
    let previous = phase
    let k = k + 1
  end
  if found
    set window_$side = $&window
  end
  let glitches = $glitches + glitch
  set glitches = $&glitches
  let sign_errors = $sign_errors + wrong
  set sign_errors = $&sign_errors
  let unsettled = $unsettled + moving
  set unsettled = $&unsettled
  let overlap_sum = $overlap_sum + overlap
  set overlap_sum = $&overlap_sum
  let overlap_count = $overlap_count + cycles - 1
  set overlap_count = $&overlap_count
  if settle gt $settle_max
    set settle_max = $&settle
  end
  set side_index = 2
end

if $?window_late
  echo "window_late_ns = $window_late"
end
if $?window_early
  echo "window_early_ns = $window_early"
end
if $?window_late & $?window_early
  let smaller = $window_late
  if $window_early < $window_late
    let smaller = $window_early
  end
  echo "window_ns = $&smaller"
end
let reset = $overlap_sum / $overlap_count
echo "reset_ns = $&reset"
echo "late_errors = $sign_errors"
echo "window_glitches = $glitches"
echo "outside_unsettled = $unsettled"
echo "outside_settle_ns = $settle_max"
.endc
.end
