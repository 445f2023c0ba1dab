divider: count at 1.3 GHz with p stepped and changed every output cycle, power at 960 MHz with p = 8

vsupply vdd 0 {vdd}
vdivider vdivider 0 {vdd}

* clock from a 100 ohm source with 0.3 ns edges through a kit clock buffer, as clk_div
vclock clock_source 0 pulse(0 {vdd} 1n 0.3n 0.3n 84.62p 769.23p)
rclock clock_source clock_in 100
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclock clk 0 8f

xdut clk p3 p2 p1 p0 out vdivider 0 divider

* out loads: pfd flop clock, tvc counter input, kit buffer to the logic, wire estimate
xpfd out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
ctvc out 0 5f
xlogic out 0 0 vdd vdd divided sky130_fd_sc_hd__buf_1
cwire out 0 15f

* modulator model on the divided clock: a new p 0.65 ns after each rising edge,
* then 0.3 ns edges, 100 ohm and kit buffers, as in the core
vhigh high 0 {vdd}
vlow low 0 0
atologic [divided high low] [divided_d high_d low_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asequence [high_d] divided_d low_d [d3 d2 d1 d0] sequence
.model sequence d_state(clk_delay=0.65n reset_delay=0.65n state_file="divider_sequence.txt" reset_state=0)
afromlogic [d3 d2 d1 d0] [a3 a2 a1 a0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
rp3 a3 b3 100
rp2 a2 b2 100
rp1 a1 b1 100
rp0 a0 b0 100
xp3 b3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_1
xp2 b2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xp1 b1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xp0 b0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1

.options method=trap
.control
set num_threads=1

* warm-up at p = 0
echo "0 0s 0s 0s 0s 1 -> 1" > divider_sequence.txt
echo "1 0s 0s 0s 0s 1 -> 2" >> divider_sequence.txt
echo "2 0s 0s 0s 0s 1 -> 3" >> divider_sequence.txt
* each p held for two output cycles
echo "3 0s 0s 0s 0s 1 -> 4" >> divider_sequence.txt
echo "4 0s 0s 0s 0s 1 -> 5" >> divider_sequence.txt
echo "5 0s 0s 0s 1s 1 -> 6" >> divider_sequence.txt
echo "6 0s 0s 0s 1s 1 -> 7" >> divider_sequence.txt
echo "7 0s 0s 1s 0s 1 -> 8" >> divider_sequence.txt
echo "8 0s 0s 1s 0s 1 -> 9" >> divider_sequence.txt
echo "9 0s 0s 1s 1s 1 -> 10" >> divider_sequence.txt
echo "10 0s 0s 1s 1s 1 -> 11" >> divider_sequence.txt
echo "11 0s 1s 0s 0s 1 -> 12" >> divider_sequence.txt
echo "12 0s 1s 0s 0s 1 -> 13" >> divider_sequence.txt
echo "13 0s 1s 0s 1s 1 -> 14" >> divider_sequence.txt
echo "14 0s 1s 0s 1s 1 -> 15" >> divider_sequence.txt
echo "15 0s 1s 1s 0s 1 -> 16" >> divider_sequence.txt
echo "16 0s 1s 1s 0s 1 -> 17" >> divider_sequence.txt
echo "17 0s 1s 1s 1s 1 -> 18" >> divider_sequence.txt
echo "18 0s 1s 1s 1s 1 -> 19" >> divider_sequence.txt
echo "19 1s 0s 0s 0s 1 -> 20" >> divider_sequence.txt
echo "20 1s 0s 0s 0s 1 -> 21" >> divider_sequence.txt
echo "21 1s 0s 0s 1s 1 -> 22" >> divider_sequence.txt
echo "22 1s 0s 0s 1s 1 -> 23" >> divider_sequence.txt
echo "23 1s 0s 1s 0s 1 -> 24" >> divider_sequence.txt
echo "24 1s 0s 1s 0s 1 -> 25" >> divider_sequence.txt
echo "25 1s 0s 1s 1s 1 -> 26" >> divider_sequence.txt
echo "26 1s 0s 1s 1s 1 -> 27" >> divider_sequence.txt
echo "27 1s 1s 0s 0s 1 -> 28" >> divider_sequence.txt
echo "28 1s 1s 0s 0s 1 -> 29" >> divider_sequence.txt
echo "29 1s 1s 0s 1s 1 -> 30" >> divider_sequence.txt
echo "30 1s 1s 0s 1s 1 -> 31" >> divider_sequence.txt
echo "31 1s 1s 1s 0s 1 -> 32" >> divider_sequence.txt
echo "32 1s 1s 1s 0s 1 -> 33" >> divider_sequence.txt
echo "33 1s 1s 1s 1s 1 -> 34" >> divider_sequence.txt
echo "34 1s 1s 1s 1s 1 -> 35" >> divider_sequence.txt
* a new p every output cycle
echo "35 0s 0s 0s 0s 1 -> 36" >> divider_sequence.txt
echo "36 1s 1s 1s 1s 1 -> 37" >> divider_sequence.txt
echo "37 0s 1s 1s 1s 1 -> 38" >> divider_sequence.txt
echo "38 1s 0s 0s 0s 1 -> 39" >> divider_sequence.txt
echo "39 0s 0s 1s 1s 1 -> 40" >> divider_sequence.txt
echo "40 1s 1s 0s 0s 1 -> 41" >> divider_sequence.txt
echo "41 0s 0s 0s 1s 1 -> 42" >> divider_sequence.txt
echo "42 1s 1s 1s 0s 1 -> 43" >> divider_sequence.txt
echo "43 0s 1s 0s 1s 1 -> 44" >> divider_sequence.txt
echo "44 1s 0s 1s 0s 1 -> 45" >> divider_sequence.txt
echo "45 0s 0s 1s 0s 1 -> 46" >> divider_sequence.txt
echo "46 1s 1s 0s 1s 1 -> 47" >> divider_sequence.txt
echo "47 0s 1s 0s 0s 1 -> 48" >> divider_sequence.txt
echo "48 1s 0s 1s 1s 1 -> 49" >> divider_sequence.txt
echo "49 0s 1s 1s 0s 1 -> 50" >> divider_sequence.txt
echo "50 1s 0s 0s 1s 1 -> 50" >> divider_sequence.txt

* the divider has no DC path on its clocked nodes, so the run starts from uic
tran 15.38p 0.96u 0 15.38p uic
wrdata divider_count.txt v(clk) v(out) v(p0) v(p1) v(p2) v(p3) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.mo0) v(xdut.mo1) v(xdut.mo2) v(xdut.mo3)

echo "0 1s 0s 0s 0s 1 -> 0" > divider_sequence.txt
let supply = v(vdd)[0]
alter @vclock[pulse] = [ 0 $&supply 1n 0.3n 0.3n 220.83p 1041.67p ]
tran 20.83p 310n 0 20.83p uic
wrdata divider_power.txt v(clk) v(out) v(vdivider) i(vdivider)
.endc
.end
