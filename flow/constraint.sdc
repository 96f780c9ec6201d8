# tally_ctrl constraints

source /opt/signoff/sdc.tcl

# clock
set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set pin_inputs [get_ports {clk rst_n start wen wdata waddr[*] trim[*] act[*]}]
set data_inputs [get_ports {start wen wdata waddr[*] trim[*] act[*]}]
set column_outputs [get_ports {rwl_en[*] wwl[*] wbl wblb chg dis rst_int trim_q[*] cmp_hold}]
set user_outputs [get_ports {count[*] valid ovf busy}]

# drivers and loads
# The macro's pins come in through about 1 kOhm each, the clock too (set_drive is in Liberty's kOhm)
set_drive 1.0 $pin_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]
# Each column output drives one sg13g2_inv_1 input (2.7 fF), with 20 fF allowed for the wire across the column
set_load 0.023 $column_outputs
set_load 0.010 $user_outputs

set outside [at_mean_arrival CLK]

# input delays
# The pins change half a period before a rising edge, so they arrive 50 ns after the edge before it. The
# 1 kOhm source is in set_drive, so no margin is added on top.
set_input_delay {*}$outside -max [expr {$clk_period / 2}] $data_inputs
set_input_delay {*}$outside -min [expr {$clk_period / 2}] $data_inputs
# The comparator decides on the falling edge and cmp follows through its inverter within 30 ns, or at
# once at the earliest.
set_input_delay {*}$outside -clock_fall -max 30.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports cmp]

# output delays
# The column outputs must settle within 10 ns of the rising edge. That keeps each phase on its edge to a
# tenth of a cycle, and the switches settle long before the comparator decides at the falling edge.
set_output_delay {*}$outside -max [expr {$clk_period - 10.0}] $column_outputs
set_output_delay {*}$outside -min 0.0 $column_outputs
# The user takes the result pins at the next rising edge, and keeps 30 ns of the period for its own wire and setup.
set_output_delay {*}$outside -max 30.0 $user_outputs
set_output_delay {*}$outside -min 0.0 $user_outputs

# asynchronous reset
# rst_n has no phase to the clock, so the release gets a bound of 10 ns from the pin to every register
# instead of a recovery check against CLK, and no removal check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
