current_design giro_cal

set clock_period 100.0
set io_delay [expr {0.2 * $clock_period}]

# CLOCKS

create_clock -name calibration_clock -period $clock_period [get_ports CLK]

# Behind the AND that stops the clock in power-down, OpenSTA would trace the
# clock's latency through the EN path. A combinational clock on the AND's
# output is the master of everything behind it, including the latch gate.
create_generated_clock -name stopped_clock -combinational \
    -source [get_ports CLK] -master_clock calibration_clock [get_pins clock_stop/X]

# INPUTS AND OUTPUTS

# EN is asynchronous. The reset synchronizer takes its rise, and the AND and
# the latch gate hold the clock low while it is low.
set_false_path -from [get_ports EN]

set_input_delay $io_delay -clock calibration_clock [get_ports COMP]
set_output_delay $io_delay -clock calibration_clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK EN COMP}]
set_load 0.01 [all_outputs]

# DERATE

set_timing_derate -early 0.95
set_timing_derate -late 1.05
