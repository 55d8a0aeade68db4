# --------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the SAR controller
# --------------------------------------------------------------------------

current_design cietrak_ctrl

# ---- Clock ------------------------------------------------------------------
# Timed in fast mode only: 20 MHz is the faster of the two clocks, and the
# frame logic is the same in both.

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# ---- Clock gates ------------------------------------------------------------
# The kit's latch gate carries its own setup and hold checks from GATE to the
# rising edge of CLK, and the clock propagates through each gate to its
# registers, so the gates need no constraint of their own.

# ---- Derates ----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drive and load ---------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Inputs from the chip's clock domain ------------------------------------
# speed, order and rst_n come from registers on the same clk. The minimum of 0 takes
# those registers as seeing no clock latency, so hold is judged against the
# whole of this block's tree.

set chip_inputs [get_ports {speed order rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $chip_inputs
set_input_delay -clock clk -min 0.0                    $chip_inputs

# ---- Input from the comparator ----------------------------------------------
# The comparator evaluates while clk is low and its latch holds the decision
# until the next falling edge, so the input counts from the falling edge. The
# maximum is the specification's 4 ns decision time plus 1 ns for the latch
# and the route; the rising edge half a clock later registers it.

set_input_delay -clock clk -clock_fall -max 5.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports decision]

# ---- Outputs to the chip's clock domain -------------------------------------

set chip_outputs [get_ports {data[*] valid}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $chip_outputs
set_output_delay -clock clk -min 0.0                    $chip_outputs

# ---- Outputs to the analog core ---------------------------------------------
# The core compares at the falling edge, and the DAC drivers need most of the
# high half to settle, so the code, fire, track and speed_q must reach the
# core 5 ns after the rising edge.

set core_outputs [get_ports {dac_code[*] fire track speed_q}]
set_output_delay -clock clk -clock_fall -max [expr {0.5 * $period - 5.0}] $core_outputs
set_output_delay -clock clk -clock_fall -min 0.0                          $core_outputs
