outbuf duty and power at 960 MHz, driven by the vco
.param vpre=0.967

* supplies, outbuf apart for its power
vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}
vbuf vddbuf 0 {vdd}

* static band levels and en through kit buffers
* en drops for 0.2 ns at the start, which kicks the ring out of its balanced operating point
vband3 band3_src 0 0
vband2 band2_src 0 0
vband1 band1_src 0 0
vband0 band0_src 0 0
ven en_src 0 pulse({vdd} 0 0.1n 0.1n 0.1n 0.2n 1)
rband3 band3_src band3_in 100
rband2 band2_src band2_in 100
rband1 band1_src band1_in 100
rband0 band0_src band0_in 100
ren en_src en_in 100
xbuf3 band3_in 0 0 vdd vdd band[3] sky130_fd_sc_hd__buf_2
xbuf2 band2_in 0 0 vdd vdd band[2] sky130_fd_sc_hd__buf_2
xbuf1 band1_in 0 0 vdd vdd band[1] sky130_fd_sc_hd__buf_2
xbuf0 band0_in 0 0 vdd vdd band[0] sky130_fd_sc_hd__buf_2
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

vtune vctrl_src 0 {vpre}
rtune vctrl_src vctrl 100

xvco vctrl band[3] band[2] band[1] band[0] en out vddvco 0 vco
xdut out clk_div clk_out vddbuf 0 outbuf

* loads: 200 fF on clk_out, the divider on clk_div with p = 8 (N = 24) held through kit buffers
cout clk_out 0 200f
vratio_high ratio_high_src 0 {vdd}
vratio_low ratio_low_src 0 0
rratio_high ratio_high_src ratio_high_in 100
rratio_low ratio_low_src ratio_low_in 100
xratio_high ratio_high_in 0 0 vdd vdd ratio_high sky130_fd_sc_hd__buf_1
xratio_low ratio_low_in 0 0 vdd vdd ratio_low sky130_fd_sc_hd__buf_1
xdiv clk_div ratio_high ratio_low ratio_low ratio_low divided vdd 0 divider
xdivided divided 0 0 vdd vdd divided_buffer sky130_fd_sc_hd__buf_1

.option method=trap

.control
set num_threads=1
let vlevel = @vsup[dc]
let vth = vlevel / 2
let tmax = 1 / (50 * 1.15 * 1.2e9)
let state = vector(6)

* lowest band above 960 MHz at vpre, by bisection over the codes
let state[0] = 0
let state[1] = 15
while state[0] < state[1]
  let band = floor((state[0] + state[1]) / 2)
  let level = floor(band / 8) * vlevel
  alter vband3 dc = $&level
  let level = (floor(band / 4) - 2 * floor(band / 8)) * vlevel
  alter vband2 dc = $&level
  let level = (floor(band / 2) - 2 * floor(band / 4)) * vlevel
  alter vband1 dc = $&level
  let level = (band - 2 * floor(band / 2)) * vlevel
  alter vband0 dc = $&level
  tran $&tmax 30n 0 $&tmax
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(out)=$&vth rise=1 td=10n
  meas tran tlast when v(out)=$&vth rise=9 td=10n
  if 8 / (tlast - tfirst) > 960e6
    let state[1] = band
  else
    let state[0] = band + 1
  end
end
let band = state[0]
let level = floor(band / 8) * vlevel
alter vband3 dc = $&level
let level = (floor(band / 4) - 2 * floor(band / 8)) * vlevel
alter vband2 dc = $&level
let level = (floor(band / 2) - 2 * floor(band / 4)) * vlevel
alter vband1 dc = $&level
let level = (band - 2 * floor(band / 2)) * vlevel
alter vband0 dc = $&level

* secant steps on vctrl onto 960 MHz
let state[2] = 0.967
let state[3] = 0.6
let state[4] = 0
let state[5] = 0
while state[5] < 4
  let vnow = state[3]
  if state[5] = 0
    let vnow = state[2]
  end
  alter vtune dc = $&vnow
  tran $&tmax 30n 0 $&tmax
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(out)=$&vth rise=1 td=10n
  meas tran tlast when v(out)=$&vth rise=9 td=10n
  let fnow = 8 / (tlast - tfirst)
  if state[5] = 0
    let state[4] = fnow
  else
    let vnext = state[3] + (960e6 - fnow) * (state[3] - state[2]) / (fnow - state[4])
    let state[2] = state[3]
    let state[4] = fnow
    let state[3] = vnext
  end
  let state[5] = state[5] + 1
end

* duty and power at the final point
let vnow = state[3]
alter vtune dc = $&vnow
tran $&tmax 30n 0 $&tmax
let tfirst = 0
let tlast = 0
let tdown = 0
let ibuf = 0
meas tran tfirst when v(clk_out)=$&vth rise=1 td=10n
meas tran tlast when v(clk_out)=$&vth rise=9 td=10n
meas tran tdown when v(clk_out)=$&vth fall=1 td=$&tfirst
meas tran ibuf avg i(vbuf) from=tfirst to=tlast
let period = (tlast - tfirst) / 8
let duty = 100 * (tdown - tfirst) / period
let frequency = 1e-6 / period
let power = -ibuf * vlevel * 1e3
let band = state[0]
let vnow = state[3]
echo "band = $&band"
echo "vctrl_v = $&vnow"
echo "frequency_mhz = $&frequency"
echo "duty_pct = $&duty"
echo "power_mw = $&power"
.endc
.end
