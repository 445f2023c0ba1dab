* kedss core: analog leaf cells, the reference buffer and the logic interface

.subckt kedss_core ref_in clk_out ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band[3] band[2] band[1] band[0] p[3] p[2] p[1] p[0] preset pump_en boost tvc_start tvc_reset tvc_compare
+ bias_en vco_en vdd vss

* reference buffer
xrefbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* logic to analog
xbufband3 band[3] vss vss vdd vdd vband[3] sky130_fd_sc_hd__buf_1
xbufband2 band[2] vss vss vdd vdd vband[2] sky130_fd_sc_hd__buf_1
xbufband1 band[1] vss vss vdd vdd vband[1] sky130_fd_sc_hd__buf_1
xbufband0 band[0] vss vss vdd vdd vband[0] sky130_fd_sc_hd__buf_1
xbufp3 p[3] vss vss vdd vdd dp[3] sky130_fd_sc_hd__buf_1
xbufp2 p[2] vss vss vdd vdd dp[2] sky130_fd_sc_hd__buf_1
xbufp1 p[1] vss vss vdd vdd dp[1] sky130_fd_sc_hd__buf_1
xbufp0 p[0] vss vss vdd vdd dp[0] sky130_fd_sc_hd__buf_1
xbufpreset preset vss vss vdd vdd fpreset sky130_fd_sc_hd__buf_1
xbufpumpen pump_en vss vss vdd vdd pen sky130_fd_sc_hd__buf_1
xbufboost boost vss vss vdd vdd pboost sky130_fd_sc_hd__buf_1
xbufstart tvc_start vss vss vdd vdd tstart sky130_fd_sc_hd__buf_1
xbufreset tvc_reset vss vss vdd vdd treset sky130_fd_sc_hd__buf_1
xbufcompare tvc_compare vss vss vdd vdd tcompare sky130_fd_sc_hd__buf_1
xbufbiasen bias_en vss vss vdd vdd ben sky130_fd_sc_hd__buf_1
xbufvcoen vco_en vss vss vdd vdd ven sky130_fd_sc_hd__buf_1

* analog to logic
xbufref ref vss vss vdd vdd ref_logic sky130_fd_sc_hd__buf_1
xbufdiv fdiv vss vss vdd vdd div_logic sky130_fd_sc_hd__buf_1
xbufoutside outside vss vss vdd vdd outside_logic sky130_fd_sc_hd__buf_1
xbuflate late vss vss vdd vdd late_logic sky130_fd_sc_hd__buf_1
xbuffaster faster vss vss vdd vdd faster_logic sky130_fd_sc_hd__buf_1
xbufdone done vss vss vdd vdd done_logic sky130_fd_sc_hd__buf_1

* loop
xvco vctrl vband[3] vband[2] vband[1] vband[0] ven ring vdd vss vco
xoutbuf ring clk_div clk_out vdd vss outbuf
xdivider clk_div dp[3] dp[2] dp[1] dp[0] fdiv vdd vss divider
xpfd ref fdiv pen up upb dn dnb outside late vdd vss pfd
xpump up upb dn dnb pboost pen ibias_pump vctrl vdd vss pump
xfilter vctrl vpre fpreset vdd vss filter

* band selection and bias
xtvc ref fdiv tstart treset tcompare faster done ibias_tvc vdd vss tvc
xbias ben ibias_pump ibias_tvc vpre vdd vss bias

* estimated wire loads, until the core is drawn
cest_ref ref vss 20f
cest_ring ring vss 4f
cest_clk_div clk_div vss 8f
cest_fdiv fdiv vss 15f
cest_up up vss 4f
cest_upb upb vss 4f
cest_dn dn vss 4f
cest_dnb dnb vss 4f
cest_vctrl vctrl vss 15f
cest_vpre vpre vss 20f
cest_ibias_pump ibias_pump vss 10f
cest_ibias_tvc ibias_tvc vss 10f
.ends
