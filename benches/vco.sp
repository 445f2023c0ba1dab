vco tuning: every band at 0.5 V, vpre and 1.2 V, loaded by outbuf
.param vpre=0.967

* supplies, the vco and outbuf apart for their power
vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}
voutbuf vddoutbuf 0 {vdd}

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

* control voltage from a 100 ohm source
vtune vctrl_src 0 {vpre}
rtune vctrl_src vctrl 100

xvco vctrl band[3] band[2] band[1] band[0] en out vddvco 0 vco
xoutbuf out clk_div clk_out vddoutbuf 0 outbuf

* loads: 200 fF on clk_out, the divider clock input as 10 fF and a kit inverter on clk_div
* the real divider is left to the outbuf bench, because here it doubles the run time and never reaches the ring
cout clk_out 0 200f
cdiv clk_div 0 10f
xdivload clk_div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_1

* the KLU solver gave the same figures at tt in two thirds of the CPU time (153 s against 224 s)
.option method=trap klu

.control
set num_threads=1

* results live in the const plot, which every transient can reach
let vlevel = @vsup[dc]
let vth = vlevel / 2
compose vpoints values 0.5 0.967 1.2
compose gainpoints values 0.5 0.55 0.65 0.917 1.017 1.15 1.2
compose pushsupplies values -0.05 0.05
* compose would read 125 -40 as a difference
compose drifttemps values 125 125 125 125
let drifttemps[0] = -40
let drifttemps[2] = -40
compose driftsupplies values 1.89 1.71 1.71 1.89
let supplynow = 0
let tempnow = 0
let half = 0
let freq = vector(48)
let steps = vector(48)
let result = vector(8)
let fnear = vector(3)
let fstart = vector(2)
let tread = 0
let failed = vector(2)
echo band vctrl_v frequency_mhz steps_per_cycle > vco_table.txt

* every band at the three control voltages
* the time step is set from a neighbour's frequency for at least 50 steps a cycle
let index = 0
let band = 0
while band < 16
  let b3 = floor(band / 8)
  let b2 = floor(band / 4) - 2 * b3
  let b1 = floor(band / 2) - 2 * floor(band / 4)
  let b0 = band - 2 * floor(band / 2)
  let level = b3 * vlevel
  alter vband3 dc = $&level
  let level = b2 * vlevel
  alter vband2 dc = $&level
  let level = b1 * vlevel
  alter vband1 dc = $&level
  let level = b0 * vlevel
  alter vband0 dc = $&level
  let point = 0
  while point < 3
    let vnow = vpoints[point]
    alter vtune dc = $&vnow
    let tmax = 10e-12
    let tstop = 50e-9
    if band > 0
      let estimate = freq[index - 3] * 1.06e6
      let tmax = 1 / (50 * 1.15 * estimate)
      let tstop = 10e-9 + 10 / (0.85 * estimate)
    end
    tran $&tmax $&tstop 0 $&tmax
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(clk_out)=$&vth rise=1 td=10n
    meas tran tlast when v(clk_out)=$&vth rise=9 td=10n
    if tlast > tfirst
      let freq[index] = 8 / (tlast - tfirst) / 1e6
      let steps[index] = (tlast - tfirst) / 8 / tmax
    else
      let freq[index] = -1
      let failed[0] = failed[0] + 1
    end
    let fnow = freq[index]
    let snow = steps[index]
    echo $&band $&vnow $&fnow $&snow >> vco_table.txt
    let index = index + 1
    let point = point + 1
  end
  let band = band + 1
end

* the band the search stops in: the lowest one above 960 MHz at vpre
let result[0] = 15
let band = 15
while band >= 0
  if freq[3 * band + 1] > 960
    let result[0] = band
  end
  let band = band - 1
end
let band = result[0]
let flow = freq[3 * band]
let fmid = freq[3 * band + 1]
let result[1] = 0.5 + (960 - flow) / (fmid - flow) * (vpoints[1] - vpoints[0])
if result[1] < 0.5
  let result[1] = 0.5
end

* kvco there by a central difference, then one newton step onto 960 MHz
let b3 = floor(band / 8)
let b2 = floor(band / 4) - 2 * b3
let b1 = floor(band / 2) - 2 * floor(band / 4)
let b0 = band - 2 * floor(band / 2)
let level = b3 * vlevel
alter vband3 dc = $&level
let level = b2 * vlevel
alter vband2 dc = $&level
let level = b1 * vlevel
alter vband1 dc = $&level
let level = b0 * vlevel
alter vband0 dc = $&level
let tmax = 1 / (50 * 1.15 * 1.1e9)
let tstop = 10e-9 + 14 / (0.85 * 0.9e9)
let point = 0
while point < 4
  let vnow = result[1] + 0.05 * (point - 1)
  if point = 3
    let vnow = result[2]
  end
  alter vtune dc = $&vnow
  tran $&tmax $&tstop 0 $&tmax
  let tfirst = 0
  let tlast = 0
  let icore = 0
  meas tran tfirst when v(clk_out)=$&vth rise=1 td=10n
  meas tran tlast when v(clk_out)=$&vth rise=13 td=10n
  meas tran icore avg i(vvco) from=tfirst to=tlast
  if tlast > tfirst
    let fnow = 12 / (tlast - tfirst) / 1e6
  else
    let fnow = -1
    let failed[0] = failed[0] + 1
  end
  if point < 3
    let fnear[point] = fnow
  end
  if point = 2
    let result[3] = (fnear[2] - fnear[0]) / 0.1
    let result[2] = result[1] + (960 - fnear[1]) / result[3]
  end
  if point = 3
    let result[4] = fnow
    let result[5] = -icore * vlevel * 1e3
  end
  let point = point + 1
end

* the 960 MHz band's gain at four points of the control range, then its pushing at the corner's temperature
* and its drift over both diagonals of temperature and supply, all at vpre but the gain points
echo name vctrl_v temperature_c supply_v frequency_mhz steps_per_cycle > vco_points.txt
let point = 0
while point < 7
  let vnow = gainpoints[point]
  alter vtune dc = $&vnow
  let estimate = freq[3 * band] * 1e6
  let tmax = 1 / (50 * 1.15 * 1.1e9)
  let tstop = 10e-9 + 14 / (0.85 * estimate)
  tran $&tmax $&tstop 0 $&tmax
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(clk_out)=$&vth rise=1 td=10n
  meas tran tlast when v(clk_out)=$&vth rise=13 td=10n
  let fnow = -1
  let snow = 0
  if tlast > tfirst
    let fnow = 12 / (tlast - tfirst) / 1e6
    let snow = (tlast - tfirst) / 12 / tmax
  end
  echo gain $&vnow corner $&vlevel $&fnow $&snow >> vco_points.txt
  let point = point + 1
end

* start-up with vctrl at 0 in band 0 and band 15, en rising at 1 ns
alter vtune dc = 0
alter @ven[pulse] = [ 0 $&vlevel 1n 0.3n 0.3n 1 2 ]
let result[6] = 1
foreach code 0 15
  let level = vlevel * $code / 15
  alter vband3 dc = $&level
  alter vband2 dc = $&level
  alter vband1 dc = $&level
  alter vband0 dc = $&level
  tran 20p 40n 0 20p
  let swing = 0
  meas tran swing pp v(clk_out) from=30n to=40n
  if swing < 0.8 * vlevel
    let result[6] = 0
  end
end

* en low: the vco must draw almost nothing
alter @ven[pulse] = [ 0 0 1n 0.3n 0.3n 1 2 ]
tran 20p 20n 0 20p
let ioff = 0
meas tran ioff avg i(vvco) from=10n to=20n
let result[7] = -ioff * 1e6

* start: the 960 MHz band at vpre read 0.3 us after en rises, against a start from the operating point, where
* the filtered reference already sits at its settled level
let vnow = vpoints[1]
alter vtune dc = $&vnow
let band = result[0]
let b3 = floor(band / 8)
let b2 = floor(band / 4) - 2 * b3
let b1 = floor(band / 2) - 2 * floor(band / 4)
let b0 = band - 2 * floor(band / 2)
let level = b3 * vlevel
alter vband3 dc = $&level
let level = b2 * vlevel
alter vband2 dc = $&level
let level = b1 * vlevel
alter vband1 dc = $&level
let level = b0 * vlevel
alter vband0 dc = $&level
let point = 0
while point < 2
  let estimate = 0.7 * freq[3 * result[0] + 1] * 1e6
  let tmax = 1 / (50 * 1.15 * 1.3e9)
  let tread = 10e-9
  if point = 0
    alter @ven[pulse] = [ 0 $&vlevel 1n 0.3n 0.3n 1 2 ]
    let tread = 301e-9
  else
    alter @ven[pulse] = [ $&vlevel 0 0.1n 0.1n 0.1n 0.2n 1 ]
  end
  let tstop = tread + 14 / estimate
  tran $&tmax $&tstop 0 $&tmax
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(clk_out)=$&vth rise=1 td=$&tread
  meas tran tlast when v(clk_out)=$&vth rise=13 td=$&tread
  let fstart[point] = -1
  if tlast > tfirst
    let fstart[point] = 12 / (tlast - tfirst) / 1e6
  else
    let failed[0] = failed[0] + 1
  end
  let point = point + 1
end

* pushing and drift in the same band at vpre, with en kicked again and the band levels at each supply
let point = 0
while point < 6
  if point < 2
    let supplynow = vlevel + pushsupplies[point]
  else
    let supplynow = driftsupplies[point - 2]
    let tempnow = drifttemps[point - 2]
    option temp = $&tempnow
  end
  alter vsup dc = $&supplynow
  alter vvco dc = $&supplynow
  alter voutbuf dc = $&supplynow
  let level = b3 * supplynow
  alter vband3 dc = $&level
  let level = b2 * supplynow
  alter vband2 dc = $&level
  let level = b1 * supplynow
  alter vband1 dc = $&level
  let level = b0 * supplynow
  alter vband0 dc = $&level
  alter @ven[pulse] = [ $&supplynow 0 0.1n 0.1n 0.1n 0.2n 1 ]
  let half = supplynow / 2
  let estimate = 0.7 * freq[3 * band + 1] * 1e6
  let tmax = 1 / (50 * 1.15 * 1.3e9)
  let tstop = 10e-9 + 14 / estimate
  tran $&tmax $&tstop 0 $&tmax
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(clk_out)=$&half rise=1 td=10n
  meas tran tlast when v(clk_out)=$&half rise=13 td=10n
  let fnow = -1
  let steps_now = 0
  if tlast > tfirst
    let fnow = 12 / (tlast - tfirst) / 1e6
    let steps_now = (tlast - tfirst) / 12 / tmax
  end
  if point < 2
    echo push $&vnow corner $&supplynow $&fnow $&steps_now >> vco_points.txt
  else
    echo drift $&vnow $&tempnow $&supplynow $&fnow $&steps_now >> vco_points.txt
  end
  let point = point + 1
end

let band960 = result[0]
let kvco = result[3]
let v960 = result[2]
let f960 = result[4]
let power = result[5]
let startok = result[6]
let offcurrent = result[7]
let misses = failed[0]
echo "band960 = $&band960"
echo "kvco_mhz_per_v = $&kvco"
echo "v960_v = $&v960"
echo "f960_mhz = $&f960"
echo "power_mw = $&power"
echo "start_ok = $&startok"
echo "off_current_ua = $&offcurrent"
let startmhz = fstart[0]
let settledmhz = fstart[1]
let starterror = 100
if fstart[0] > 0 and fstart[1] > 0
  let starterror = 100 * (fstart[0] / fstart[1] - 1)
end
echo "start_mhz = $&startmhz"
echo "start_settled_mhz = $&settledmhz"
echo "start_error_pct = $&starterror"
echo "points_failed = $&misses"
.endc
.end
