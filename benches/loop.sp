KEDSS loop on transistors
* the run script adds the reference source, the start state and the analysis

vdd vdd 0 {vdd}
rref ref_source ref_in 100

* bias_en and vco_en are high in every state these runs pass through, so they come from the supply: the
* bridges give 0 V at the operating point, and from there the first 0.1 ns turned the bias cell off
xcore ref_in clk_out ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset tvc_compare
+ vdd vdd vdd 0 kedss_core
cload clk_out 0 200f

xlogic ref_logic div_logic outside_logic late_logic faster_logic done_logic
+ band_3 band_2 band_1 band_0 p_3 p_2 p_1 p_0 preset pump_en boost tvc_start tvc_reset
+ tvc_compare bias_en vco_en lock loss_of_lock vdd 0 kedss_logic_cosim
