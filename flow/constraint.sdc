current_design handover_seq

set period 20.0
set io_delay [expr {0.2 * $period}]
set inputs [get_ports {rst_n pg}]
set outputs [get_ports {phi phib done}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay $io_delay -clock clk $inputs
set_load 0.02 $outputs ;# gate drivers of the negative pump
set_output_delay $io_delay -clock clk $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EXCEPTIONS
# rst_n is released with no relation to clk. While it is low, every register except pg_meta already
# has its reset value on D, so a release near an edge can disturb only the first synchroniser flop.
set_false_path -from [get_ports rst_n]

# pg comes from the power-good level shifter, asynchronous to clk, and enters only through the
# two-flop synchroniser.
set_false_path -from [get_ports pg]
