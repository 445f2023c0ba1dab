kedss logic cosimulation check, BIAS to SEARCH
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include kedss_logic_cosim.spice

* run from build/cosim, where make puts the wrappers
.model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p sim_args=["kedss_cosim_cold.vvp"])

vsupply vdd 0 {vdd}

* reference 40 MHz, first rising edge at 5 ns
vref ref_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)
rref ref_source ref_in 100
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xreflogic ref 0 0 vdd vdd ref_logic sky130_fd_sc_hd__buf_2

* divided clock stand-in, 38.5 MHz
vdiv div_source 0 pulse(0 {vdd} 7n 0.3n 0.3n 12.7n 26n)
rdiv div_source div_in 100
xdivlogic div_in 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2

* pfd and tvc stand-ins held low, so every band steps on
vlow low_source 0 0
rlow low_source low 100
xoutside low 0 0 vdd vdd outside_logic sky130_fd_sc_hd__buf_2
xlate low 0 0 vdd vdd late_logic sky130_fd_sc_hd__buf_2
xfaster low 0 0 vdd vdd faster_logic sky130_fd_sc_hd__buf_2
xdone low 0 0 vdd vdd done_logic sky130_fd_sc_hd__buf_2

xlogic ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset
+ tvc_compare bias_en vco_en lock loss_of_lock vdd 0 kedss_logic_cosim

* kit buffers toward the analog blocks, as placed in the core
xband3 band_3 0 0 vdd vdd band_3_buf sky130_fd_sc_hd__buf_2
xband2 band_2 0 0 vdd vdd band_2_buf sky130_fd_sc_hd__buf_2
xband1 band_1 0 0 vdd vdd band_1_buf sky130_fd_sc_hd__buf_2
xband0 band_0 0 0 vdd vdd band_0_buf sky130_fd_sc_hd__buf_2
xp3 p_3 0 0 vdd vdd p_3_buf sky130_fd_sc_hd__buf_2
xp2 p_2 0 0 vdd vdd p_2_buf sky130_fd_sc_hd__buf_2
xp1 p_1 0 0 vdd vdd p_1_buf sky130_fd_sc_hd__buf_2
xp0 p_0 0 0 vdd vdd p_0_buf sky130_fd_sc_hd__buf_2
xpreset preset 0 0 vdd vdd preset_buf sky130_fd_sc_hd__buf_2
xpump pump_en 0 0 vdd vdd pump_en_buf sky130_fd_sc_hd__buf_2
xboost boost 0 0 vdd vdd boost_buf sky130_fd_sc_hd__buf_2
xstart tvc_start 0 0 vdd vdd tvc_start_buf sky130_fd_sc_hd__buf_2
xreset tvc_reset 0 0 vdd vdd tvc_reset_buf sky130_fd_sc_hd__buf_2
xcompare tvc_compare 0 0 vdd vdd tvc_compare_buf sky130_fd_sc_hd__buf_2
xbias bias_en 0 0 vdd vdd bias_en_buf sky130_fd_sc_hd__buf_2
xvco vco_en 0 0 vdd vdd vco_en_buf sky130_fd_sc_hd__buf_2

* wire and pin load of each buffered signal
cband3 band_3_buf 0 10f
cband2 band_2_buf 0 10f
cband1 band_1_buf 0 10f
cband0 band_0_buf 0 10f
cp3 p_3_buf 0 10f
cp2 p_2_buf 0 10f
cp1 p_1_buf 0 10f
cp0 p_0_buf 0 10f
cpreset preset_buf 0 10f
cpump pump_en_buf 0 10f
cboost boost_buf 0 10f
cstart tvc_start_buf 0 10f
creset tvc_reset_buf 0 10f
ccompare tvc_compare_buf 0 10f
cbias bias_en_buf 0 10f
cvco vco_en_buf 0 10f

.option method=trap
.tran 20p 1u 0 100p

.control
set num_threads=1
run
rusage all

* a failed measure leaves -1, which fails the checks below
let half = vdd / 2
foreach event bias_rise start_rise start_fall compare_rise compare_fall reset_fall reset_rise start_rise2 band_step
  let {$event} = -1
end
meas tran bias_rise when v(bias_en_buf)=half rise=1 td=2n
meas tran start_rise when v(tvc_start_buf)=half rise=1
meas tran start_fall when v(tvc_start_buf)=half fall=1
meas tran compare_rise when v(tvc_compare_buf)=half rise=1
meas tran compare_fall when v(tvc_compare_buf)=half fall=1
meas tran reset_fall when v(tvc_reset_buf)=half fall=1 td=2n
meas tran reset_rise when v(tvc_reset_buf)=half rise=1 td=2n
meas tran start_rise2 when v(tvc_start_buf)=half rise=2
meas tran band_step when v(band_0_buf)=half rise=1

* mid-cycle k is the reference falling edge at 17.5 ns + k 25 ns at the source; the reset
* synchroniser releases the reference domain on falling edges 0 and 1, so bias rises on 2
let errors = 0
foreach event bias_rise start_rise compare_rise compare_fall start_fall reset_rise reset_fall start_rise2 band_step
  let mid = floor(({$event} - 17.5e-9) / 25e-9 + 0.5)
  let delay_ns = ({$event} - 17.5e-9 - mid * 25e-9) * 1e9
  echo {$event}_mid = $&mid
  echo {$event}_delay_ns = $&delay_ns
  if delay_ns <= 0 | delay_ns >= 1
    let errors = errors + 1
  end
end

* slots within the first frame
let bias_mid = floor((bias_rise - 17.5e-9) / 25e-9 + 0.5)
let first_frame = floor((start_rise - bias_rise) / 25e-9 + 0.5)
let compare_rise_slot = floor((compare_rise - start_rise) / 25e-9 + 0.5)
let compare_fall_slot = floor((compare_fall - start_rise) / 25e-9 + 0.5)
let start_fall_slot = floor((start_fall - start_rise) / 25e-9 + 0.5)
let reset_rise_slot = floor((reset_rise - start_rise) / 25e-9 + 0.5)
let reset_fall_slot = floor((reset_fall - start_rise) / 25e-9 + 0.5)
let band_step_slot = floor((band_step - start_rise) / 25e-9 + 0.5)
let frame_cycles = floor((start_rise2 - start_rise) / 25e-9 + 0.5)
let errors = errors + (bias_mid ne 2) + (first_frame lt 16) + (compare_rise_slot ne 5)
let errors = errors + (compare_fall_slot ne 6) + (start_fall_slot ne 7) + (reset_rise_slot ne 7)
let errors = errors + (reset_fall_slot ne 0) + (band_step_slot ne 6) + (frame_cycles ne 8)
echo bias_to_first_frame = $&first_frame
echo compare_rise_slot = $&compare_rise_slot
echo compare_fall_slot = $&compare_fall_slot
echo start_fall_slot = $&start_fall_slot
echo reset_rise_slot = $&reset_rise_slot
echo reset_fall_slot = $&reset_fall_slot
echo band_step_slot = $&band_step_slot
echo frame_cycles = $&frame_cycles
echo timing_errors = $&errors
.endc
.end
