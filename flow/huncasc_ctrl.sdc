# huncasc_ctrl constraints

current_design huncasc_ctrl

set period 13.333
set high 3.333

# clock
# CLK is high for a quarter of the cycle, the comparator's evaluation phase.
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# comparator decision
# CMP leaves the StrongARM's NAND latch after the rising edge and holds until the next one.
# We allow 2 ns for a small-input decision at the slow corner and 0.15 ns for the fastest
# latch flip, so the falling-edge flops keep 1.3 ns less their own setup.
set_input_delay -clock clk -max 2.0 [get_ports cmp]
set_input_delay -clock clk -min 0.15 [get_ports cmp]

# baseband mode
# MODE is launched by a rising-edge baseband flop; 2 ns covers its clock-to-output and route.
set_input_delay -clock clk -max 2.0 [get_ports mode]
set_input_delay -clock clk -min 0.1 [get_ports mode]

# reset
# RST_N is asynchronous. Every flop but the synchroniser's first stage would load its reset
# value again on the first edge after release, so a release at any time is safe and the
# removal check is dropped. A one-period max delay stands in for the recovery check and
# keeps the release bounded.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]

# analog outputs
# CODE and SLAVE leave on the falling edge and drive level shifters, the DAC's tap decoder
# and the VG source mux, which settle in about 2.5 ns. We keep 7 ns of the 10 ns before the
# next strobe for them and the detector.
set_output_delay -clock clk -max 7.0 [get_ports {code[*] slave}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] slave}]

# HOLD leaves on the rising edge, and its switch must open before SLAVE, from the following
# falling edge, moves VG. Both pass through matching level shifters, so HOLD must reach its
# own within 0.5 ns after that edge, the earliest that SLAVE's flop can switch.
set_output_delay -clock clk -clock_fall -0.5 [get_ports hold]

# status to the baseband
# DONE and CAL_SAT are read by rising-edge baseband flops across the same 2 ns route as MODE.
set_output_delay -clock clk -max 2.0 [get_ports {done cal_sat}]
set_output_delay -clock clk -min 0.0 [get_ports {done cal_sat}]
