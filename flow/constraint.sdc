current_design march_bist

# the flow's synthesis takes ABC's delay target from this exact line
set clk_period 10.0
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set user_inputs [get_ports {RDEN WREN ADDR[*] DIN[*]}]
set enables [get_ports {CORE_RDEN CORE_WREN}]
set address_data [get_ports {CORE_ADDR[*] CORE_DIN[*]}]
set results [get_ports {BIST_DONE BIST_PASS BIST_ADDR[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the ideal edge at CLK, because the core's input latches and the user's
# registers see that edge and not the clock tree of this block.

# user pins, from a sg13g2_dfrbp_1 on the rising edge (0.12 ns clock-to-Q at the fast corner)
set_input_delay -clock CLK -max 3.0 $user_inputs
set_input_delay -clock CLK -min 0.12 $user_inputs

# core inputs
set_output_delay -clock CLK -max 0.45 $enables
set_output_delay -clock CLK -min 0.0 $enables
set_output_delay -clock CLK -max 0.0 $address_data
set_output_delay -clock CLK -min -0.16 $address_data

# read data, held at least 1.0 ns after the edge (the shortest access is about 1.3 ns)
set_input_delay -clock CLK -max 6.0 [get_ports {CORE_DOUT[*]}]
set_input_delay -clock CLK -min 1.0 [get_ports {CORE_DOUT[*]}]

# tester outputs, changed at the falling edge and strobed at the next rising edge
set_output_delay -clock CLK -max 2.0 $results
set_output_delay -clock CLK -min 0.0 $results

# TEST clears the release synchroniser asynchronously and selects the core's inputs. The tester
# changes it only while the core is idle and then holds it for the whole session, and the two
# falling-edge stages resolve its release, so recovery and hold against CLK do not apply. A one-period
# bound replaces them so that the select and the clear still settle within a cycle.
set_input_delay -clock CLK 0.0 [get_ports TEST]
set_max_delay -ignore_clock_latency -from [get_ports TEST] $clk_period
set_false_path -hold -from [get_ports TEST]
