pfd start from its operating point with en low
* ref and the divided clock come from 100 ohm sources through kit buffers, and en through the kit buffer
* that the core puts on the pump enable. The operating point is found with en low, and en rises with the
* second falling reference edge, as the sequencer drives it. fb lags by 1.5 ns in the first run and leads
* by 1.5 ns in the second. Each run holds three reference edges after en rises.

.param lag=1.507n
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)
rref ref_source ref_in 100
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vfb fb_source 0 pulse(0 {vdd} {5n + lag} 0.3n 0.3n 4n 25n)
rfb fb_source fb_in 100
xfbbuf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1
cest_fb fb 0 15f
ven en_source 0 pwl(0 0 42.5n 0 42.8n {vdd})
ren en_source en_in 100
xenbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xpfd ref fb en up upb dn dnb outside late vdd 0 pfd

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
cest_up up 0 4f
cest_upb upb 0 4f
cest_dn dn 0 4f
cest_dnb dnb 0 4f

* the pfd's own kit cells, held idle, so that their extracted views come ahead of the plain copies in the pfd
xflopview 0 0 0 0 0 vdd vdd flopview_q sky130_fd_sc_hd__dfrtp_1
xgateview 0 0 0 0 0 vdd vdd gateview_y sky130_fd_sc_hd__a21oi_1
xinvview 0 0 0 vdd vdd invview_y sky130_fd_sc_hd__inv_1
.ic v(vctrl)=0.95 v(xfilter.mid)=0.95
.options method=trap klu

.control
let extracted = (@c.xrefbuf.cw0[capacitance] gt 0) + (@c.xfbbuf.cw0[capacitance] gt 0)
let extracted = extracted + (@c.xenbuf.cw0[capacitance] gt 0)
let extracted = extracted + (@c.xpfd.x1.cw0[capacitance] gt 0) + (@c.xpfd.x2.cw0[capacitance] gt 0)
let extracted = extracted + (@c.xpfd.x3.cw0[capacitance] gt 0) + (@c.xpfd.x4.cw0[capacitance] gt 0)
echo "extracted_kit_cells = $&extracted"
if extracted lt 7
  echo "Error: a kit cell of the pfd or its inputs is simulated from the kit's plain SPICE"
  quit 1
end

tran 20p 120.01n 0 20p
wrdata pfd_start_lag.txt v(ref) v(fb) v(en) v(up) v(dn) v(vdd)
alterparam lag = -1.493n
reset
tran 20p 120.01n 0 20p
wrdata pfd_start_lead.txt v(ref) v(fb) v(en) v(up) v(dn) v(vdd)
.endc
.end
