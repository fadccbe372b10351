# slice8 through ORFS. The kit baseline (../shared/baseline/kit-slice.md) closes 2.0 ns with the kit's sdfxtp_1;
# with our scan flops at tt 1.8 V (views/goslice_sc_lv__tt_025C_1v80.lib) 2.0 ns left -0.22 ns after repair_timing
# (18 buffers inserted): 3.0 ns, IO delay 20 % as in the baseline
create_clock -name clk -period 3.0 [get_ports CLK]
set_input_delay  0.6 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0.6 -clock clk [all_outputs]
set_load 0.002 [all_outputs]
