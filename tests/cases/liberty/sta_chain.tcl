# ==========================================================================
# sta_chain.tcl   timing and power of the chain in OpenSTA
# ==========================================================================

read_liberty $env(ERDIV_LIBERTY)
read_verilog $env(ERDIV_CASES)/sta_chain.v
link_design sta_chain

# three phases of 3 ns, CLKD a quarter period after CLK
create_clock -name p1 -period 3.0 -waveform {0.0 1.5}  [get_ports clk1]
create_clock -name p2 -period 3.0 -waveform {1.0 2.5}  [get_ports clk2]
create_clock -name p3 -period 3.0 -waveform {2.0 3.5}  [get_ports clk3]
create_clock -name d1 -period 3.0 -waveform {0.75 1.5} [get_ports clkd1]
create_clock -name d2 -period 3.0 -waveform {1.75 2.5} [get_ports clkd2]
create_clock -name d3 -period 3.0 -waveform {2.75 3.5} [get_ports clkd3]
set_input_delay      0.2 -clock p1 [get_ports {a0 b1 b2 b3 c0 d1 d2 d3}]
set_input_transition 0.1 [all_inputs]
set_load             0.01 [all_outputs]
set_output_delay     0.0 -clock p3 [all_outputs]

# a data path through the DOE B pin, and the power report
report_checks -from [get_ports b3] -to [get_ports yout] -format full -digits 4
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6
puts "sta_chain done"
