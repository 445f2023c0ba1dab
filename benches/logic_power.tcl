# kedss_logic's power at tt from its synthesised netlist, with the activity of a gate-level run
read_liberty $::env(KEDSS_LIBERTY)
read_verilog $::env(KEDSS_NETLIST)
link_design kedss_logic

# both domains at 40 MHz
create_clock -name ref_clk -period 25 [get_ports ref_clk]
create_clock -name div_clk -period 25 [get_ports div_clk]

read_vcd -scope $::env(KEDSS_VCD_SCOPE) $::env(KEDSS_VCD)
report_activity_annotation
report_power -digits 6
