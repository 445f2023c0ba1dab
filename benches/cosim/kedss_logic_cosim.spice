* kedss_logic cosimulated in Icarus through d_cosim
*
* The deck that includes this file must define the Icarus model, for example
*   .model kedss_logic_vvp d_cosim(simulation="ivlng" delay=10p
*   + sim_args=["$ROOT/build/cosim/kedss_cosim_search.vvp" "+band=3"])
* XSPICE vectors reject node names with brackets, so every net joined to this
* subcircuit must be named without them (band_3, not band[3]).

.subckt kedss_logic_cosim ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset
+ tvc_compare bias_en vco_en lock loss_of_lock vdd vss

* bridge delays default to 1 ns, so set them
.model kedss_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model kedss_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* the first node of a vector is the most significant bit of the Verilog port
aanalog [ref_logic div_logic outside_logic late_logic faster_logic done_logic]
+ [d_ref d_div d_outside d_late d_faster d_done] kedss_adc

alogic [d_ref d_div d_outside d_late d_faster d_done]
+ [d_band_3 d_band_2 d_band_1 d_band_0 d_p_3 d_p_2 d_p_1 d_p_0 d_preset d_pump_en d_boost
+ d_tvc_start d_tvc_reset d_tvc_compare d_bias_en d_vco_en d_lock d_loss_of_lock] kedss_logic_vvp

adigital [d_band_3 d_band_2 d_band_1 d_band_0 d_p_3 d_p_2 d_p_1 d_p_0 d_preset d_pump_en d_boost
+ d_tvc_start d_tvc_reset d_tvc_compare d_bias_en d_vco_en d_lock d_loss_of_lock]
+ [band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost
+ tvc_start tvc_reset tvc_compare bias_en vco_en lock loss_of_lock] kedss_dac

.ends kedss_logic_cosim
