divider: the circuit of every divider run; each run adds its clock period, edges, p sequence and control

vsupply vdd 0 {vdd}
vdivider vdivider 0 {vdd}

* clock from a 100 ohm source through a kit clock buffer, as clk_div
vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge} {period})
rclock clock_source clock_in 100
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclock clk 0 8f

xdut clk p3 p2 p1 p0 out vdivider 0 divider

* out loads: pfd flop clock, tvc counter input, kit buffer to the logic, wire estimate
xpfd out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
ctvc out 0 5f
xlogic out 0 0 vdd vdd divided sky130_fd_sc_hd__buf_1
cwire out 0 15f

* modulator model on the divided clock: the next code of divider_sequence.txt 0.65 ns after each rising
* edge, then 0.3 ns edges, 100 ohm and kit buffers, as in the core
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

* device bypass gave the same counts, delays and power at tt in 82% of the CPU time, and the KLU solver the
* same counts, delays and sampling instants in the count run at tt in 68% of it (179 against 264 s)
.options method=trap bypass=1 klu
