current_design hm_seq

set clock_period 50.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n en_req}]
set_output_delay $io_delay -clock clk [get_ports {bias_en pre ready}]

# en_req is asynchronous to clk and lands only on the first synchroniser
# stage, whose metastability the second stage absorbs, so it is not timed.
set_false_path -from [get_ports en_req]
