# ---------------------------------------------------------------------------
# sequencer.sdc   clocks and port budgets of the sequencer
# ---------------------------------------------------------------------------

current_design sequencer

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name clk16 -period 62.5 [get_ports clk16]

# clk2 drives no clock pin, only the D pin of a falling-edge register of
# clk16. Its edges come with clk16's rising edges, so timed as data from its
# own clock it has half a clk16 period of setup and of hold.
create_clock -name clk2  -period 500  [get_ports clk2]

set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold  0.1 [all_clocks]

# The flow repairs against the derate that the measurement uses
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

set inputs [get_ports {rst_n start test_en auto_walk phase[*]}]

# The chip's logic launches every input on a clk16 rising edge, and it
# arrives 10% to 20% of the period later. rst_n is released the same way by
# the chip's reset synchroniser, which gives the async-reset registers their
# recovery and removal checks at both clk16 edges.
set_input_delay -clock clk16 -min  6.25 $inputs
set_input_delay -clock clk16 -max 12.5  $inputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

set outputs [get_ports {busy slot[*] trk[*] trk_ref rd[*] rd_ref bus_rst inj fast_start}]

# Each output drives a level shifter through a kit buffer inside the macro.
# It must be stable 12.5 ns before the next rising clk16 edge, which leaves
# the shifter (5 ns at most) and the switch behind it settled by that edge.
set_output_delay -clock clk16 -min  0.0  $outputs
set_output_delay -clock clk16 -max 12.5  $outputs

# a kit buffer's input and its wire
set_load 0.010 $outputs
