current_design hm_seq

set clock_period 50.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n en_req iq_req}]
set_output_delay $io_delay -clock clk [get_ports {bias_en pre ready en_q}]

# en_req and iq_req are asynchronous to clk and land only on the first stage
# of their synchronisers, whose metastability the second stage absorbs, so
# they are not timed.
set_false_path -from [get_ports {en_req iq_req}]
