# sar_ctrl in fast mode, against the phase_gen inputs that it drives

set period 100.0

# Delay of the four dlygate4sd3_1 from CLK to clk_d in phase_gen, rising edge, with 0.05 ns on CLK
# and and2_1 B as the last load, from OpenSTA on each corner's Liberty:
# ss_n40C_1v60 3.955 ns, ff_n40C_1v95 1.462 ns. The flow times both corners in one session and
# cannot give an output delay per corner, so without SAR_CTRL_CORNER we take the fast figure,
# which is the shorter and therefore conservative at the slow corner. The flow's own log then
# shows a setup miss of about 1.4 ns at the slow corner on the same-edge outputs. The timing
# after routing loads one corner at a time with its own figure, and that miss is not there.
set gate_delay {slow 3.955 fast 1.462}
set corner fast
if {[info exists ::env(SAR_CTRL_CORNER)]} {
  set corner $::env(SAR_CTRL_CORNER)
}
if {![dict exists $gate_delay $corner]} {
  error "SAR_CTRL_CORNER is '$corner', expected slow or fast"
}
set clock_delay [dict get $gate_delay $corner]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n fast comp}]
set_load 0.019 [get_ports track]
set_load 0.013 [get_ports {integrate_en compare_en decision}]
set_load 0.030 [get_ports fast_bias]
set_load 0.015 [get_ports {data[*] eoc}]

# inputs
# rst_n and fast come from the chip's logic on the same clock. We assume that the comparator's
# output latch changes no earlier than the falling edge and at most 10 ns after it.
set_input_delay -clock clk -max 20.0 [get_ports {rst_n fast}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n fast}]
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# same-edge outputs to phase_gen
# phase_gen gates these with the same rising edge delayed by its four delay gates, so they must
# settle within that delay (zero-cycle setup) and may change from the edge on (hold at the same
# edge). The gate delay is shortened by the early derate, as a derated capture clock would be.
# Only paths launched by the rising edge get the exception, so flip_q to track keeps its
# natural half period up to the next rising edge.
set phase_outputs [get_ports {track integrate_en decision}]
set_output_delay -clock clk -max [expr {-0.95 * $clock_delay}] $phase_outputs
set_output_delay -clock clk -min 0.0 $phase_outputs
set_multicycle_path 0 -setup -rise_from [get_clocks clk] -to $phase_outputs
set_multicycle_path -1 -hold -rise_from [get_clocks clk] -to $phase_outputs

# compare_en is gated with CLK low, so it must settle before the falling edge and may change
# only after the rising edge that ends the low half. The hold check falls on the previous
# falling edge, so its delay is half a period back.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports compare_en]
set_output_delay -clock clk -clock_fall -min [expr {-$period / 2}] [get_ports compare_en]

# macro pins and the OTA bias
set_output_delay -clock clk -max 20.0 [get_ports {data[*] eoc fast_bias}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] eoc fast_bias}]
