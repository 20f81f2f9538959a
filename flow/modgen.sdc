# modgen on clk_logic, 100 MHz
current_design modgen

# The flow finds the period for ABC by this variable's name, so keep it.
set clk_period 10.0
set port_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [get_ports {rst_n ramp rate[*] hold_code[*] profile[*]}]
set outputs [get_ports {code[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# code feeds the DAC's predecode gates and switch drivers, a few gates a bit
set_load 0.010 $outputs

# Port delays count from the clock pin, so the tree's latency counts against input hold.
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max $port_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
