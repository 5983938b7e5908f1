# ------------------------------------------------------------------------------
# constraint.sdc        Controller timing at 40 MHz
# ------------------------------------------------------------------------------

current_design railkeep_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.2  [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The kit's slow Liberty is at 1.08 V, and the controller also runs from
# 0.9 V, where its cells are about twice as slow. Register-to-register paths
# are therefore held to half the period at that Liberty.
set_max_delay 12.5 -from [all_registers] -to [all_registers]

# The enables of the clock gates come from the same next-state logic and are
# held to the same half period. STA does not count the kit's integrated gate
# among all_registers, so its enable pins are named here.
set clock_gates [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
if {[llength $clock_gates] > 0} {
    set_max_delay 12.5 -from [all_registers] -to [get_pins -of_objects $clock_gates -filter "name == GATE"]
}

# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------

# The StrongARM is clocked by the inverted CLK and may take up to 8 ns to
# resolve at slow, 0.9 V and -40 C, so CMP is late by 8 ns after the falling
# edge. That leaves 4.5 ns to the one capture register that samples it, and a
# slower decision can upset that register alone.
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports cmp]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# EN resets the release synchroniser directly and is released through its two
# stages. Each zone flag sets its own latch and meets CLK only at the
# synchronisers, so none of these has a timed path.
set_false_path -from [get_ports {en zh zl zl1}]

# ------------------------------------------------------------------------------
# Warm-start inputs
# ------------------------------------------------------------------------------

# PRESET and the stored code and trim come from registers of the always-on
# domain on the same CLK and are held while EN rises, so they are timed as
# ordinary register inputs with a fifth of the period for the wire.
set_input_delay -clock clk 5.0 [get_ports {preset preset_code[*] preset_trim[*]}]

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# The array, trim, CAL and arming lines drive analog blocks that must settle
# before the StrongARM decides on the falling edge, so every output is
# required 5 ns after the rising edge. The read-back outputs are held to the
# same rule.
set_output_delay -clock clk 20.0 [all_outputs]
set_load 0.01 [all_outputs]
