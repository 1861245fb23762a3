# SAR control timing

source /opt/signoff/sdc.tcl

# Define the converter clock
set period 125.0
create_clock -name clk -period $period [get_ports clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
# rst_n comes straight from the converter's pin, so a buf_2 stands in for the
# driver outside.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# Load the outputs
# Pin capacitances come from the kit's tt Liberty, in pF. Each bit drive
# presents a nand2_1 A and a nor2b_1 A, and each group drive a nand2_2 A, an
# or2_1 A and an and3b_2 A_N. data and done leave the converter and carry the
# 10 fF that the benches put on them.
set bit_load [expr {0.002315 + 0.002367}]
set group_load [expr {0.004431 + 0.001471 + 0.001412}]
set_load 0.004459 [get_ports az]
set_load 0.001496 [get_ports stb_en]
set_load $group_load [get_ports {trk_lo trk_msb}]
set_load [expr {8 * $bit_load}] [get_ports {dac[9]}]
set_load [expr {4 * $bit_load}] [get_ports {dac[8]}]
set_load [expr {2 * $bit_load}] [get_ports {dac[7]}]
set_load $bit_load [get_ports {dac[6] dac[5] dac[4] dac[3] dac[2] dac[1] dac[0]}]
set_load 0.010 [get_ports {data[*] done}]

# Count port budgets from the mean register clock
set outside [at_mean_arrival clk]

# Time the comparator decision
# The latch output settles 3 ns after the rising edge and is sampled half a
# cycle later by the falling-edge dac flops.
set_input_delay {*}$outside -max 3.0 [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# Bound the reset release
# rst_n is asynchronous and reaches only the two synchronizer flops. Its
# release is held to 5 ns so that both flops leave reset on one edge, and its
# hold check is dropped because the synchronizer absorbs metastability.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 5.0
set_false_path -hold -from [get_ports rst_n]

# Time the sampling and tracking switches
# az, trk_lo and trk_msb must switch within 5 ns of their edge to keep the
# sample instant and the tracking windows on the clock.
set switch_budget 5.0
set_output_delay {*}$outside -max [expr {$period - $switch_budget}] [get_ports {az trk_lo}]
set_output_delay {*}$outside -min 0.0 [get_ports {az trk_lo}]
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$period - $switch_budget}] [get_ports trk_lo]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [get_ports trk_lo]
set_output_delay {*}$outside -clock_fall -max [expr {$period - $switch_budget}] [get_ports trk_msb]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports trk_msb]

# Judge each trk_lo edge against its own clock edge
# trk_lo rises with az on the rising edge and falls with trk_lo_hold on the
# falling edge, so the paths that cross edges are false.
set_false_path -rise_from [get_clocks clk] -through [get_ports trk_lo] -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through [get_ports trk_lo] -rise_to [get_clocks clk]

# Time the trial bits
# dac must switch within 5 ns of the falling edge, so that the array has the
# rest of the low phase to settle before the strobe.
set_output_delay {*}$outside -clock_fall -max [expr {$period - $switch_budget}] [get_ports {dac[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {dac[*]}]

# Time the strobe enable
# stb_en gates clk in an and2. It must settle 2 ns ahead of the next rising
# edge, and must not change before clk has fallen, or lclk would glitch.
set_output_delay {*}$outside -max 2.0 [get_ports stb_en]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [get_ports stb_en]

# Time the result
# A register on the converter clock takes data and done at the next rising
# edge, and 2 ns covers its setup time and wiring.
set_output_delay {*}$outside -max 2.0 [get_ports {data[*] done}]
set_output_delay {*}$outside -min 0.0 [get_ports {data[*] done}]
