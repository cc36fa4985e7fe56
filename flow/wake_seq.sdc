#------------------------------------------------------------------------------
# wake_seq.sdc  constraints of the wake-up sequencer
#------------------------------------------------------------------------------

# ---- Clock ----

# 32.768 kHz crystal clock, in ns
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Port environment ----

# Every port faces 1.2 V logic of the kit's own cells: a mid-size buffer drives each input
# (the clock too), and each output sees a few gate inputs and a short wire.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# ---- Derate ----

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ---- Port delays ----

# The budgets count from the registers' mean clock arrival once the tree is built.
# A neighbour's register on the same clock launches en_req, eeg_req and rst_n 0.1 to
# 2 ns after its edge (clock to Q and wire), and captures en, init, ready, eeg and eeg_b
# with 2 ns of setup and wire and no hold requirement.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
