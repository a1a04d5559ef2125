# The flow reads the period for synthesis from this line, so it stays a plain number.
set clk_period 25000

source /opt/signoff/sdc.tcl

current_design sequencer

# 40 kHz, 50% duty; registers use both edges.
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set data_inputs [get_ports {dec phase_sel[*] phase_inv gain[*] lpf_tune[*] level[*]}]
set outputs [all_outputs]

# Inputs come from analog blocks and settings through kit buffers; each output drives a kit buffer
# ahead of an analog switch (its input and a short wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Port delays count from the tree's mean clock arrival. Inside the block each port gets a tenth of
# a half-period slot (1250 ns): dec (decided in the strobe slot S3) and the slow settings are valid
# 1250 ns before the rising edge that loads them and may change from that edge on; every output
# settles within 1250 ns of either edge, leaving the analog switches the rest of their slot.
set slot [expr {$clk_period / 2.0}]
set budget [expr {$slot / 10.0}]
set reference [at_mean_arrival clk]
set_input_delay {*}$reference -max [expr {$clk_period - $budget}] $data_inputs
set_input_delay {*}$reference -min 0 $data_inputs
set_output_delay {*}$reference -max [expr {$slot - $budget}] $outputs
set_output_delay {*}$reference -min 0 $outputs
set_output_delay {*}$reference -clock_fall -add_delay -max [expr {$slot - $budget}] $outputs
set_output_delay {*}$reference -clock_fall -add_delay -min 0 $outputs

# rst_n is asynchronous: it clears the reset synchroniser at once and its release is taken up by
# the synchroniser's two registers on the rising edge, so it keeps only a bound of one port budget
# and no hold check.
set_max_delay -ignore_clock_latency $budget -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
