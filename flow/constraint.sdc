# druhm_cal_search at the bench ADC clock
current_design druhm_cal_search

set clock_period 24.2
set io_delay [expr {0.2 * $clock_period}]

# clock
create_clock -name clk_adc -period $clock_period [get_ports clk_adc]
set_clock_uncertainty 0.1 [get_clocks clk_adc]

# ports
set_input_delay $io_delay -clock clk_adc [get_ports {adc[*] cal_en cal_hr5 rst_n}]
set_output_delay $io_delay -clock clk_adc [get_ports {c0[*] c90[*] done tone_hr5}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {adc[*] cal_en cal_hr5 rst_n}]
set_load 0.02 [all_outputs]

# cal_en, cal_hr5 and rst_n are asynchronous to clk_adc and enter through
# two-flop synchronisers, so their hold and removal checks are dropped.
set_false_path -hold -from [get_ports {cal_en cal_hr5 rst_n}]
