* behavioural stand-ins with the ports of the transistor cells, for loop bring-up only

.subckt beh_vco vctrl b3 b2 b1 b0 en out vdd vss f0=960e6 kvco=300e6 v0=0.95
* phase in cycles: 1 nF charged by the frequency in nA per Hz
bfreq 0 phase i = 1e-9 * ({f0} + {kvco} * (v(vctrl, vss) - {v0}))
cphase phase 0 1n

bout out vss v = v(vdd, vss) * 0.5 * (1 + tanh(12 * sin(6.283185307 * v(phase))))
.ends

.subckt beh_divider clk p3 p2 p1 p0 out vdd vss ratio=24
aclk [clk] [clk_d] beh_adc
adiv clk_d out_d beh_fdiv
aout [out_d] [out] beh_dac
.model beh_fdiv d_fdiv(div_factor=24 high_cycles=12 i_count=0 rise_delay=50p fall_delay=50p)
.ends

.subckt beh_pfd ref fb en up upb dn dnb outside late vdd vss window=2.8n
aref [ref fb en] [ref_d fb_d en_d] beh_adc
aone one beh_high
azero zero beh_low
aup one ref_d zero clear up_d upb_d beh_dff
adn one fb_d zero clear dn_d dnb_d beh_dff
aboth [up_d dn_d] both beh_reset_and
* held reset while en is low
aclear [both ~en_d] clear beh_or
arefw ref_d ref_late beh_window
afbw fb_d fb_late beh_window
aupnet [up_d dnb_d] up_net beh_and
adnnet [dn_d upb_d] dn_net beh_and
aqa up_net ref_late zero zero late_d lateb_d beh_dff
aqb dn_net fb_late zero zero early_d earlyb_d beh_dff
aout [late_d early_d] outside_d beh_or
adac [up_d upb_d dn_d dnb_d outside_d late_d] [up upb dn dnb outside late] beh_dac
.model beh_window d_buffer(rise_delay=2.8n fall_delay=2.8n)
.ends

.subckt beh_pump up upb dn dnb boost en ibias out vdd vss icp=24u
ribias vdd ibias 60k
bpump vss out i = {icp} * (1 + v(boost, vss) / v(vdd, vss)) * v(en, vss) / v(vdd, vss) * (v(up, vss) - v(dn, vss)) / v(vdd, vss)
.ends

.subckt beh_filter vctrl vpre preset vdd vss r=20k c1=31p c2=0.84p
r1 vctrl c1node {r}
c1 c1node vss {c1}
c2 vctrl vss {c2}
.ends

.model beh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model beh_dff d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=20p fall_delay=20p)
.model beh_and d_and(rise_delay=20p fall_delay=20p)
.model beh_or d_or(rise_delay=20p fall_delay=20p)
.model beh_reset_and d_and(rise_delay=230p fall_delay=30p)
.model beh_high d_pullup(load=1f)
.model beh_low d_pulldown(load=1f)
