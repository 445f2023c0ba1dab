KEDSS loop on transistors
* the run script adds the reference source, the start state and the analysis

vdd vdd 0 {vdd}
rref ref_source ref_in 100

xcore ref_in clk_out ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset tvc_compare
+ bias_en vco_en vdd 0 kedss_core
cload clk_out 0 200f

xlogic ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset
+ tvc_compare bias_en vco_en lock loss_of_lock vdd 0 kedss_logic_cosim
